* ============================================================================
* pulse.inc              The PMT pulse shape
* ============================================================================
* a(t) = -A (t - t0)^2 exp(-(t - t0)/2 ns), peak at t0 + 4 ns
* 1 pe is 40 mV of EMF at the peak
.param ape={0.04/(16e-18*exp(-2))}
* max() keeps the exponent from overflowing before t0
.func pmt(x) {ape*max(x,0)*max(x,0)*exp(-max(x,0)/2n)}
