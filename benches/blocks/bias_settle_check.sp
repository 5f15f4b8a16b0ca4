settle check: known settling, settle_ns must read 182
* ============================================================================
* bias_settle_check.sp   Test of bias_settle.sp on known currents
* ============================================================================

* event 1: a inside 2 % from 98 ns, b overshoots and is inside from 182 ns
* event 2: a from 152 ns, b dips to 9 uA and is inside from 49 ns
ia     0  a  pwl(0 0 1u 0 1.1u 10u 3u 10u 3.02u 12u 3.1667u 10u)
vma    a  0  0
ib     0  b  pwl(0 0 1u 0 1.02u 12u 1.2u 10u 3u 10u 3.001u 9u 3.0612u 10u)
vmb    b  0  0

.control
tran 1n 5u 0 1n
set settle_lines = ( vma vmb )
set settle_events = ( 1u 3u )
let settle_window = 2u
.endc
.include benches/blocks/bias_settle.sp
.control
* expected: event 1 182 ns, event 2 152 ns
let settle_error = abs(settle_ns - 182)
echo "settle_error_ns = $&settle_error"
.endc
.end
