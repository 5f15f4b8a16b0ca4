bw_check: bw's measure lines on RC routes of known bandwidth
* ============================================================================
* bw_check.sp            bw measure lines on RC routes of known bandwidth
* ============================================================================
.include bw_stand.inc
.end
