disc_delay: chain delay against overdrive, both edges, from a stand-in input pair
* ============================================================================
* disc_delay.sp          Chain delay, dispersion and supply current
* ============================================================================

.include ip/dfo_disc.sp

.param thr  = 1.6
.param tedge = 100p

* supplies; the stand-in and the bias have their own, so i(vdd) is the chain
vdd    vdda   0  {vdd}
vddl   vddl   0  {vddl}
vdds   vdds   0  {vdd}

* bias stand-in: unit diode on a PTAT current
bib    vdds   nb   i = 10u*(temper+273.15)/300.15
xmb    nb     nb   0  0  sg13_hv_nmos  w=2u  l=1u  ng=1
+      as=0.68p  ad=0.68p  ps=4.68u  pd=4.68u

* input: out falls at 5 ns (100 mV), rises at 15 ns, falls at 25 ns (5 mV),
* returns without crossing at 35 ns, rises at 45 ns (5 mV)
vin    vi     0  pwl(0 {thr-0.1}
+              5n {thr-0.1}    {5n+tedge} {thr+0.1}
+             15n {thr+0.1}   {15n+tedge} {thr-0.1}
+             25n {thr-0.1}   {25n+tedge} {thr+0.005}
+             35n {thr+0.005} {35n+tedge} {thr+0.1}
+             45n {thr+0.1}   {45n+tedge} {thr-0.005})
vth    vt     0  {thr}
rsi    vi     bi  50
rst    vt     bt  50

* first stage stand-in: in below thr gives a1p high
xq1    c1     bi   e0  0  npn13G2  selft=0
xq2    c2     bt   e0  0  npn13G2  selft=0
vcas   cg     0    {thr+1.4}
xc1    a1p    cg   c1  0  sg13_hv_nmos  w=8u  l=0.5u  ng=2
+      as=2.72p  ad=1.52p  ps=17.4u  pd=8.76u
xc2    a1n    cg   c2  0  sg13_hv_nmos  w=8u  l=0.5u  ng=2
+      as=2.72p  ad=1.52p  ps=17.4u  pd=8.76u
xr1    vdds   a1p  0   rppd  w=1u  l=7.12u
xr2    vdds   a1n  0   rppd  w=1u  l=7.12u
xmt    e0     nb   0   0  sg13_hv_nmos  w=32u  l=1u  ng=4
+      as=8.48p  ad=6.08p  ps=50.1u  pd=33.5u

* chain under test, oe from a kit buffer, out into a kit flop plus 20 fF
xdisc  a1p  a1n  out  oe  nb  vdda  vddl  0  dfo_disc
voen   oen    0  pwl(0 {vddl} 55n {vddl} {55n+tedge} 0)
xbuf   oe     oen  vddl  0  sg13g2_buf_1
xff    q      clk  out  rn  vddl  0  sg13g2_dfrbpq_1
vclk   clk    0  0
vrn    rn     0  {vddl}
cload  out    0  20f

.options method=gear reltol=1e-4
.save v(bi) v(bt) v(out) v(oe) v(vddl) vdd#branch vddl#branch v(a1p) v(a1n) v(vdda)
+     v(xdisc.g1p) v(xdisc.g1n) v(xdisc.g2p) v(xdisc.g2n) v(xdisc.hp) v(xdisc.hn)
+     v(xdisc.xgain1.tail) v(xdisc.xgain2.tail) v(xdisc.xhyst.ti) v(xdisc.xhyst.tf)
+     v(xdisc.xout.ep) v(xdisc.xout.en) v(xdisc.xout.sp) v(xdisc.xout.sn)

.control
tran 2p 65n

* crossing of the pair input and of out at vddl/2
let din  = v(bi) - v(bt)
let dout = v(out) - v(vddl)/2
meas tran tin1  when din=0  cross=1
meas tran tin2  when din=0  cross=2
meas tran tin3  when din=0  cross=3
meas tran tin4  when din=0  cross=4
meas tran tout1 when dout=0 cross=1
meas tran tout2 when dout=0 cross=2
meas tran tout3 when dout=0 cross=3
meas tran tout4 when dout=0 cross=4
let fall100 = (tout1 - tin1)*1e12
let rise100 = (tout2 - tin2)*1e12
let fall5   = (tout3 - tin3)*1e12
let rise5   = (tout4 - tin4)*1e12
let dispf   = fall5 - fall100
let dispr   = rise5 - rise100
let dispm   = dispf
if dispr > dispf
  let dispm = dispr
end
echo "delay_fall_100_ps = $&fall100"
echo "delay_rise_100_ps = $&rise100"
echo "delay_fall_5_ps = $&fall5"
echo "delay_rise_5_ps = $&rise5"
echo "disp_fall_ps = $&dispf"
echo "disp_rise_ps = $&dispr"
echo "dispersion_ps = $&dispm"

