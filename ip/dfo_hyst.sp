* ============================================================================
* dfo_hyst.sp            CML stage with weak positive feedback
* ============================================================================

.subckt dfo_hyst inp inn outp outn nb vdda vss

* loads
xrp  vdda  outp  vss  rppd  w=1u  l=7.12u    $ 1.87 kohm, 310 mV at 166 uA
xrn  vdda  outn  vss  rppd  w=1u  l=7.12u    $ matched to xrp

* input pair
* Self-heating is off on every npn: ngspice's VBIC thermal node returns NaN
* near 105 C, and the rise at these currents is under 0.5 K.
xq1  outn  inp   ti   vss  npn13G2  selft=0  $ one unit, offset / 150 at the pair
xq2  outp  inn   ti   vss  npn13G2  selft=0

* cross-coupled pair
* Loop gain I2*R/(2*Vt) is 1.5 to 1.8 over the corners (PTAT tail): above one,
* so the stage still regenerates, but its fold is narrow and soft enough for
* ngspice to follow on a slow ramp, and it never holds against a full swing.
xq3  outn  outp  tf   vss  npn13G2  selft=0  $ feedback, collector on outn
xq4  outp  outn  tf   vss  npn13G2  selft=0

* tails
xmi  ti    nb    vss  vss  sg13_hv_nmos  w=18u  l=1u  ng=9
+    as=3.72p  ad=3.72p  ps=23.7u  pd=23.7u  $ 9 unit fingers, 100 uA at 27 C
xcti ti    vss  cap_cmim  w=3.6u  l=3.6u     $ 20 fF on each common emitter, as in dfo_gain
xmf  tf    nb    vss  vss  sg13_hv_nmos  w=8u   l=1u  ng=4
+    as=2.12p  ad=1.52p  ps=14.1u  pd=9.52u  $ 4 unit fingers, 44 uA
xctf tf    vss  cap_cmim  w=3.6u  l=3.6u

.ends dfo_hyst
