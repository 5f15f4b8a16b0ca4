disp_check: disp's measure lines on a stand-in of known dispersion
.include disp_stand.inc
.end