* 10-90 % edges of out at the 100 mV steps
let lo10 = 0.1*v(vddl)
let hi90 = 0.9*v(vddl)
let dlo = v(out) - lo10
let dhi = v(out) - hi90
meas tran tf1 when dhi=0 fall=1
meas tran tf2 when dlo=0 fall=1
meas tran tr1 when dlo=0 rise=1
meas tran tr2 when dhi=0 rise=1
let tfall = (tf2 - tf1)*1e12
let trise = (tr2 - tr1)*1e12
echo "out_fall_ps = $&tfall"
echo "out_rise_ps = $&trise"

* static levels and currents, out low (13 ns) and out high (23 ns)
meas tran idd_lo  avg i(vdd)  from=12n to=14.5n
meas tran idd_hi  avg i(vdd)  from=22n to=24.5n
meas tran iddl_lo avg i(vddl) from=12n to=14.5n
meas tran iddl_hi avg i(vddl) from=22n to=24.5n
meas tran vout_lo avg v(out)  from=12n to=14.5n
meas tran vout_hi avg v(out)  from=22n to=24.5n
meas tran vout_oe avg v(out)  from=60n to=65n
let ia   = -idd_hi*1e6
let ial  = -iddl_lo*1e6
let iah  = -iddl_hi*1e6
let pw   = (-v(vdda)[0]*(idd_lo+idd_hi)/2 - v(vddl)[0]*(iddl_lo+iddl_hi)/2)*1e3
echo "idd_chain_ua = $&ia"
echo "iddl_out_low_ua = $&ial"
echo "iddl_out_high_ua = $&iah"
echo "power_chain_mw = $&pw"
echo "out_low_v = $&vout_lo"
echo "out_high_v = $&vout_hi"
echo "out_oe_low_v = $&vout_oe"

* largest and smallest npn Vce in the chain
let vcemax = 0
let vcemin = 10
let vce = v(xdisc.g1n) - v(xdisc.xgain1.tail)
if vecmax(vce) > vcemax
  let vcemax = vecmax(vce)
end
if vecmin(vce) < vcemin
  let vcemin = vecmin(vce)
end
let vce = v(xdisc.g1p) - v(xdisc.xgain1.tail)
if vecmax(vce) > vcemax
  let vcemax = vecmax(vce)
end
if vecmin(vce) < vcemin
  let vcemin = vecmin(vce)
end
let vce = v(xdisc.g2n) - v(xdisc.xgain2.tail)
if vecmax(vce) > vcemax
  let vcemax = vecmax(vce)
end
if vecmin(vce) < vcemin
  let vcemin = vecmin(vce)
end
let vce = v(xdisc.g2p) - v(xdisc.xgain2.tail)
if vecmax(vce) > vcemax
  let vcemax = vecmax(vce)
end
if vecmin(vce) < vcemin
  let vcemin = vecmin(vce)
end
let vce = v(xdisc.hn) - v(xdisc.xhyst.ti)
if vecmax(vce) > vcemax
  let vcemax = vecmax(vce)
end
if vecmin(vce) < vcemin
  let vcemin = vecmin(vce)
end
let vce = v(xdisc.hp) - v(xdisc.xhyst.ti)
if vecmax(vce) > vcemax
  let vcemax = vecmax(vce)
end
if vecmin(vce) < vcemin
  let vcemin = vecmin(vce)
end
let vce = v(xdisc.hn) - v(xdisc.xhyst.tf)
if vecmax(vce) > vcemax
  let vcemax = vecmax(vce)
end
if vecmin(vce) < vcemin
  let vcemin = vecmin(vce)
end
let vce = v(xdisc.hp) - v(xdisc.xhyst.tf)
if vecmax(vce) > vcemax
  let vcemax = vecmax(vce)
end
if vecmin(vce) < vcemin
  let vcemin = vecmin(vce)
end
let vce = v(vdda) - v(xdisc.xout.ep)
if vecmax(vce) > vcemax
  let vcemax = vecmax(vce)
end
if vecmin(vce) < vcemin
  let vcemin = vecmin(vce)
end
let vce = v(vdda) - v(xdisc.xout.en)
if vecmax(vce) > vcemax
  let vcemax = vecmax(vce)
end
if vecmin(vce) < vcemin
  let vcemin = vecmin(vce)
end
let vce = v(xdisc.xout.ep) - v(xdisc.xout.sp)
if vecmax(vce) > vcemax
  let vcemax = vecmax(vce)
end
if vecmin(vce) < vcemin
  let vcemin = vecmin(vce)
end
let vce = v(xdisc.xout.en) - v(xdisc.xout.sn)
if vecmax(vce) > vcemax
  let vcemax = vecmax(vce)
end
if vecmin(vce) < vcemin
  let vcemin = vecmin(vce)
end
echo "vce_max_v = $&vcemax"
echo "vce_min_v = $&vcemin"
.endc
.end
