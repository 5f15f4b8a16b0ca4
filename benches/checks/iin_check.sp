iin_check: iin's measure lines on a stand-in of known input currents
* ============================================================================
* iin_check.sp           iin measure lines on known input currents
* ============================================================================
.include iin_stand.inc
.end
