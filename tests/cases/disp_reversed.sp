disp_reversed: disp_check with the slowest route first and the rising edge worst
* ============================================================================
* disp_reversed.sp       disp_check, slowest route first, rising edge worst
* ============================================================================
.include ../../benches/checks/disp_stand.inc
.param tup0=200p tup1=180p tup2=160p tup3=140p tup4=120p
.param tdn0=300p tdn1=250p tdn2=200p tdn3=150p tdn4=100p
.end
