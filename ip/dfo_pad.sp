* ============================================================================
* dfo_pad.sp             PMT input pad with dual and secondary clamps
* ============================================================================

.subckt dfo_pad pad fan vdda vss

* --------------------------------------------------------------------------
* Pad and primary clamps (gate-off, drain diodes clamp)
* --------------------------------------------------------------------------
* The up clamp is two PMOS in series, because one device with its gate at
* vdda would see up to 4.2 V gate to drain at 100 pe.  With the lower gate
* at vcp no oxide sees more than 2.69 V (bias_padpulse, four corners), and
* each device is 400 um wide to pass a positive HBM zap.
xbp   pad   bondpad  size=80u  shape=0  padtype=0                                                           $ pad, no capacitance
xcp   pad   vss   cparasitic  c=100f                                                                        $ 80 um pad metal
xmn   pad   vss   vss   vss   sg13_hv_nmos  w=100u  l=0.6u  ng=10  as=22p  ad=19p  ps=124.4u  pd=103.8u     $ diode to vss
xmp   stack vdda  vdda  vdda  sg13_hv_pmos  w=400u  l=0.6u  ng=40  as=79p  ad=76p  ps=435.8u  pd=415.2u     $ off device, gate at vdda; 4 x single width
xmq   pad   vcp   stack vdda  sg13_hv_pmos  w=400u  l=0.6u  ng=40  as=79p  ad=76p  ps=435.8u  pd=415.2u     $ drain diode into the vdda well; gate at vcp

* --------------------------------------------------------------------------
* Series resistor
* --------------------------------------------------------------------------
xrs   pad   fan   vss   rppd  w=20u  l=3u                                                                   $ 42 ohm, 33 mA pulses

* --------------------------------------------------------------------------
* Secondary clamp: twelve followers, about 2.5 mA each at 100 pe
* --------------------------------------------------------------------------
* The followers start to conduct near 25 pe.  At 100 pe they hold fan above
* 0.3 V while the cascode keeps their Vce under 1.3 V.  Each emitter has its
* own ballast, which shares the current and keeps the twelve off devices from
* sharing three nodes (ngspice lost convergence there).
xq0   nc    vb    e0   vss   npn13G2  Nx=1 selft=0                                                          $ follower 1
xre0  e0   fan   vss   rppd   w=4u    l=0.5u                                                                $ 40 ohm ballast
xq1   nc    vb    e1   vss   npn13G2  Nx=1 selft=0                                                          $ follower 2
xre1  e1   fan   vss   rppd   w=4u    l=0.5u                                                                $ 40 ohm ballast
xq2   nc    vb    e2   vss   npn13G2  Nx=1 selft=0                                                          $ follower 3
xre2  e2   fan   vss   rppd   w=4u    l=0.5u                                                                $ 40 ohm ballast
xq3   nc    vb    e3   vss   npn13G2  Nx=1 selft=0                                                          $ follower 4
xre3  e3   fan   vss   rppd   w=4u    l=0.5u                                                                $ 40 ohm ballast
xq4   nc    vb    e4   vss   npn13G2  Nx=1 selft=0                                                          $ follower 5
xre4  e4   fan   vss   rppd   w=4u    l=0.5u                                                                $ 40 ohm ballast
xq5   nc    vb    e5   vss   npn13G2  Nx=1 selft=0                                                          $ follower 6
xre5  e5   fan   vss   rppd   w=4u    l=0.5u                                                                $ 40 ohm ballast
xq6   nc    vb    e6   vss   npn13G2  Nx=1 selft=0                                                          $ follower 7
xre6  e6   fan   vss   rppd   w=4u    l=0.5u                                                                $ 40 ohm ballast
xq7   nc    vb    e7   vss   npn13G2  Nx=1 selft=0                                                          $ follower 8
xre7  e7   fan   vss   rppd   w=4u    l=0.5u                                                                $ 40 ohm ballast
xq8   nc    vb    e8   vss   npn13G2  Nx=1 selft=0                                                          $ follower 9
xre8  e8   fan   vss   rppd   w=4u    l=0.5u                                                                $ 40 ohm ballast
xq9   nc    vb    e9   vss   npn13G2  Nx=1 selft=0                                                          $ follower 10
xre9  e9   fan   vss   rppd   w=4u    l=0.5u                                                                $ 40 ohm ballast
xq10  nc    vb    e10  vss   npn13G2  Nx=1 selft=0                                                          $ follower 11
xre10 e10  fan   vss   rppd   w=4u    l=0.5u                                                                $ 40 ohm ballast
xq11  nc    vb    e11  vss   npn13G2  Nx=1 selft=0                                                          $ follower 12
xre11 e11  fan   vss   rppd   w=4u    l=0.5u                                                                $ 40 ohm ballast
xmc   vdda  vcg   nc    vss   sg13_hv_nmos  w=2000u  l=0.45u  ng=100  as=386p  ad=380p  ps=2079u  pd=2038u  $ cascode, 10 uA/um at 20 mA
* With a 200 k bleed the idle collectors hung on the cascode's subthreshold
* current, and the whole netlist's operating point failed for some mismatch
* samples; with 50 k they converged.
xrbl  nc    vss   vss   rhigh  w=0.5u  l=18.5u                                                              $ 50 k bleed, 34 uA: idle collectors held near 1.7 V

* --------------------------------------------------------------------------
* Clamp bias: vb at two Vbe plus 0.1 V, vcp and vcg a quarter and half way
* from there to vdda
* --------------------------------------------------------------------------
xrt   vdda  vcg   vss   rhigh  w=0.5u  l=14u                                                                $ 45 k, 18 uA
xrm   vcg   vcp   vss   rhigh  w=0.5u  l=6.95u                                                              $ 22.8 k
xrn   vcp   vb    vss   rhigh  w=0.5u  l=6.95u                                                              $ 22.8 k, vcp halfway from vb to vcg
xd1   vb    vb    vd    vss   npn13G2  Nx=1 selft=0                                                         $ upper Vbe
xd2   vd    vd    vr    vss   npn13G2  Nx=1 selft=0                                                         $ lower Vbe
xrr   vr    vss   vss   rppd   w=1u    l=19u                                                                $ 5 k, adds 0.1 V
xcb   vb    vss   cap_cmim  w=56u  l=56u                                                                    $ base charge, 4.7 pF
xcg   vcg   vss   cap_cmim  w=40u  l=40u                                                                    $ holds the cascode gate
xcs   vcp   vss   cap_cmim  w=26u  l=26u                                                                    $ 1 pF, holds vcp against the pad's swing
xrk   stack vcp   vss   rhigh  w=0.5u  l=30.9u                                                              $ 100 k keeper, stack at vcp

* --------------------------------------------------------------------------
* Start-up of vb
* --------------------------------------------------------------------------
* vb charges through 90 k in about 0.4 us, while the baseline can reach fan
* with the supply.  xst lifts vb to 2/3 vdda less its Vth within 30 ns, so
* the followers never see 1 V of reverse Vbe, and is off once vb settles.
xst   vdda  vst   vb    vss   sg13_hv_nmos  w=100u  l=0.45u  ng=10  as=22p  ad=19p  ps=124.4u  pd=103.8u    $ start-up follower, off at vb's level
xrsu  vdda  vst   vss   rhigh  w=0.5u  l=45u                                                                $ 145 k
xrsd  vst   vss   vss   rhigh  w=0.5u  l=90u                                                                $ 290 k, vst at 2/3 vdda
.ends dfo_pad
