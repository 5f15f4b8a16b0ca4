trip_reversed: trip_check with the widest hysteresis on channel 0
* ============================================================================
* trip_reversed.sp       trip_check with the widest hysteresis on channel 0
* ============================================================================
.include ../../benches/checks/trip_stand.inc
.param dn0=86 up0=223 dn4=80 up4=226
.end
