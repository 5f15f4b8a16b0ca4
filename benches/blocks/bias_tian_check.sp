tian check: known three-pole loop, pm_deg must read 57.8
* ============================================================================
* bias_tian_check.sp     Test of bias_tian.sp on a known loop
* ============================================================================

* --------------------------------------------------------------------------
* Known loop: two gain stages, an inverting driver with output resistance
* --------------------------------------------------------------------------
* T(s) = 500 / ((1 + s/10 kHz)(1 + s/10 MHz)(1 + s/31.8 MHz)), because the
* 1 kohm output and the load halve the gain and add the third pole.
g1     n1    0     load  0  1m
r1     n1    0     10k
c1     n1    0     1.5915n
g2     n2    0     n1    0  1m
r2     n2    0     10k
c2     n2    0     1.5915p
e1     x     0     n2    0  -10
ro     x     drive 1k
rl     load  0     1k
cl     load  0     10p

vprobe drive  load  dc 0  ac 1
iprobe 0      load  dc 0  ac 0

.include benches/blocks/bias_tian.sp
.control
* by hand: |T| = 1 at 4.512 MHz, margin 57.77 deg, 53.98 dB at low frequency
* Voltage injection alone would read 60 dB.
let pm_error = abs(pm - 57.77)
let ugf_error = abs(ugf_mhz - 4.512)
echo "pm_error_deg = $&pm_error"
echo "ugf_error_mhz = $&ugf_error"
.endc
.end
