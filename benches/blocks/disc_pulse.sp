disc_pulse: three chains on one 1.5 pe pulse, thresholds at 1/3, 2/3 and 1 pe
* ============================================================================
* disc_pulse.sp          Chains following a 1.5 pe pulse
* ============================================================================

.include ip/dfo_disc.sp

.param base = 1.8
.param pe   = 0.04
.param npe  = 1.5
.param t0   = 5n
.param apk  = {npe*pe/(16e-18*exp(-2))}

vdd    vdda   0     {vdd}
vddl   vddl   0     {vddl}
vdds   vdds   0     {vdd}

* bias stand-in: unit diode on a PTAT current
bib    vdds   nb    i = 10u*(temper+273.15)/300.15
xmb    nb     nb    0  0  sg13_hv_nmos  w=2u  l=1u  ng=1
+      as=0.68p  ad=0.68p  ps=4.68u  pd=4.68u

* pulse source (EMF)
bpmt   vp     0     v = base - (time > t0 ? apk*(time-t0)^2*exp(-(time-t0)/2n) : 0)

* thresholds
vth1   vt1    0     {base - pe/3}
vth2   vt2    0     {base - 2*pe/3}
vth3   vt3    0     {base - pe}

* one stand-in pair and chain per threshold
.subckt standin in thr a1p a1n nb vdds
rsi    in     bi    50
rst    thr    bt    50
xq1    c1     bi    e0  0  npn13G2  selft=0
xq2    c2     bt    e0  0  npn13G2  selft=0
vcas   cg     0     {base+1.4}
xc1    a1p    cg    c1  0  sg13_hv_nmos  w=8u  l=0.5u  ng=2
+      as=2.72p  ad=1.52p  ps=17.4u  pd=8.76u
xc2    a1n    cg    c2  0  sg13_hv_nmos  w=8u  l=0.5u  ng=2
+      as=2.72p  ad=1.52p  ps=17.4u  pd=8.76u
xr1    vdds   a1p   0   rppd  w=1u  l=7.12u
xr2    vdds   a1n   0   rppd  w=1u  l=7.12u
xmt    e0     nb    0   0  sg13_hv_nmos  w=32u  l=1u  ng=4
+      as=8.48p  ad=6.08p  ps=50.1u  pd=33.5u
.ends standin

xs1    vp  vt1  a1p1  a1n1  nb  vdds  standin
xs2    vp  vt2  a1p2  a1n2  nb  vdds  standin
xs3    vp  vt3  a1p3  a1n3  nb  vdds  standin
xd1    a1p1  a1n1  out1  oe  nb  vdda  vddl  0  dfo_disc
xd2    a1p2  a1n2  out2  oe  nb  vdda  vddl  0  dfo_disc
xd3    a1p3  a1n3  out3  oe  nb  vdda  vddl  0  dfo_disc

* enable and loads
voen   oen    0     {vddl}
xbuf   oe     oen   vddl  0  sg13g2_buf_1
vclk   clk    0     0
vrn    rn     0     {vddl}
xff1   q1     clk   out1  rn  vddl  0  sg13g2_dfrbpq_1
xff2   q2     clk   out2  rn  vddl  0  sg13g2_dfrbpq_1
xff3   q3     clk   out3  rn  vddl  0  sg13g2_dfrbpq_1
cl1    out1   0     20f
cl2    out2   0     20f
cl3    out3   0     20f

.options method=gear reltol=1e-4
.save v(vp) v(vt2) v(out1) v(out2) v(out3) v(vddl)

.control
tran 2p 40n 0 20p

* crossings of vddl/2 on each out: exactly two (rise, then fall)
let half = v(vddl)/2
let n = length(time)
let ntot = 0
foreach k 1 2 3
  let hi = v(out$k) gt half
  let ch = abs(hi[1,n-1] - hi[0,n-2])
  let nedge = floor(mean(ch)*(n-1) + 0.5)
  echo "edges_$k = $&nedge"
  let err = abs(nedge - 2)
  let ntot = ntot + err
end
echo "edge_errors = $&ntot"

* time over threshold of each chain, and the pulse's own width at 2/3 pe
let d1 = v(out1) - half
let d2 = v(out2) - half
let d3 = v(out3) - half
meas tran ta1 when d1=0 rise=1
meas tran tb1 when d1=0 fall=1
meas tran ta2 when d2=0 rise=1
meas tran tb2 when d2=0 fall=1
meas tran ta3 when d3=0 rise=1
meas tran tb3 when d3=0 fall=1
let w1 = (tb1 - ta1)*1e9
let w2 = (tb2 - ta2)*1e9
let w3 = (tb3 - ta3)*1e9
echo "tot_third_pe_ns = $&w1"
echo "tot_two_thirds_pe_ns = $&w2"
echo "tot_one_pe_ns = $&w3"
let dv = v(vp) - v(vt2)
meas tran tp1 when dv=0 fall=1
meas tran tp2 when dv=0 rise=1
let wp = (tp2 - tp1)*1e9
echo "emf_two_thirds_pe_ns = $&wp"
.endc
.end
