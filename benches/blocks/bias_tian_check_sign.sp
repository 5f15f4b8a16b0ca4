tian check: positive feedback, must print no pm_deg
* ============================================================================
* bias_tian_check_sign.sp   Test of bias_tian.sp, positive feedback
* ============================================================================

* --------------------------------------------------------------------------
* Known loop: two gain stages, an inverting driver with output resistance
* --------------------------------------------------------------------------
g1     n1    0     load  0  1m
r1     n1    0     10k
c1     n1    0     1.5915n
g2     n2    0     n1    0  1m
r2     n2    0     10k
c2     n2    0     1.5915p
e1     x     0     n2    0  10          $ sign reversed
ro     x     drive 1k
rl     load  0     1k
cl     load  0     10p

vprobe drive  load  dc 0  ac 1
iprobe 0      load  dc 0  ac 0

.include benches/blocks/bias_tian.sp
.end
