bw_reversed: bw_check with the slowest route first
* ============================================================================
* bw_reversed.sp         bw_check with the slowest route first
* ============================================================================
.include ../../benches/checks/bw_stand.inc
.param r0=350 r3=200
.end
