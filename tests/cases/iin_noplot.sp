iin_noplot: iin_check whose five-way run makes no analysis
* ============================================================================
* iin_noplot.sp          iin_check, five-way run without an analysis
* ============================================================================
.include ../../benches/checks/iin_stand.inc
.param fail=1
.end
