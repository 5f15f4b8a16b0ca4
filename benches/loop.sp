loop: phase margin of the dfo_bias op-amp loop by double injection
* ============================================================================
* loop.sp                Bias op-amp loop gain by Middlebrook double injection
* ============================================================================

.include ip/dfo_bias.sp

* --------------------------------------------------------------------------
* Supplies and controls (generator and every channel on)
* --------------------------------------------------------------------------
vdda   vdda  0  {vdd}
vlow   vlow  0  {vddl}
von    on    0  {vdd}
voff   off   0  0

* --------------------------------------------------------------------------
* Generator, opened between drive (op-amp output) and load (gate)
* --------------------------------------------------------------------------
* The loop can't be opened inside dfo_bias, so its subcircuits are joined
* here as dfo_bias joins them, with the op-amp output split from the second
* stage's gate.  Every loop of the generator (main loop, op-amp tail bias,
* start-up sense) passes that net.  The start-up kick is off at the operating
* point.
xref   drive  load  vp  on  off  vdda  0  dfo_bias_ref
xpl    pb     vp    on        vdda  0  dfo_bias_pline
xch0   nb0    vp    off  off  vdda  0  dfo_bias_chan
xch1   nb1    vp    off  off  vdda  0  dfo_bias_chan
xch2   nb2    vp    off  off  vdda  0  dfo_bias_chan
xch3   nb3    vp    off  off  vdda  0  dfo_bias_chan
xch4   nb4    vp    off  off  vdda  0  dfo_bias_chan

vprobe drive  load  dc 0  ac 1
iprobe 0      load  dc 0  ac 0

* --------------------------------------------------------------------------
* Loads: 110 gate units per nb line (1 pF) plus four real units
* drawing from vddl; 20 PMOS units on pb
* --------------------------------------------------------------------------
.subckt nbload nb vlow
xc    nb    0   cparasitic  c=1p
xmu   vlow  nb  0  0  sg13_hv_nmos  w=8u  l=1u  ng=4  as=2.12p  ad=1.52p  ps=14.12u  pd=9.52u
.ends nbload
xl0    nb0   vlow  nbload
xl1    nb1   vlow  nbload
xl2    nb2   vlow  nbload
xl3    nb3   vlow  nbload
xl4    nb4   vlow  nbload
xlp    vlow  pb    vdda  vdda  sg13_hv_pmos  w=80u  l=1u  ng=20  as=16.4p  ad=15.2p  ps=96.2u  pd=87.6u

.options method=gear reltol=1e-4
* the two .ac injections and pm_deg
.include benches/blocks/bias_tian.sp
.end
