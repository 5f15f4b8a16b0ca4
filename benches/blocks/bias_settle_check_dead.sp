settle check: a dead line, must print no settle_ns
* ============================================================================
* bias_settle_check_dead.sp   Test of bias_settle.sp with a dead line
* ============================================================================

ia     0  a  pwl(0 0 1u 0 1.1u 10u 3u 10u 3.02u 12u 3.1667u 10u)
vma    a  0  0
ib     0  b  pwl(0 0 5u 0)                $ dead, so no settle_ns
vmb    b  0  0

.control
tran 1n 5u 0 1n
set settle_lines = ( vma vmb )
set settle_events = ( 1u 3u )
let settle_window = 2u
.endc
.include benches/blocks/bias_settle.sp
.end
