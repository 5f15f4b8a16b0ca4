disp_dead: disp_check with out0 held at ground
* ============================================================================
* disp_dead.sp           disp_check with out0 held at ground
* ============================================================================
.include ../../benches/checks/disp_stand.inc
.param live0=0
.end
