noise: input-referred noise, five-way, 50 ohm source, 1 kHz to 1 GHz
* ----------------------------------------------------------------------------
* Each discriminator is set at its own trip point (the source EMF at which
* the second gain stage's outputs cross) plus 0.5 mV, enough to settle the
* hysteresis stage on one side (an operating point in its metastable middle
* does not converge from scratch, so a short sweep ends there first and
* leaves its solution as the starting guess) while costing the gain stages
* under 6 % of their gain, in output noise and gain alike.  Then the output noise of that
* stage is integrated from 1 kHz to 1 GHz and divided by its gain at 1 MHz
* from the source EMF.  A .noise estimate: every device's noise, the
* source's 50 ohm and the thresholds' 1 kohm included.
* ----------------------------------------------------------------------------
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
xa     pad t0 t1 t2 t3 t4 o0 o1 o2 o3 o4 vdda vddl 0 dfo_bench_analog five=1

.options method=gear reltol=1e-4 rshunt=1e10 gmin=1e-10

.control
* channel 0
dc vemf 1.597 1.603 0.25m
meas dc trip0 when v(xa.xana.xd0.g2p)=v(xa.xana.xd0.g2n) cross=1
let lo_v = trip0
let hi_v = trip0 + 0.5m
dc vemf $&lo_v $&hi_v 0.05m
alter vemf dc = $&hi_v
ac lin 1 1meg 1meg
let gain = abs(v(xa.xana.xd0.g2p) - v(xa.xana.xd0.g2n))
set gain0 = $&gain
noise v(xa.xana.xd0.g2p, xa.xana.xd0.g2n) vemf dec 20 1k 1g
print onoise_total
let in0 = 1e6*onoise_total/$gain0
echo "noise_ch0 = $&in0"
set noise0 = $&in0
* channel 4
dc vemf 1.597 1.603 0.25m
meas dc trip4 when v(xa.xana.xd4.g2p)=v(xa.xana.xd4.g2n) cross=1
let lo_v = trip4
let hi_v = trip4 + 0.5m
dc vemf $&lo_v $&hi_v 0.05m
alter vemf dc = $&hi_v
ac lin 1 1meg 1meg
let gain = abs(v(xa.xana.xd4.g2p) - v(xa.xana.xd4.g2n))
set gain4 = $&gain
noise v(xa.xana.xd4.g2p, xa.xana.xd4.g2n) vemf dec 20 1k 1g
print onoise_total
let in4 = 1e6*onoise_total/$gain4
echo "noise_ch4 = $&in4"
set noise4 = $&in4
if $noise0 > $noise4
  echo "noise_uv = $noise0"
else
  echo "noise_uv = $noise4"
end
.endc
.end
