iin_check: iin's measure lines on a stand-in of known input currents
.include iin_stand.inc
.end
