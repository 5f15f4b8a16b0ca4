recovery_chatter: recovery_check with out3 toggling during the overdrive
* ============================================================================
* recovery_chatter.sp    recovery_check with out3 toggling during the overdrive
* ============================================================================
.include ../../benches/checks/recovery_stand.inc
.param chat3=1
.end
