disp_check: disp's measure lines on a stand-in of known dispersion
* ============================================================================
* disp_check.sp          disp measure lines on a known dispersion
* ============================================================================
.include disp_stand.inc
.end
