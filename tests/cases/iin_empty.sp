iin_empty: iin_check whose runs end after their first steps
* ============================================================================
* iin_empty.sp           iin_check, runs of a few states only
* ============================================================================
.include ../../benches/checks/iin_stand.inc
.param tstop=0.01u
.end
