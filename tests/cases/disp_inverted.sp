disp_inverted: disp_check with out3 inverted
* ============================================================================
* disp_inverted.sp       disp_check with out3 inverted
* ============================================================================
.include ../../benches/checks/disp_stand.inc
.param inv3=1
.end
