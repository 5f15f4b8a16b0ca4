iin_reversed: iin_check with the larger change one-to-one and its worst pair at 200 mV
* ============================================================================
* iin_reversed.sp        iin_check, larger change one-to-one, worst at 200 mV
* ============================================================================
.include ../../benches/checks/iin_stand.inc
.param a1=100 a2=160 a3=104 a4=118 a5=96 a6=112
.param b1=200 b2=230 b3=210 b4=215 b5=205 b6=212
.end
