pad pulses: fan-out node under 10, 30 and 100 pe
* ==========================================================================
* bias_padpulse.sp   dfo_pad and dfo_clamp under large PMT pulses
* ==========================================================================
*
* The source EMF is 1.8 V less a(t) = A (t-t0)^2 exp(-(t-t0)/2 ns), 1 pe =
* 40 mV at the peak (t0 + 4 ns), through 50 ohm.  Pulses of 10, 30 and
* 100 pe start at 20, 120 and 220 ns.  fan carries the five routes' load.

* --------------------------------------------------------------------------
* Supplies, source, pad
* --------------------------------------------------------------------------
vdda   vdda  0  {vdd}
.param t1=20n t2=120n t3=220n
.func shape(x) {(x > 0) * (x/4n)*(x/4n) * exp(2 - x/2n)}
bemf   emf   0  v = 1.8 - 0.4*shape(time-t1) - 1.2*shape(time-t2) - 4.0*shape(time-t3)
rsrc   emf   pad  50
xpad   pad   fan  vdda  0  dfo_pad
xclamp vdda  0    dfo_clamp
xcfan  fan   0    cparasitic  c=400f

.options method=gear reltol=1e-4
.control
set num_threads=1
tran 20p 320n
meas tran fan_min_10pe  min v(fan) from=20n  to=100n
meas tran fan_min_30pe  min v(fan) from=120n to=200n
meas tran fan_min_100pe min v(fan) from=220n to=300n
meas tran pad_min_100pe min v(pad) from=220n to=300n
let vce = v(xpad.nc) - v(fan)
let vbr = v(fan) - v(xpad.vb)
meas tran clamp_vce_max max vce
meas tran clamp_vbe_rev_max max vbr
let vgd = v(vdda) - v(pad)
meas tran pclamp_vgd_max max vgd
let isupply = -i(vdda)
meas tran vdda_peak_a max isupply from=220n to=300n
meas tran vb_min min v(xpad.vb) from=220n to=300n
meas tran nc_min min v(xpad.nc) from=220n to=300n
.endc
.end
