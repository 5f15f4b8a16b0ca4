* ============================================================================
* iin_sweep.inc          Threshold, input and state labels of the iin runs
* ============================================================================
* params five (0 one-to-one, thr0 from t0; 1 five-way, thr1 from tm),
* q = 1 - five and pe come from the deck

* ---------------------------------------------------------------- threshold
* The input stays at 1.6 V and one threshold walks from +200 to -200 mV and
* back, mirrored about 149.5 us, so that each static state is passed once
* each way and the input current's lag shows with both signs: 2 mV/us within
* 90 mV of the input, 10 mV/us beyond, where only the 200 mV states, held,
* are needed.  The states just after a change of rate lagged both passes by
* up to 2 nA (tt), so the change lies beyond the 80 mV that must be judged
* in 2 mV steps.
* The trip is crossed by a 2 ns step from 1 mV to 20 mV beyond it, as the
* former bench's steps were: a slow ramp through the hysteresis stage's fold
* stops ngspice ('timestep too small'), and so did a step to 10 mV at
* ss_hot_high.  The states after each step settle for 6 us and are walked
* back to 1 mV, unjudged.
* Every threshold starts 1 mV above the input, where the five-way operating
* point is found at every corner; one-to-one takes its word at 2 ns.
vtm    tm    0   pwl(0 1.601 5u 1.8 11u 1.8 22u 1.69 66.5u 1.601 68.5u 1.601 68.502u 1.58 74.5u 1.58
+                    79u 1.599 81u 1.599 125.5u 1.51 136.5u 1.4 143.5u 1.4
+                    146.5u {1.4 + q*(0.4 - pe/3)} 152.5u {1.4 + q*(0.4 - pe/3)} 155.5u 1.4 162.5u 1.4
+                    173.5u 1.51 218u 1.599 220u 1.599 220.002u 1.62 226u 1.62 230.5u 1.601
+                    232.5u 1.601 277u 1.69 288u 1.8 294u 1.8 300u {1.8 - q*pe/3})
vtf    tf    0   pwl(0 1.601 5u 1.8)
bt0    t0    0   v = v(tm)*q + v(tf)*five

* one-to-one: the 1.8 V baseline, reached from the low side between the
* passes, and the peak of an 11 pe pulse after them, both against a 1/3 pe
* threshold and neither crossing it
vemf   emf   0   pwl(0 1.6 140.5u 1.6 143.5u {1.6 + q*0.2} 155.5u {1.6 + q*0.2} 158.5u 1.6 294u 1.6
+                    300u {1.6 + q*(0.2 - 11*pe)})

* what each time is: 1 and 2 the down and up passes, 3 the pulse peak,
* 4 the baseline, 5 the end, 0 neither
vrole  role  0   pwl(0 0 7.99u 0 8u 1 68.49u 1 68.5u 0 78.99u 0 79u 1 140.49u 1 140.5u 0
+                    149.49u 0 149.5u {4*q} 152.49u {4*q} 152.5u 0 158.49u 0 158.5u 2 219.99u 2
+                    220u 0 230.49u 0 230.5u 2 291u 2 291.01u 0 302.99u 0 303u {3*q} 305.99u {3*q}
+                    306u 5)
