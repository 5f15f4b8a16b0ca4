* ============================================================================
* dfo_ls.sp              vddl to vdda level shifter, true and complement
* ============================================================================

.subckt dfo_ls in out outb vdda vddl vss

* lv inverse of the input
xinp  inb  in   vddl vddl sg13_lv_pmos w=1u    l=0.13u ng=1 as=0.34p  ad=0.34p  ps=2.68u pd=2.68u
xinn  inb  in   vss  vss  sg13_lv_nmos w=0.5u  l=0.13u ng=1 as=0.17p  ad=0.17p  ps=1.68u pd=1.68u

* pull-down drivers: on fast, off slowly
* A latch node must never fall below vss, or the PMOS it drives sees more
* than vdda across its oxide.  The two pull-downs therefore overlap at each
* edge, and the latch PMOS are narrow so that little edge couples across.
xg1p  g1   inb  vddl vddl sg13_lv_pmos w=2u    l=0.13u ng=1 as=0.68p  ad=0.68p  ps=4.68u pd=4.68u  $ g1 follows in
xg1n  g1   inb  vss  vss  sg13_lv_nmos w=0.15u l=1u    ng=1 as=0.05p  ad=0.05p  ps=0.98u pd=0.98u  $ weak: g1 falls in about 1 ns
xg2p  g2   in   vddl vddl sg13_lv_pmos w=2u    l=0.13u ng=1 as=0.68p  ad=0.68p  ps=4.68u pd=4.68u  $ g2 follows inb
xg2n  g2   in   vss  vss  sg13_lv_nmos w=0.15u l=1u    ng=1 as=0.05p  ad=0.05p  ps=0.98u pd=0.98u

* pull-downs
xmn1  a    g1   vss  vss  sg13_hv_nmos w=16u   l=0.45u ng=4 as=4.08p  ad=2.72p  ps=26.1u pd=17.4u  $ holds a while b falls
xmn2  b    g2   vss  vss  sg13_hv_nmos w=16u   l=0.45u ng=4 as=4.08p  ad=2.72p  ps=26.1u pd=17.4u

* cross-coupled loads with series limiters
* Each limiter is gated from the same side as the pull-down below it, so a
* load fights that pull-down with only vdda - vddl of drive.
xms1  a1   in   vdda vdda sg13_hv_pmos w=0.6u  l=0.6u  ng=1 as=0.2p   ad=0.2p   ps=1.88u pd=1.88u  $ limits the fight
xmp1  a    b    a1   vdda sg13_hv_pmos w=0.3u  l=0.4u  ng=1 as=0.1p   ad=0.1p   ps=1.28u pd=1.28u  $ narrow: little gate-drain charge
xms2  b1   inb  vdda vdda sg13_hv_pmos w=0.6u  l=0.6u  ng=1 as=0.2p   ad=0.2p   ps=1.88u pd=1.88u
xmp2  b    a    b1   vdda sg13_hv_pmos w=0.3u  l=0.4u  ng=1 as=0.1p   ad=0.1p   ps=1.28u pd=1.28u

* out follows b
xo1n  ob   b    vss  vss  sg13_hv_nmos w=1u   l=0.45u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u     $ light load on b
xo1p  ob   b    vdda vdda sg13_hv_pmos w=2.5u l=0.4u  ng=1 as=0.85p ad=0.85p ps=5.68u pd=5.68u
xo2n  out  ob   vss  vss  sg13_hv_nmos w=4u   l=0.45u ng=2 as=1.36p ad=0.68p ps=9.36u pd=4.68u     $ 250 fF in 0.7 ns
xo2p  out  ob   vdda vdda sg13_hv_pmos w=10u  l=0.4u  ng=2 as=3.4p  ad=1.7p  ps=21.4u pd=10.7u

* outb follows a
xp1n  pa   a    vss  vss  sg13_hv_nmos w=1u   l=0.45u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u     $ same load on a
xp1p  pa   a    vdda vdda sg13_hv_pmos w=2.5u l=0.4u  ng=1 as=0.85p ad=0.85p ps=5.68u pd=5.68u
xp2n  outb pa   vss  vss  sg13_hv_nmos w=4u   l=0.45u ng=2 as=1.36p ad=0.68p ps=9.36u pd=4.68u
xp2p  outb pa   vdda vdda sg13_hv_pmos w=10u  l=0.4u  ng=2 as=3.4p  ad=1.7p  ps=21.4u pd=10.7u

.ends dfo_ls
