trip_inverted: trip_check with out0 inverted
* ============================================================================
* trip_inverted.sp       trip_check with out0 inverted
* ============================================================================
.include ../../benches/checks/trip_stand.inc
.param inv0=1
.end
