trip_chatter: trip_check with out2 toggling after its rise
* ============================================================================
* trip_chatter.sp        trip_check with out2 toggling after its rise
* ============================================================================
.include ../../benches/checks/trip_stand.inc
.param chat2=1
.end
