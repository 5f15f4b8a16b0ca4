startup: dfo_bias after a 20 us supply ramp and a power-down release
* ============================================================================
* startup.sp             Bias start-up with pad, rail clamp and channel loads
* ============================================================================

* --------------------------------------------------------------------------
* Supplies and the PMT source at its baseline
* --------------------------------------------------------------------------
.param tramp=20u toff=23u ton=25u
vsup   vdda    0  pwl(0 0 {tramp} {vdd})
vlow   vlow    0  {vddl}
vmb    vdda    vbias   0
vmc    vdda    vclamp  0
vemf   emf     0  1.8
rsrc   emf     pad  50

* --------------------------------------------------------------------------
* dfo_ls stand-ins: true lines follow vdda, 50 ps edges
* --------------------------------------------------------------------------
ven    en      0  pwl(0 0 {tramp} {vdd} {toff} {vdd} {toff+50p} 0 {ton} 0 {ton+50p} {vdd})
venb   enb     0  pwl(0 0 {toff} 0 {toff+50p} {vdd} {ton} {vdd} {ton+50p} 0)
vch    chon    0  pwl(0 0 {tramp} {vdd})
vchb   choff   0  0

* --------------------------------------------------------------------------
* Blocks
* --------------------------------------------------------------------------
xbias  nb0 nb1 nb2 nb3 nb4 pb en enb chon chon chon chon chon
+      choff choff choff choff choff vbias 0  dfo_bias
xpad   pad     fan  vdda  0  dfo_pad
xclamp vclamp  0    dfo_clamp
xcfan  fan     0    cparasitic  c=400f

* --------------------------------------------------------------------------
* Loads: 110 gate units (1 pF) and four real units on each nb line, 20 PMOS
* units on pb, one of each measured
* --------------------------------------------------------------------------
.subckt nbload nb vlow
vm    vlow  dm   0
xmm   dm    nb   0  0  sg13_hv_nmos  w=2u  l=1u  ng=1  as=0.68p  ad=0.68p  ps=4.68u  pd=4.68u
xmu   vlow  nb   0  0  sg13_hv_nmos  w=6u  l=1u  ng=3  as=1.44p  ad=1.44p  ps=9.44u  pd=9.44u
xc    nb    0    cparasitic  c=1p
.ends nbload
xl0    nb0  vlow  nbload
xl1    nb1  vlow  nbload
xl2    nb2  vlow  nbload
xl3    nb3  vlow  nbload
xl4    nb4  vlow  nbload
vmp    dp   vlow  0
xmpm   dp   pb  vdda  vdda  sg13_hv_pmos  w=4u   l=1u  ng=1   as=1.36p  ad=1.36p  ps=8.68u  pd=8.68u
xmpu   vlow pb  vdda  vdda  sg13_hv_pmos  w=76u  l=1u  ng=19  as=15.04p ad=15.04p ps=87.52u pd=87.52u

.options method=gear reltol=1e-4
.control
set num_threads=1
tran 1n 28u 0 1n
set settle_lines = ( v.xl0.vm v.xl1.vm v.xl2.vm v.xl3.vm v.xl4.vm vmp )
set settle_events = ( 20u 25u )
let settle_window = 3u
.endc
* settle_ns: every measured line within 2 % after the ramp and after bias_en
.include benches/blocks/bias_settle.sp

* --------------------------------------------------------------------------
* Unit currents, bias supply and the rail clamp during the ramp
* --------------------------------------------------------------------------
.control
let at_end = (time ge 27.8u) * (time le 28u)
let in_pd = (time ge 24.8u) * (time le 25u)
let in_ramp = time le 20u
let nb_unit_ua = mean(i(v.xl0.vm)*at_end)/mean(at_end)*1e6
let pb_unit_ua = mean(i(vmp)*at_end)/mean(at_end)*1e6
let bias_supply_ua = mean(i(vmb)*at_end)/mean(at_end)*1e6
let bias_off_ua = mean(i(vmb)*in_pd)/mean(in_pd)*1e6
let bias_power_mw = bias_supply_ua*mean(v(vdda)*at_end)/mean(at_end)*1e-3
let clamp_peak_ma = vecmax(i(vmc)*in_ramp)*1e3
let clamp_idle_ua = mean(i(vmc)*at_end)/mean(at_end)*1e6
echo "nb_unit_ua = $&nb_unit_ua"
echo "pb_unit_ua = $&pb_unit_ua"
echo "bias_supply_ua = $&bias_supply_ua"
echo "bias_off_ua = $&bias_off_ua"
echo "bias_power_mw = $&bias_power_mw"
echo "clamp_peak_ma = $&clamp_peak_ma"
echo "clamp_idle_ua = $&clamp_idle_ua"
.endc
.end
