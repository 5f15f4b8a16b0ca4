pad pulses: fan-out node and device stress under 10, 30 and 100 pe
* ============================================================================
* bias_padpulse.sp       dfo_pad and dfo_clamp under large PMT pulses
* ============================================================================

* --------------------------------------------------------------------------
* Supplies, source, pad
* --------------------------------------------------------------------------
vdda   vdda  0  {vdd}
.param t1=20n t2=120n t3=220n
* 10, 30 and 100 pe, 1 pe = 40 mV of EMF at the peak
.func shape(x) {(x > 0) * (x/4n)*(x/4n) * exp(2 - x/2n)}
bemf   emf   0  v = 1.8 - 0.4*shape(time-t1) - 1.2*shape(time-t2) - 4.0*shape(time-t3)
rsrc   emf   pad  50
xpad   pad   fan  vdda  0  dfo_pad
xclamp vdda  0    dfo_clamp
xcfan  fan   0    cparasitic  c=400f    $ five routes

.options method=gear reltol=1e-4
.control
set num_threads=1
tran 20p 320n

* fan-out node and pad
meas tran fan_min_10pe  min v(fan) from=20n  to=100n
meas tran fan_min_30pe  min v(fan) from=120n to=200n
meas tran fan_min_100pe min v(fan) from=220n to=300n
meas tran pad_min_100pe min v(pad) from=220n to=300n

* hv MOS oxide, max(|Vgs|, |Vgd|) as (a + b + |a - b|)/2
let mn_ox = abs(v(pad))
let mp_ox = abs(v(vdda) - v(xpad.stack))
let mq_gs = abs(v(xpad.vcp) - v(xpad.stack))
let mq_gd = abs(v(xpad.vcp) - v(pad))
let mq_ox = (mq_gs + mq_gd + abs(mq_gs - mq_gd))/2
let mc_gs = abs(v(xpad.vcg) - v(xpad.nc))
let mc_gd = abs(v(xpad.vcg) - v(vdda))
let mc_ox = (mc_gs + mc_gd + abs(mc_gs - mc_gd))/2
meas tran xmn_ox_max max mn_ox
meas tran xmp_ox_max max mp_ox
meas tran xmq_ox_max max mq_ox
meas tran xmc_ox_max max mc_ox
let hv_a = (xmn_ox_max + xmp_ox_max + abs(xmn_ox_max - xmp_ox_max))/2
let hv_b = (xmq_ox_max + xmc_ox_max + abs(xmq_ox_max - xmc_ox_max))/2
let hv_ox_max = (hv_a + hv_b + abs(hv_a - hv_b))/2
echo "hv_ox_max = $&hv_ox_max"
let mq_gb = v(vdda) - v(xpad.vcp)
meas tran xmq_gate_bulk_max max mq_gb

* npn13G2: twelve followers, each on its own ballast, and two bias diodes
* Only the followers can see reverse Vbe, because the diodes have base on collector.
let q_vce = v(xpad.nc) - v(xpad.e0)
let q_vbr = v(xpad.e0) - v(xpad.vb)
foreach k 1 2 3 4 5 6 7 8 9 10 11
  let vce_k = v(xpad.nc) - v(xpad.e$k)
  let vbr_k = v(xpad.e$k) - v(xpad.vb)
  let q_vce = (q_vce + vce_k + abs(q_vce - vce_k))/2
  let q_vbr = (q_vbr + vbr_k + abs(q_vbr - vbr_k))/2
end
let d1_vce = v(xpad.vb) - v(xpad.vd)
let d2_vce = v(xpad.vd) - v(xpad.vr)
meas tran follower_vce_max max q_vce
meas tran follower_vbe_rev_max max q_vbr
meas tran d1_vce_max max d1_vce
meas tran d2_vce_max max d2_vce
let npn_a = (d1_vce_max + d2_vce_max + abs(d1_vce_max - d2_vce_max))/2
let npn_vce_max = (follower_vce_max + npn_a + abs(follower_vce_max - npn_a))/2
echo "npn_vce_max = $&npn_vce_max"
echo "npn_vbe_rev_max = $&follower_vbe_rev_max"

* bias nodes and supply
let isupply = -i(vdda)
meas tran vdda_peak_a max isupply from=220n to=300n
meas tran vb_min min v(xpad.vb) from=220n to=300n
meas tran nc_min min v(xpad.nc) from=220n to=300n
meas tran vcp_min min v(xpad.vcp)
meas tran vcp_max max v(xpad.vcp)
meas tran stack_min min v(xpad.stack)
.endc
.end
