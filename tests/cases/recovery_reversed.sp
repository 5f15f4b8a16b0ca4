recovery_reversed: recovery_check with the slowest channel first
* ============================================================================
* recovery_reversed.sp   recovery_check with the slowest channel first
* ============================================================================
.include ../../benches/checks/recovery_stand.inc
.param back0=1.3 back4=0.7 norm0=0.8
.end
