recovery_check: recovery's measure lines on edges of known timing
* ============================================================================
* recovery_check.sp      recovery measure lines on edges of known timing
* ============================================================================
.include recovery_stand.inc
.end
