bw_open: bw_check with route 2 open
* ============================================================================
* bw_open.sp             bw_check with route 2 open
* ============================================================================
.include ../../benches/checks/bw_stand.inc
.param g2=0
.end
