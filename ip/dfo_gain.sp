* ============================================================================
* dfo_gain.sp            CML gain stage with rppd loads
* ============================================================================

.subckt dfo_gain inp inn outp outn nb vdda vss

* loads
xrp  vdda  outp  vss  rppd  w=1u  l=7.12u    $ 1.87 kohm, 310 mV at 166 uA
xrn  vdda  outn  vss  rppd  w=1u  l=7.12u    $ matched to xrp

* pair, two units a side
* Self-heating is off on every npn: ngspice's VBIC thermal node returns NaN
* near 105 C, and the rise at these currents is under 0.5 K.
xq1a outn  inp   tail vss  npn13G2  selft=0  $ offset: two draws a side
xq1b outn  inp   tail vss  npn13G2  selft=0  $ 42 uA each, low Ccs
xq2a outp  inn   tail vss  npn13G2  selft=0
xq2b outp  inn   tail vss  npn13G2  selft=0

* tail
* Its drain sits near 2.1 V against the unit's 0.91 V, so 15 unit fingers
* give 166 uA at 27 C rather than 150 uA.
xmt  tail  nb    vss  vss  sg13_hv_nmos  w=30u  l=1u  ng=15
+    as=6p     ad=6p     ps=38u    pd=38u    $ 15 unit fingers
xctl tail  vss  cap_cmim  w=3.6u  l=3.6u     $ 20 fF: the pair's common emitter moves with its higher base, not in picoseconds

.ends dfo_gain
