disp_chatter: disp_check with out2 toggling three times after its first rise
* ============================================================================
* disp_chatter.sp        disp_check with out2 toggling after its first rise
* ============================================================================
.include ../../benches/checks/disp_stand.inc
.param chat2=1
.end
