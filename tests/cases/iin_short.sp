iin_short: iin_check whose run stops before its last state
* ============================================================================
* iin_short.sp           iin_check whose run stops before its last state
* ============================================================================
.include ../../benches/checks/iin_stand.inc
.param tstop=400n
.end
