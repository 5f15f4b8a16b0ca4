trip_reversed: trip_check with the widest hysteresis on channel 0
.include ../../benches/checks/trip_stand.inc
.param dn0=48.4 up0=111.2 dn4=46 up4=112.4
.end
