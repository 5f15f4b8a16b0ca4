disp: delay dispersion from 100 mV to 5 mV overdrive, five-way, both edges
.include analog_fixture.inc

vdda   vdda  0 {vdd}
vddl   vddl  0 {vddl}

* steps of 100 + Vod across a common 1.6 V threshold
* 20 ns down to -100 mV, 40 ns up to +100 mV, 60 ns down to -5 mV,
* 80 ns on to -100 mV (no crossing), 100 ns up to +5 mV
vemf   emf   0 pwl(0 1.7 20n 1.7 20.1n 1.5 40n 1.5 40.1n 1.7 60n 1.7 60.1n 1.595
+                  80n 1.595 80.1n 1.5 100n 1.5 100.1n 1.605)
rsrc   emf   pad 50
vthr   thr   0 1.6
rt0    thr   t0  1k
rt1    thr   t1  1k
rt2    thr   t2  1k
rt3    thr   t3  1k
rt4    thr   t4  1k
xa     pad t0 t1 t2 t3 t4 o0 o1 o2 o3 o4 vdda vddl 0 dfo_bench_analog five=1

.options method=gear reltol=1e-4 trtol=1 rshunt=1e10 gmin=1e-10
.tran 10p 125n 0 100p

.control
run
let half = v(vddl)[0]/2
let worst = 0
foreach k 0 1 2 3 4
  let sep = v(xa.xana.xcore.in$k) - v(t$k)
  meas tran ra_$k trig sep val=0 fall=1 targ v(o$k) val=$&half rise=1
  meas tran fb_$k trig sep val=0 rise=1 targ v(o$k) val=$&half fall=1
  meas tran rc_$k trig sep val=0 fall=2 targ v(o$k) val=$&half rise=2
  meas tran fe_$k trig sep val=0 rise=2 targ v(o$k) val=$&half fall=2
  let rise_spread = rc_$k - ra_$k
  let fall_spread = fe_$k - fb_$k
  if rise_spread > worst
    let worst = rise_spread
  end
  if fall_spread > worst
    let worst = fall_spread
  end
end
let dispersion = worst*1e12
let delay_100 = ra_0*1e12
echo "delay_100mv_ps = $&delay_100"
echo "dispersion_ps = $&dispersion"
.endc
.end
