iin_spike: iin_check with a 20 nA spike on one state of each up pass
* ============================================================================
* iin_spike.sp           iin_check, 20 nA spike at -37 mV on the up pass
* ============================================================================
.include ../../benches/checks/iin_stand.inc
.param spike=20
.end
