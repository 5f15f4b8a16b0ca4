recovery_inverted: recovery_check with out2 inverted
* ============================================================================
* recovery_inverted.sp   recovery_check with out2 inverted
* ============================================================================
.include ../../benches/checks/recovery_stand.inc
.param inv2=1
.end
