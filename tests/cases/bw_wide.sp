bw_wide: bw_check with route 4 past the sweep's end
* ============================================================================
* bw_wide.sp             bw_check with route 4 past the sweep's end
* ============================================================================
.include ../../benches/checks/bw_stand.inc
.param r4=1
.end
