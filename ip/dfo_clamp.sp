* ============================================================================
* dfo_clamp.sp           RC-triggered vdda rail clamp
* ============================================================================

.subckt dfo_clamp vdda vss

* --------------------------------------------------------------------------
* Timer, 0.5 us, 0.1 V behind a 20 us supply ramp
* --------------------------------------------------------------------------
xr    vdda  rc    vss   rhigh  w=0.5u  l=77u                                                                 $ 250 k
xc    rc    vss   cap_cmim  w=36.5u  l=36.5u                                                                 $ 2.0 pF

* --------------------------------------------------------------------------
* Inverter chain, tapered
* --------------------------------------------------------------------------
xp1   i1    rc    vdda  vdda  sg13_hv_pmos  w=4u    l=0.5u   ng=1  as=1.36p  ad=1.36p  ps=8.68u   pd=8.68u   $ first stage
xn1   i1    rc    vss   vss   sg13_hv_nmos  w=2u    l=0.5u   ng=1  as=0.68p  ad=0.68p  ps=4.68u   pd=4.68u   $ first stage
xp2   i2    i1    vdda  vdda  sg13_hv_pmos  w=8u    l=0.45u  ng=1  as=2.72p  ad=2.72p  ps=16.68u  pd=16.68u  $ x4 taper
xn2   i2    i1    vss   vss   sg13_hv_nmos  w=8u    l=0.45u  ng=1  as=2.72p  ad=2.72p  ps=16.68u  pd=16.68u  $ x4 taper
xp3   gc    i2    vdda  vdda  sg13_hv_pmos  w=80u   l=0.45u  ng=8  as=18.2p  ad=15.2p  ps=103.6u  pd=83.04u  $ drives 5 pF gate
xn3   gc    i2    vss   vss   sg13_hv_nmos  w=40u   l=0.45u  ng=4  as=10.6p  ad=7.6p   ps=62.12u  pd=41.52u  $ holds the gate off

* --------------------------------------------------------------------------
* Clamp
* --------------------------------------------------------------------------
xbig  vdda  gc    vss   vss   sg13_hv_nmos  w=2000u  l=0.45u  ng=100  as=386p  ad=380p  ps=2079u  pd=2038u   $ 1 A at Vgs 3.3 V
.ends dfo_clamp
