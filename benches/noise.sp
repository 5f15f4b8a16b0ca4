noise: input-referred noise, five-way, 50 ohm source, 1 kHz to 1 GHz
* ============================================================================
* noise.sp               Input-referred noise, five-way, 1 kHz to 1 GHz
* ============================================================================

.include analog_fixture.inc

vdda   vdda  0 {vdd}
vddl   vddl  0 {vddl}
vemf   emf   0 dc 1.6 ac 1
rsrc   emf   pad 50
vthr   thr   0 1.6
rt0    thr   t0  1k
rt1    thr   t1  1k
rt2    thr   t2  1k
rt3    thr   t3  1k
rt4    thr   t4  1k
xa     pad t0 t1 t2 t3 t4 o0 o1 o2 o3 o4 vdda vddl 0 dfo_bench_analog five=1 vin=1.6

.options method=gear reltol=1e-4 rshunt=1e10 gmin=1e-10

.control
* The source EMF sits 0.5 mV below the common 1.6 V threshold, outside
* every channel's 0.3 mV hysteresis window, so the operating point is unique
* and the gain stages lose under 6 % of their gain.  At 0.5 mV above, the
* drawn core's operating point failed at ss_hot.  Each channel's analysis
* starts from zero after a reset, because a start from the previous solution
* does not converge here.

* channel 0
alter vemf dc = 1.5995
* transient operating point, 50 ns source ramp in 200 ns of 1 ns steps
* Gmin and source stepping can fail here, and the default optran ran past 30 minutes.
optran 1 1 1 1n 200n 50n
noise v(xa.xana.xd0.g2p, xa.xana.xd0.g2n) vemf dec 20 1k 1g
let tot = onoise_total
* gain at 1 MHz: point 60 of 20 a decade from 1 kHz
let gain = noise1.onoise_spectrum[60]/noise1.inoise_spectrum[60]
let f1 = noise1.frequency[60]
echo "gain_ch0 = $&gain at $&f1 Hz"
let in0 = 1e6*tot/gain
echo "noise_ch0 = $&in0"
set noise0 = $&in0

* channel 4
reset
alter vemf dc = 1.5995
optran 1 1 1 1n 200n 50n
noise v(xa.xana.xd4.g2p, xa.xana.xd4.g2n) vemf dec 20 1k 1g
let tot = onoise_total
let gain = noise3.onoise_spectrum[60]/noise3.inoise_spectrum[60]
let f1 = noise3.frequency[60]
echo "gain_ch4 = $&gain at $&f1 Hz"
let in4 = 1e6*tot/gain
echo "noise_ch4 = $&in4"
set noise4 = $&in4
if $noise0 > $noise4
  echo "noise_uv = $noise0"
else
  echo "noise_uv = $noise4"
end
.endc
.end
