recovery_held: recovery_check with in1 held below its threshold
* ============================================================================
* recovery_held.sp       recovery_check with in1 held below its threshold
* ============================================================================
.include ../../benches/checks/recovery_stand.inc
.param held1=1
.end
