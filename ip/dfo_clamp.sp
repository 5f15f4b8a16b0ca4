* ==========================================================================
* dfo_clamp.sp   RC-triggered vdda rail clamp
* ==========================================================================
*
* | port  | dir | level        | meaning                |
* |-------|-----|--------------|------------------------|
* | vdda  | sup | 3.0 to 3.6 V | clamped rail           |
* | vss   | sup | 0            | ground and substrate   |
*
* The timer lags a 20 us supply ramp by about 0.1 V, far from the first
* inverter's trip point, so the clamp stays off; an ESD edge leaves rc low
* for about 0.5 us and turns the wide NMOS fully on.

.subckt dfo_clamp vdda vss

* --------------------------------------------------------------------------
* Timer, 0.5 us
* --------------------------------------------------------------------------
xr    vdda  rc    vss   rhigh  w=0.5u  l=77u                                                            $ 250 k
xc    rc    vss   cap_cmim  w=36.5u  l=36.5u                                                            $ 2.0 pF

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
xbig  vdda  gc    vss   vss   sg13_hv_nmos  w=2000u  l=0.45u  ng=100  as=386p  ad=380p  ps=2079u  pd=2038u  $ 1 A at Vgs 3.3 V
.ends dfo_clamp
