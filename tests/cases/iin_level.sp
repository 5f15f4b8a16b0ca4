iin_level: iin_check whose out0 stands at 0.7 V when high
* ============================================================================
* iin_level.sp           iin_check, out0 high at 0.7 V of 1.2 V
* ============================================================================
.include ../../benches/checks/iin_stand.inc
.param hi0=0.7
.end
