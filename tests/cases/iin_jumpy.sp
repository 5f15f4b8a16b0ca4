iin_jumpy: iin_check whose input current jumps by 300 nA between neighbours
* ============================================================================
* iin_jumpy.sp           iin_check, 300 nA zig-zag on every state
* ============================================================================
.include ../../benches/checks/iin_stand.inc
.param jag=300
.end
