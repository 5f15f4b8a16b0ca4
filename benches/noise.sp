noise: input-referred noise, five-way, 50 ohm source, 1 kHz to 1 GHz
* ----------------------------------------------------------------------------
* Each discriminator is set about 0.5 mV past its trip point (the source EMF at
* which the second gain stage's outputs cross), enough to settle the
* hysteresis stage on one side while costing the gain stages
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
* The source EMF sits 0.5 mV below the common 1.6 V threshold.  Without
* mismatch the trip points lie within 0.1 mV of 1.6 V (trip bench), so this
* is outside every channel's hysteresis window of about 0.3 mV and the
* operating point is unique.  At 0.5 mV above, the operating point of the
* drawn core's netlist failed at ss_hot (gmin and source stepping), where
* 0.5 mV below, 1 mV above and the threshold itself converged at all four
* corners (op runs of this deck's circuit).  A dc sweep to find the trip points first is
* not used: it stops at the hysteresis stage's fold, and an operating point
* that starts from a previous analysis's solution does not converge here,
* so each channel's analysis starts from zero after a reset.
* Where gmin and source stepping fail, ngspice's transient method finds the
* operating point: sources ramped from 0 over 50 ns, 200 ns in 1 ns steps
* (its default, 10 us in 100 ns steps, ran past 30 minutes)
* One analysis a channel: the gain at 1 MHz is the output over the input
* noise density there, both in V/sqrt(Hz) (point 60 of 20 a decade from
* 1 kHz).  benches/blocks/noise_check.sp runs the same lines on a circuit
* whose answer is known.
alter vemf dc = 1.5995
optran 1 1 1 1n 200n 50n
noise v(xa.xana.xd0.g2p, xa.xana.xd0.g2n) vemf dec 20 1k 1g
let tot = onoise_total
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
