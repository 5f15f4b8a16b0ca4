recovery_check: recovery's measure lines on edges of known timing
.include recovery_stand.inc
.end
