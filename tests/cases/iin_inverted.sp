iin_inverted: iin_check with out0 inverted
* ============================================================================
* iin_inverted.sp        iin_check with out0 inverted
* ============================================================================
.include ../../benches/checks/iin_stand.inc
.param hi0=0 lo0=1.2
.end
