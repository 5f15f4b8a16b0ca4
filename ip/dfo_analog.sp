* ============================================================================
* dfo_analog.sp          Pad, fan-out, discriminators, bias and shifters
* ============================================================================

* Leaf cells come from the sign-off cell list, not from includes here.
.subckt dfo_analog pad thr0 thr1 thr2 thr3 thr4 out0 out1 out2 out3 out4
+ bias_en en0 en1 en2 en3 en4 ser0 ser1 ser2 ser3 ser4 iso0 iso1 iso2 iso3 iso4
+ oe0 oe1 oe2 oe3 oe4 vdda vddl vss

* input port
xpad  pad fan vdda vss dfo_pad
xesd  vdda vss dfo_clamp

* level shifters, vddl to vdda
xlsb  bias_en hbias_en hbias_enb vdda vddl vss dfo_ls
xlse0 en0  hen0  henb0  vdda vddl vss dfo_ls
xlse1 en1  hen1  henb1  vdda vddl vss dfo_ls
xlse2 en2  hen2  henb2  vdda vddl vss dfo_ls
xlse3 en3  hen3  henb3  vdda vddl vss dfo_ls
xlse4 en4  hen4  henb4  vdda vddl vss dfo_ls
xlss0 ser0 hser0 hserb0 vdda vddl vss dfo_ls
xlss1 ser1 hser1 hserb1 vdda vddl vss dfo_ls
xlss2 ser2 hser2 hserb2 vdda vddl vss dfo_ls
xlss3 ser3 hser3 hserb3 vdda vddl vss dfo_ls
xlss4 ser4 hser4 hserb4 vdda vddl vss dfo_ls
xlsi0 iso0 hiso0 hisob0 vdda vddl vss dfo_ls
xlsi1 iso1 hiso1 hisob1 vdda vddl vss dfo_ls
xlsi2 iso2 hiso2 hisob2 vdda vddl vss dfo_ls
xlsi3 iso3 hiso3 hisob3 vdda vddl vss dfo_ls
xlsi4 iso4 hiso4 hisob4 vdda vddl vss dfo_ls

* bias
xbias nb0 nb1 nb2 nb3 nb4 pb hbias_en hbias_enb hen0 hen1 hen2 hen3 hen4
+ henb0 henb1 henb2 henb3 henb4 vdda vss dfo_bias

* fan-out and input pairs
xcore fan thr0 thr1 thr2 thr3 thr4
+ hser0 hser1 hser2 hser3 hser4 hserb0 hserb1 hserb2 hserb3 hserb4
+ hiso0 hiso1 hiso2 hiso3 hiso4
+ nb0 nb1 nb2 nb3 nb4 pb
+ a1p0 a1p1 a1p2 a1p3 a1p4 a1n0 a1n1 a1n2 a1n3 a1n4
+ vdda vss dfo_core

* discriminators
xd0   a1p0 a1n0 out0 oe0 nb0 vdda vddl vss dfo_disc
xd1   a1p1 a1n1 out1 oe1 nb1 vdda vddl vss dfo_disc
xd2   a1p2 a1n2 out2 oe2 nb2 vdda vddl vss dfo_disc
xd3   a1p3 a1n3 out3 oe3 nb3 vdda vddl vss dfo_disc
xd4   a1p4 a1n4 out4 oe4 nb4 vdda vddl vss dfo_disc

* wire loads, bias lines from the generator to each channel
xwn0  nb0 vss cparasitic c=80f
xwn1  nb1 vss cparasitic c=80f
xwn2  nb2 vss cparasitic c=80f
xwn3  nb3 vss cparasitic c=80f
xwn4  nb4 vss cparasitic c=80f
xwpb  pb  vss cparasitic c=80f
xwt0  thr0 vss cparasitic c=30f
xwt1  thr1 vss cparasitic c=30f
xwt2  thr2 vss cparasitic c=30f
xwt3  thr3 vss cparasitic c=30f
xwt4  thr4 vss cparasitic c=30f

.ends dfo_analog
