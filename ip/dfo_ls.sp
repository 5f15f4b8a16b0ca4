* ============================================================================
* dfo_ls.sp : vddl to vdda level shifter, true and complement
* ============================================================================
*
* Ports
*   in          input, 0/vddl, from a kit buffer
*   out         0/vdda, same sense as in
*   outb        0/vdda, complement
*   vdda        analog supply, 3.0 to 3.6 V
*   vddl        logic supply, 1.08 to 1.32 V
*   vss         ground
*
* hv NMOS pull-downs gated by in and by its lv inverse, cross-coupled hv PMOS
* loads.  Each load has a series hv PMOS gated from the same side as the
* pull-down below it, so it is left with only vdda - vddl of drive while that
* node is pulled down, and full drive while the node rises.  The hv NMOS sees
* 1.08 V of gate drive at ss_cold, and the latch flips near 0.83 V there.
* Each internal node drives a two-stage hv buffer sized for 250 fF.  Nothing
* conducts once the latch has flipped.

.subckt dfo_ls in out outb vdda vddl vss

* lv inverse of the input
xinp  inb  in   vddl vddl sg13_lv_pmos w=1u   l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u $ drives xmn2's gate
xinn  inb  in   vss  vss  sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u

* pull-downs
xmn1  a    in   vss  vss  sg13_hv_nmos w=8u   l=0.45u ng=2 as=2.72p ad=1.36p ps=17.4u pd=8.68u $ wins near Vth at ss
xmn2  b    inb  vss  vss  sg13_hv_nmos w=8u   l=0.45u ng=2 as=2.72p ad=1.36p ps=17.4u pd=8.68u

* cross-coupled loads with series limiters
xms1  a1   in   vdda vdda sg13_hv_pmos w=0.6u l=0.6u  ng=1 as=0.2p  ad=0.2p  ps=1.88u pd=1.88u $ limits the fight
xmp1  a    b    a1   vdda sg13_hv_pmos w=1u   l=0.4u  ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u $ latch, fast rise
xms2  b1   inb  vdda vdda sg13_hv_pmos w=0.6u l=0.6u  ng=1 as=0.2p  ad=0.2p  ps=1.88u pd=1.88u
xmp2  b    a    b1   vdda sg13_hv_pmos w=1u   l=0.4u  ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u

* out follows b
xo1n  ob   b    vss  vss  sg13_hv_nmos w=1u   l=0.45u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u $ light load on b
xo1p  ob   b    vdda vdda sg13_hv_pmos w=2.5u l=0.4u  ng=1 as=0.85p ad=0.85p ps=5.68u pd=5.68u
xo2n  out  ob   vss  vss  sg13_hv_nmos w=4u   l=0.45u ng=2 as=1.36p ad=0.68p ps=9.36u pd=4.68u $ 250 fF in 0.7 ns
xo2p  out  ob   vdda vdda sg13_hv_pmos w=10u  l=0.4u  ng=2 as=3.4p  ad=1.7p  ps=21.4u pd=10.7u

* outb follows a
xp1n  pa   a    vss  vss  sg13_hv_nmos w=1u   l=0.45u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u $ same load on a
xp1p  pa   a    vdda vdda sg13_hv_pmos w=2.5u l=0.4u  ng=1 as=0.85p ad=0.85p ps=5.68u pd=5.68u
xp2n  outb pa   vss  vss  sg13_hv_nmos w=4u   l=0.45u ng=2 as=1.36p ad=0.68p ps=9.36u pd=4.68u
xp2p  outb pa   vdda vdda sg13_hv_pmos w=10u  l=0.4u  ng=2 as=3.4p  ad=1.7p  ps=21.4u pd=10.7u

.ends dfo_ls
