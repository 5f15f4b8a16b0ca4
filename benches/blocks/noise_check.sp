noise_check: the noise bench's arithmetic on a circuit with a known answer
* ============================================================================
* noise_check.sp         The noise bench's lines on a known circuit
* ============================================================================

* 4kT x 1050 ohm at 27 C is 4.17 nV/sqrt(Hz)
vemf  emf 0 dc 0 ac 1
rsrc  emf a   50
rser  a   b   1k

* gain 100, noiseless 1 GHz pole on each output
e1    p   0   b 0 50
e2    n   0   b 0 -50
rp    p   op  1k noisy=0
cp    op  0   159.15f
rn    n   on  1k noisy=0
cn    on  0   159.15f
rlb   b   0   1e12 noisy=0

.control
noise v(op, on) vemf dec 20 1k 1g
* known answer: 785 MHz of noise bandwidth to 1 GHz, so 116.9 uV at gain 100
* One square root too many gives 1169 uV, the gain read at 1 GHz 165 uV.
let tot = onoise_total
let gain = noise1.onoise_spectrum[60]/noise1.inoise_spectrum[60]
let in0 = 1e6*tot/gain
echo "gain = $&gain"
echo "noise_uv = $&in0"
.endc
.end
