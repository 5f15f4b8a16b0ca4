pad capacitance: C(pad) and the secondary clamp at 1.8 V and 1.3 V
* ============================================================================
* bias_padcap.sp         dfo_pad capacitances by small-signal admittance
* ============================================================================

vdda   vdda  0  {vdd}
xclamp vdda  0  dfo_clamp

* --------------------------------------------------------------------------
* Four copies: pin under test, level
* The other pin is ac ground, so the rppd adds only a real part to Y.
* --------------------------------------------------------------------------
vp1    p1  0  dc 1.8  ac 1
vf1    f1  0  dc 1.8
xpad1  p1  f1  vdda  0  dfo_pad
vp2    p2  0  dc 1.3  ac 1
vf2    f2  0  dc 1.3
xpad2  p2  f2  vdda  0  dfo_pad
vp3    p3  0  dc 1.8
vf3    f3  0  dc 1.8  ac 1
xpad3  p3  f3  vdda  0  dfo_pad
vp4    p4  0  dc 1.3
vf4    f4  0  dc 1.3  ac 1
xpad4  p4  f4  vdda  0  dfo_pad

.options method=gear reltol=1e-4
.control
set num_threads=1
op
* static current into the block, pad and fan together
let leak1 = -(i(vp1) + i(vf1))*1e9
let leak2 = -(i(vp2) + i(vf2))*1e9
echo "leak_1v8_na = $&leak1"
echo "leak_1v3_na = $&leak2"
let stack1 = v(xpad1.stack)
let stack2 = v(xpad2.stack)
let vcp = v(xpad1.vcp)
echo "stack_1v8_v = $&stack1"
echo "stack_1v3_v = $&stack2"
echo "vcp_v = $&vcp"
ac lin 1 100meg 100meg
* C = Im(Y)/(2 pi f)
let w = 2*pi*frequency
let c1 = -imag(i(vp1))/w*1e15
let c2 = -imag(i(vp2))/w*1e15
let c3 = -imag(i(vf3))/w*1e15
let c4 = -imag(i(vf4))/w*1e15
echo "c_pad_1v8_ff = $&c1"
echo "c_pad_1v3_ff = $&c2"
echo "c_fan_1v8_ff = $&c3"
echo "c_fan_1v3_ff = $&c4"
.endc
.end
