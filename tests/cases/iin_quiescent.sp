iin_quiescent: iin_check with 190 nA at the 11 pe peak
* ============================================================================
* iin_quiescent.sp       iin_check, the quiescent pair the largest change
* ============================================================================
.include ../../benches/checks/iin_stand.inc
.param a_peak=190
.end
