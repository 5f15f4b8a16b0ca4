delay_sweep: delay against overdrive, 100 mV to 5 mV, five-way, both edges
* ============================================================================
* delay_sweep.sp         Delay against overdrive for the datasheet
* ============================================================================

.include ../../benches/analog_fixture.inc

vdda   vdda  0 {vdd}
vddl   vddl  0 {vddl}

* steps across a common 1.6 V threshold, 20 ns apart, as in benches/disp.sp
* Each overdrive Vod is reached from 100 mV on the other side: +100 to -Vod,
* -100, +Vod, +100.  100 mV starts at 20 ns, then 50, 20, 10 and 5 mV.
vemf   emf   0 pwl(0 1.5995 2n 1.5995 3n 1.7 20n 1.7 20.1n 1.5 40n 1.5 40.1n 1.7
+                  60n 1.7 60.1n 1.55 80n 1.55 80.1n 1.5 100n 1.5 100.1n 1.65
+                  120n 1.65 120.1n 1.7 140n 1.7 140.1n 1.58 160n 1.58 160.1n 1.5
+                  180n 1.5 180.1n 1.62 200n 1.62 200.1n 1.7 220n 1.7 220.1n 1.59
+                  240n 1.59 240.1n 1.5 260n 1.5 260.1n 1.61 280n 1.61 280.1n 1.7
+                  300n 1.7 300.1n 1.595 320n 1.595 320.1n 1.5 340n 1.5 340.1n 1.605)
rsrc   emf   pad 50
vthr   thr   0 1.6
rt0    thr   t0  1k
rt1    thr   t1  1k
rt2    thr   t2  1k
rt3    thr   t3  1k
rt4    thr   t4  1k
xa     pad t0 t1 t2 t3 t4 o0 o1 o2 o3 o4 vdda vddl 0 dfo_bench_analog five=1 vin=1.6

* options of benches/disp.sp, whose operating point they let converge
.options method=gear reltol=1e-4 trtol=1 rshunt=1e10 gmin=1e-10
.save emf thr vddl o0 o1 o2 o3 o4
.tran 10p 360n 0 100p

.control
* transient operating point, 50 ns source ramp in 200 ns of 1 ns steps
* Gmin and source stepping can fail here, and the default optran ran past 30 minutes.
optran 1 1 1 1n 200n 50n
run
set wr_singlescale
set wr_vecnames
wrdata delay_sweep.txt emf thr vddl o0 o1 o2 o3 o4
.endc
.end
