iin_reversed: iin_check with the larger change one-to-one, its worst pair the high side's peak against the low side's dip
* ============================================================================
* iin_reversed.sp        iin_check, larger change one-to-one, high peak against low dip
* ============================================================================
.include ../../benches/checks/iin_stand.inc
.param a_hi0=112 a_hi26=100 a_hi200=106 a_lo0=100 a_lo26=90 a_lo200=120
.param b_hi0=205 b_hi26=200 b_hi200=201 b_lo0=212 b_lo26=215 b_lo200=210
.end
