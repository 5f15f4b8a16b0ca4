settle check: later event slower, settle_ns must read 182
* ============================================================================
* bias_settle_check_order.sp   Test of bias_settle.sp, later event slower
* ============================================================================

* event 1: a 60 ns, b 98 ns
* event 2: a 182 ns, b 152 ns
ia     0  a  pwl(0 0 1u 0 1.0612u 10u 3u 10u 3.02u 12u 3.2u 10u)
vma    a  0  0
ib     0  b  pwl(0 0 1u 0 1.1u 10u 3u 10u 3.02u 12u 3.1667u 10u)
vmb    b  0  0

.control
tran 1n 5u 0 1n
set settle_lines = ( vma vmb )
set settle_events = ( 1u 3u )
let settle_window = 2u
.endc
.include benches/blocks/bias_settle.sp
.control
* expected: event 1 98 ns, event 2 182 ns
let settle_error = abs(settle_ns - 182)
echo "settle_error_ns = $&settle_error"
.endc
.end
