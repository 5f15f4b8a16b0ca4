hbm: 1 kV human-body model on the pad, six zaps
* ============================================================================
* hbm.sp                 1 kV HBM into dfo_pad with dfo_clamp, six zaps
* ============================================================================

* --------------------------------------------------------------------------
* Tester and device under test, one copy per zap
* --------------------------------------------------------------------------
* tester: 100 pF, 5 uH and 1.5 kohm; into a short (closed form) 0.62 A peak,
* 6.1 ns rise (10 to 90 %), 150 ns from the peak down to 37 %
* The charged capacitor is drawn as an uncharged one behind a 1 kV step at
* 100 ns, so that every copy starts from its operating point.  The relay's
* 1 ns closure lies well inside the 3.3 ns of 5 uH over 1.5 kohm and leaves
* the current as it is; a closure of 0.15 ns or less stopped ngspice at
* -40 C (doc/failures.md).
.subckt zap pad vdda vss polarity=1
vzap  chg   0     pwl(0 0 100n 0 101n {polarity*1000})   $ 1 ns closure
chbm  chg   src   100p
lhbm  src   ser   5u
rhbm  ser   pad   1.5k
xpad  pad   fan   vdda  vss  dfo_pad
xcl   vdda  vss   dfo_clamp
xcv   vdda  vss   cparasitic  c=10p    $ rest of the chip
xcf   fan   vss   cparasitic  c=400f   $ five routes
.ends zap

* pad to vss, vdda floating
xz1    p1  d1  0   zap  polarity=1
xz2    p2  d2  0   zap  polarity=-1
* pad to vdda, vss floating
xz3    p3  0   s3  zap  polarity=1
xz4    p4  0   s4  zap  polarity=-1
* pad to vss, vdda powered
vsup   sup 0   {vdd}
rsup5  sup d5  1
rsup6  sup d6  1
xz5    p5  d5  0   zap  polarity=1
xz6    p6  d6  0   zap  polarity=-1

* A floating rail has no DC path but its junctions; 1 Tohm to ground on
* every node gives it one (3.6 pA at most).
.options method=gear reltol=1e-3 rshunt=1e12
.control
set num_threads=1
tran 0.1n 1.1u 0 0.5n

* worst over each zap of the three stresses
* fan reaches hv gates (3.6 V) and, through a route, npn13G2 bases whose
* emitters sit at vss (1.0 V reverse Vbe).
let worst = 0
let gate1 = abs(v(xz1.fan))/3.6
let gate2 = abs(v(xz1.fan) - v(d1))/3.6
let vbe1  = -v(xz1.fan)/1.0
let gate3 = abs(v(xz2.fan))/3.6
let gate4 = abs(v(xz2.fan) - v(d2))/3.6
let vbe2  = -v(xz2.fan)/1.0
let gate5 = abs(v(xz3.fan) - v(s3))/3.6
let gate6 = abs(v(xz3.fan))/3.6
let vbe3  = (v(s3) - v(xz3.fan))/1.0
let gate7 = abs(v(xz4.fan) - v(s4))/3.6
let gate8 = abs(v(xz4.fan))/3.6
let vbe4  = (v(s4) - v(xz4.fan))/1.0
let gate9  = abs(v(xz5.fan))/3.6
let gate10 = abs(v(xz5.fan) - v(d5))/3.6
let vbe5   = -v(xz5.fan)/1.0
let gate11 = abs(v(xz6.fan))/3.6
let gate12 = abs(v(xz6.fan) - v(d6))/3.6
let vbe6   = -v(xz6.fan)/1.0
foreach s gate1 gate2 vbe1 gate3 gate4 vbe2 gate5 gate6 vbe3 gate7 gate8 vbe4 gate9 gate10 vbe5 gate11 gate12 vbe6
  let m = vecmax($s)
  echo "ratio_$s = $&m"
  if m gt worst
    let worst = m
  end
end

* the secondary clamp's own junction and the zap currents, for the datasheet
let clamp_vbe_rev = vecmax(v(xz1.fan) - v(xz1.xpad.vb))
let clamp_vbe_rev3 = vecmax(v(xz3.fan) - v(xz3.xpad.vb))
if clamp_vbe_rev3 gt clamp_vbe_rev
  let clamp_vbe_rev = clamp_vbe_rev3
end
let pad_peak_pos = vecmax(v(p1))
let pad_peak_neg = vecmin(v(p2))
let vdda_peak = vecmax(v(d1))
let ipk = vecmax(abs(i(l.xz1.lhbm)))
echo "clamp_vbe_rev_v = $&clamp_vbe_rev"
echo "pad_peak_pos_v = $&pad_peak_pos"
echo "pad_peak_neg_v = $&pad_peak_neg"
echo "vdda_peak_v = $&vdda_peak"
echo "zap_peak_a = $&ipk"
echo "stress_ratio = $&worst"
.endc
.end
