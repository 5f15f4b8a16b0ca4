noise_check: the noise bench's arithmetic on a circuit with a known answer
* ==========================================================================
* A 50 ohm source and a 1 kohm series resistor drive an ideal differential
* amplifier of gain 100 whose outputs have a 1 GHz single pole (noiseless
* 1 kohm and 159 fF).  The noise bench's lines read the gain at 1 MHz and
* divide the output total by it.  Known answer: 4kT x 1050 ohm at 27 C is
* 4.17 nV/sqrt(Hz); the pole leaves 1 GHz x atan(1) = 785 MHz of noise
* bandwidth up to 1 GHz, so 4.17 nV x sqrt(785 MHz) = 116.9 uV, gain 100.
* A square root too many gives gain 10 and 1169 uV; the gain read at
* 1 GHz instead of 1 MHz gives 70.7 and 165 uV.
* ==========================================================================
vemf  emf 0 dc 0 ac 1
rsrc  emf a   50
rser  a   b   1k
e1    p   0   b 0 50
e2    n   0   b 0 -50
rp    p   op  1k noisy=0
cp    op  0   159.15f
rn    n   on  1k noisy=0
cn    on  0   159.15f
rlb   b   0   1e12 noisy=0

.control
noise v(op, on) vemf dec 20 1k 1g
let tot = onoise_total
let gain = noise1.onoise_spectrum[60]/noise1.inoise_spectrum[60]
let in0 = 1e6*tot/gain
echo "gain = $&gain"
echo "noise_uv = $&in0"
.endc
.end
