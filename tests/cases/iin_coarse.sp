iin_coarse: iin_check read every 2.3 us, 4.6 mV of threshold apart
* ============================================================================
* iin_coarse.sp          iin_check read 4.6 mV of threshold apart
* ============================================================================
.include ../../benches/checks/iin_stand.inc
.param step=2.3u tstop=308.2u
.end
