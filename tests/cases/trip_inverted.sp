trip_inverted: trip_check with out0 inverted
.include ../../benches/checks/trip_stand.inc
.param inv0=1
.end
