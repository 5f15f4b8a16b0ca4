disc_stage: currents, gain, swing and noise of each stage of the chain
* ============================================================================
* disc_stage.sp          Stage currents, gain, swing and noise
* ============================================================================

.param thr  = 1.6

* supplies and per-stage probes
vdd    vdda   0     {vdd}
vddl   vddl   0     {vddl}
vdds   vdds   0     {vdd}
vpg1   vdda   vg1   0
vpg2   vdda   vg2   0
vph    vdda   vh    0
vpo    vdda   vo    0

* bias stand-in: unit diode on a PTAT current
bib    vdds   nb    i = 10u*(temper+273.15)/300.15
xmb    nb     nb    0  0  sg13_hv_nmos  w=2u  l=1u  ng=1
+      as=0.68p  ad=0.68p  ps=4.68u  pd=4.68u

* input: out high (below thr) until 10 ns, out low after; dc at thr for .ac
vin    vi     0     dc {thr} ac 1 pwl(0 {thr-0.1} 10n {thr-0.1} 10.1n {thr+0.1})
vth    vt     0     {thr}
rsi    vi     bi    50
rst    vt     bt    50

* first stage stand-in, without mismatch
xq1    c1     bi    e0  0  npn13G2  selft=0  mm_ok=0
xq2    c2     bt    e0  0  npn13G2  selft=0  mm_ok=0
vcas   cg     0     {thr+1.4}
xc1    a1p    cg    c1  0  sg13_hv_nmos  w=8u  l=0.5u  ng=2  mm_ok=0
+      as=2.72p  ad=1.52p  ps=17.4u  pd=8.76u
xc2    a1n    cg    c2  0  sg13_hv_nmos  w=8u  l=0.5u  ng=2  mm_ok=0
+      as=2.72p  ad=1.52p  ps=17.4u  pd=8.76u
xr1    vdds   a1p   0   rppd  w=1u  l=7.12u  mm_ok=0
xr2    vdds   a1n   0   rppd  w=1u  l=7.12u  mm_ok=0
xmt    e0     nb    0   0  sg13_hv_nmos  w=32u  l=1u  ng=4  mm_ok=0
+      as=8.48p  ad=6.08p  ps=50.1u  pd=33.5u

* the chain, as in dfo_disc, stage by stage for a supply probe each
xgain1 a1p    a1n   g1p  g1n  nb  vg1  0        dfo_gain
xgain2 g1p    g1n   g2p  g2n  nb  vg2  0        dfo_gain
xhyst  g2p    g2n   hp   hn   nb  vh   0        dfo_hyst
xout   hp     hn    out  oe   nb  vo   vddl  0  dfo_out
xwa1p  a1p    0     cparasitic  c=10f
xwa1n  a1n    0     cparasitic  c=10f
xwg1p  g1p    0     cparasitic  c=5f
xwg1n  g1n    0     cparasitic  c=5f
xwg2p  g2p    0     cparasitic  c=5f
xwg2n  g2n    0     cparasitic  c=5f
xwhp   hp     0     cparasitic  c=5f
xwhn   hn     0     cparasitic  c=5f
xwnb   nb     0     cparasitic  c=50f

* enable and load
voen   oen    0     {vddl}
xbuf   oe     oen   vddl  0  sg13g2_buf_1
xff    q      clk   out   rn  vddl  0  sg13g2_dfrbpq_1
vclk   clk    0     0
vrn    rn     0     {vddl}
cload  out    0     20f

.options method=gear reltol=1e-4

.control
save all vpg1#branch vpg2#branch vph#branch vpo#branch vddl#branch
tran 2p 20n

* currents and levels, out high (8 ns) and out low (18 ns)
meas tran ig1   avg vpg1#branch  from=17n to=19.5n
meas tran ig2   avg vpg2#branch  from=17n to=19.5n
meas tran ih    avg vph#branch   from=17n to=19.5n
meas tran io    avg vpo#branch   from=17n to=19.5n
meas tran iol   avg vddl#branch  from=17n to=19.5n
meas tran ioh   avg vddl#branch  from=7n  to=9.5n
let dg1 = v(g1p) - v(g1n)
let dg2 = v(g2p) - v(g2n)
let dh  = v(hp)  - v(hn)
let cmg = (v(g2p) + v(g2n))/2
meas tran sg1a  avg dg1  from=7n  to=9.5n
meas tran sg1b  avg dg1  from=17n to=19.5n
meas tran sh    avg dh   from=7n  to=9.5n
meas tran cm    avg cmg  from=7n  to=9.5n
let ig1u = ig1*1e6
let ig2u = ig2*1e6
let ihu  = ih*1e6
let iou  = io*1e6
let iolu = -iol*1e6
let iohu = -ioh*1e6
let sw1  = (sg1a - sg1b)/2*1e3
let swh  = sh*1e3
let cmd  = (v(vdda)[0] - cm)*1e3
echo "i_gain1_ua = $&ig1u"
echo "i_gain2_ua = $&ig2u"
echo "i_hyst_ua = $&ihu"
echo "i_out_vdda_ua = $&iou"
echo "i_out_vddl_low_ua = $&iolu"
echo "i_out_vddl_high_ua = $&iohu"
echo "swing_gain_mv = $&sw1"
echo "swing_hyst_mv = $&swh"
echo "cm_drop_mv = $&cmd"

* dfo_out headroom: PMOS tail, and the hv PMOS drains that meet lv devices
let hdr = vecmin(v(vdda) - v(xout.cs))
let lvx = vecmax(v(xout.da))
let lvy = vecmax(v(xout.db))
if lvy > lvx
  let lvx = lvy
end
echo "out_tail_headroom_v = $&hdr"
echo "out_lv_drain_max_v = $&lvx"

* small-signal gain and bandwidth at the trip point
ac dec 20 1meg 100g
let a1 = v(a1p) - v(a1n)
let a2 = v(g1p) - v(g1n)
let a3 = v(g2p) - v(g2n)
let gs1 = db(a2) - db(a1)
let gs2 = db(a3) - db(a2)
let gtot = db(a3)
meas ac gain1_db find gs1 at=10meg
meas ac gain2_db find gs2 at=10meg
meas ac gchain find gtot at=10meg
let roll = gtot - gchain + 3
meas ac f3 when roll=0
let bwm = f3/1e6
echo "bw_to_hyst_mhz = $&bwm"

* input-referred noise from the 50 ohm source, 1 kHz to 1 GHz, at the trip point
noise v(g2p,g2n) vin dec 20 1k 1g
setplot noise2
let nin = inoise_total*1e6
echo "noise_in_uv = $&nin"
setplot noise1
noise v(a1p,a1n) vin dec 20 1k 1g
setplot noise4
let nst = inoise_total*1e6
echo "noise_standin_uv = $&nst"
.endc
.end
