iin_lag: iin_check whose up pass draws 2 nA more than its down pass
* ============================================================================
* iin_lag.sp             iin_check, up pass 2 nA above the down pass
* ============================================================================
.include ../../benches/checks/iin_stand.inc
.param lag=2
.end
