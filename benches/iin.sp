iin: static input current change of discriminator 0 between output states
* ----------------------------------------------------------------------------
* One-to-one.  The input sits at 1.6 V and the threshold moves, so the pad,
* route and clamps see one voltage and only the pair's current changes.
* Each state lasts 150 ns; the current is averaged over its last 50 ns.
*   0-150 ns     thr = in - 200 mV  (main pair: Q1 on)
*   150-300 ns   thr = in + 200 mV  (Q2 on)
*   300-450 ns   thr = in - 50 mV
*   450-600 ns   thr = in + 50 mV
*   600-750 ns   quiescent: in at the 1.8 V baseline, 1/3 pe threshold
*   750-900 ns   the same threshold, in at the peak of an 11 pe pulse
* ----------------------------------------------------------------------------
.include analog_fixture.inc

vdda   vdda  0 {vdd}
vddl   vddl  0 {vddl}
vemf   emf   0 pwl(0 1.6 600n 1.6 605n 1.8 750n 1.8 755n 1.36)
rsrc   emf   pad 50
vt0    t0    0 pwl(0 1.4 150n 1.4 155n 1.8 300n 1.8 305n 1.55 450n 1.55 455n 1.65
+                  600n 1.65 605n {1.8-0.04/3})
vthr   thr   0 1.6
rt0    t0    thr0 1k
rt1    thr   thr1 1k
rt2    thr   thr2 1k
rt3    thr   thr3 1k
rt4    thr   thr4 1k
xa     pad thr0 thr1 thr2 thr3 thr4 o0 o1 o2 o3 o4 vdda vddl 0 dfo_bench_analog five=0

.options method=gear reltol=1e-4 trtol=1 rshunt=1e10 gmin=1e-10
.tran 50p 900n 0 100p

.control
run
meas tran i200a avg i(vemf) from=100n to=150n
meas tran i200b avg i(vemf) from=250n to=300n
meas tran i50a  avg i(vemf) from=400n to=450n
meas tran i50b  avg i(vemf) from=550n to=600n
meas tran iqa   avg i(vemf) from=700n to=750n
meas tran iqb   avg i(vemf) from=850n to=900n
let delta = 1e9*abs(i200a - i200b)
let delta_50 = 1e9*abs(i50a - i50b)
let delta_q = 1e9*abs(iqa - iqb)
let iin = -1e9*i200a
echo "delta_na = $&delta"
echo "delta_50_na = $&delta_50"
echo "delta_q_na = $&delta_q"
echo "iin_na = $&iin"
.endc
.end
