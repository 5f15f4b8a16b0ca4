* ============================================================================
* dfo_out.sp             CML to vddl CMOS output with enable
* ============================================================================

.subckt dfo_out inp inn out oe nb vdda vddl vss

* level shift, two Vbe down
* The follower's Vce is one Vbe plus the input swing (1.12 V at most), so a
* single npn stage is safe here; the second drop is a diode, Vce = Vbe.
* Self-heating is off on every npn, as in dfo_gain.
xqfp vdda  inp   ep    vss   npn13G2  selft=0   $ follower
xqfn vdda  inn   en    vss   npn13G2  selft=0
xqdp ep    ep    sp    vss   npn13G2  selft=0   $ diode drop
xqdn en    en    sn    vss   npn13G2  selft=0
xmsp sp    nb    vss   vss   sg13_hv_nmos  w=6u    l=1u     ng=3
+    as=1.44p   ad=1.44p   ps=9.44u   pd=9.44u  $ 3 unit fingers, 33 uA
xmsn sn    nb    vss   vss   sg13_hv_nmos  w=6u    l=1u     ng=3
+    as=1.44p   ad=1.44p   ps=9.44u   pd=9.44u

* PMOS tail
xmbn pb    nb    vss   vss   sg13_hv_nmos  w=2u    l=1u     ng=1
+    as=0.68p   ad=0.68p   ps=4.68u   pd=4.68u  $ one unit, 10 uA
xmbp pb    pb    vdda  vdda  sg13_hv_pmos  w=4u    l=1u     ng=1
+    as=1.36p   ad=1.36p   ps=8.68u   pd=8.68u  $ tail reference
xmpt cs    pb    vdda  vdda  sg13_hv_pmos  w=24u   l=1u     ng=4
+    as=6.36p   ad=4.56p   ps=38.1u   pd=25.5u  $ 6x, 60 uA, 0.4 V headroom
* Without a capacitor cs jumps in picoseconds as the pair turns over, and
* main5 at tt stopped with timestep too small at cs.  20 fF slows the step.
xccs  cs    vdda  cap_cmim  w=3.6u  l=3.6u      $ about 20 fF

* PMOS pair into the ground-referenced side
xmpp db    sp    cs    vdda  sg13_hv_pmos  w=8u    l=0.45u  ng=2
+    as=2.72p   ad=1.52p   ps=17.4u   pd=8.76u  $ on while inp is low
xmpn da    sn    cs    vdda  sg13_hv_pmos  w=8u    l=0.45u  ng=2
+    as=2.72p   ad=1.52p   ps=17.4u   pd=8.76u  $ on while inp is high

* current comparator on vddl
xmda da    da    vss   vss   sg13_lv_nmos  w=1u    l=0.13u  ng=1
+    as=0.34p   ad=0.34p   ps=2.68u   pd=2.68u  $ diode, under 0.8 V
xmma pa    da    vss   vss   sg13_lv_nmos  w=1.5u  l=0.13u  ng=1
+    as=0.51p   ad=0.51p   ps=3.68u   pd=3.68u  $ 1.5x into pa
xmpa pa    pa    vddl  vddl  sg13_lv_pmos  w=0.7u  l=0.13u  ng=1
+    as=0.238p  ad=0.238p  ps=2.08u   pd=2.08u
* The resistor holds pa near vddl at low current, so the pull-up turns off in
* one RC instead of through a starving diode, and x sees no crowbar current.
xrpa vddl  pa    vss   rhigh  w=0.5u  l=10u     $ 33 kohm
xmxa x     pa    vddl  vddl  sg13_lv_pmos  w=1.5u  l=0.13u  ng=1
+    as=0.51p   ad=0.51p   ps=3.68u   pd=3.68u  $ pull-up, 2x pa diode
xmdb db    db    vss   vss   sg13_lv_nmos  w=1u    l=0.13u  ng=1
+    as=0.34p   ad=0.34p   ps=2.68u   pd=2.68u
xmxb x     db    vss   vss   sg13_lv_nmos  w=1.5u  l=0.13u  ng=1
+    as=0.51p   ad=0.51p   ps=3.68u   pd=3.68u  $ pull-down, 1.5x

* enable gate
xmn1 y     x     nm    vss   sg13_lv_nmos  w=0.5u  l=0.13u  ng=1
+    as=0.17p   ad=0.17p   ps=1.68u   pd=1.68u  $ small load on x
xmn2 nm    oe    vss   vss   sg13_lv_nmos  w=0.5u  l=0.13u  ng=1
+    as=0.17p   ad=0.17p   ps=1.68u   pd=1.68u
xmp1 y     x     vddl  vddl  sg13_lv_pmos  w=1u    l=0.13u  ng=1
+    as=0.34p   ad=0.34p   ps=2.68u   pd=2.68u
xmp2 y     oe    vddl  vddl  sg13_lv_pmos  w=1u    l=0.13u  ng=1
+    as=0.34p   ad=0.34p   ps=2.68u   pd=2.68u

* driver
xmn3 out   y     vss   vss   sg13_lv_nmos  w=1u    l=0.13u  ng=1
+    as=0.34p   ad=0.34p   ps=2.68u   pd=2.68u  $ flop D plus 20 fF
xmp3 out   y     vddl  vddl  sg13_lv_pmos  w=3u    l=0.13u  ng=1
+    as=1.02p   ad=1.02p   ps=6.68u   pd=6.68u

.ends dfo_out
