trip_check: trip's measure lines on outputs with known trip levels
* ============================================================================
* trip_check.sp          trip measure lines on known trip levels
* ============================================================================
.include trip_stand.inc
.end
