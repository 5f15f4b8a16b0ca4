iin_short: iin_check whose runs stop before their end
* ============================================================================
* iin_short.sp           iin_check whose runs stop before their end
* ============================================================================
.include ../../benches/checks/iin_stand.inc
.param tstop=200u
.end
