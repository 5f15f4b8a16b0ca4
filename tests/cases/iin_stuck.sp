iin_stuck: iin_check with out1 held low in every state
* ============================================================================
* iin_stuck.sp           iin_check with out1 held low in every state
* ============================================================================
.include ../../benches/checks/iin_stand.inc
.param hi1=0
.end
