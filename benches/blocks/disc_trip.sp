disc_trip: trip levels and hysteresis of the chain, referred to a stand-in input pair
* ============================================================================
* disc_trip.sp           Trip levels and hysteresis, slow triangle
* ============================================================================

.include ip/dfo_disc.sp

.param thr  = 1.6
.param span = 3m

* supplies; the stand-in and the bias have their own, so i(vdd) is the chain
vdd    vdda   0  {vdd}
vddl   vddl   0  {vddl}
vdds   vdds   0  {vdd}

* bias stand-in: unit diode on a PTAT current
bib    vdds   nb   i = 10u*(temper+273.15)/300.15
xmb    nb     nb   0  0  sg13_hv_nmos  w=2u  l=1u  ng=1
+      as=0.68p  ad=0.68p  ps=4.68u  pd=4.68u

* triangle thr - span -> thr + span -> thr - span, 15 mV/us
vin    vi     0  pwl(0 {thr-span} 400n {thr+span} 800n {thr-span})
vth    vt     0  {thr}
rsi    vi     bi  50
rst    vt     bt  50

* first stage stand-in, without mismatch, so the offset is the chain's
xq1    c1     bi   e0  0  npn13G2  selft=0  mm_ok=0
xq2    c2     bt   e0  0  npn13G2  selft=0  mm_ok=0
vcas   cg     0    {thr+1.4}
xc1    a1p    cg   c1  0  sg13_hv_nmos  w=8u  l=0.5u  ng=2  mm_ok=0
+      as=2.72p  ad=1.52p  ps=17.4u  pd=8.76u
xc2    a1n    cg   c2  0  sg13_hv_nmos  w=8u  l=0.5u  ng=2  mm_ok=0
+      as=2.72p  ad=1.52p  ps=17.4u  pd=8.76u
xr1    vdds   a1p  0   rppd  w=1u  l=7.12u  mm_ok=0
xr2    vdds   a1n  0   rppd  w=1u  l=7.12u  mm_ok=0
xmt    e0     nb   0   0  sg13_hv_nmos  w=32u  l=1u  ng=4  mm_ok=0
+      as=8.48p  ad=6.08p  ps=50.1u  pd=33.5u

* chain under test
xdisc  a1p  a1n  out  oe  nb  vdda  vddl  0  dfo_disc
voen   oen    0  {vddl}
xbuf   oe     oen  vddl  0  sg13g2_buf_1
xff    q      clk  out  rn  vddl  0  sg13g2_dfrbpq_1
vclk   clk    0  0
vrn    rn     0  {vddl}
cload  out    0  20f

.options method=gear reltol=1e-4
* The step is held at 20 ps: a step of 50 ps or more that lands on the snap of
* the hysteresis stage, while the stages before it are linear, ends the run
* with 'timestep too small' (seen at 85 C and above, and on mismatch samples).
.save v(vi) v(vt) v(out) v(vddl) v(xdisc.hp) v(xdisc.hn)

.control
tran 1p 800n 0 20p

* out falls as the input rises through thr, rises on the way back; the ramp
* adds about 2 x 15 mV/us x 0.8 ns = 24 uV to hyst_mv (the chain's delay)
let dout = v(out) - v(vddl)/2
meas tran tup when dout=0 fall=1
meas tran tdn when dout=0 rise=1
meas tran vup find v(vi) at=tup
meas tran vdn find v(vi) at=tdn
let hyst = (vup - vdn)*1e3
let offs = ((vup + vdn)/2 - v(vt)[0])*1e3
let tripu = (vup - v(vt)[0])*1e3
let tripd = (vdn - v(vt)[0])*1e3
echo "trip_up_mv = $&tripu"
echo "trip_down_mv = $&tripd"
echo "hyst_mv = $&hyst"
echo "offset_mv = $&offs"

* the same at the hysteresis stage's output, 0.3 ns after the input
let dh = v(xdisc.hp) - v(xdisc.hn)
meas tran thu when dh=0 fall=1
meas tran thd when dh=0 rise=1
meas tran vhu find v(vi) at=thu
meas tran vhd find v(vi) at=thd
let hysth = (vhu - vhd)*1e3
echo "hyst_stage_mv = $&hysth"
.endc
.end
