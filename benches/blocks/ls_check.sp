ls_check: dfo_ls flips at the corner's vddl with 250 fF on each output
* ============================================================================
* ls_check.sp            Level shifter delays, edges, static current, trip level
* ============================================================================

.include ../../ip/dfo_ls.sp

.options method=gear reltol=1e-4

* supplies
vdda   vdda  0 {vdd}
vddl   vddl  0 {vddl}
vdrv   vdrv  0 {vddl}
vdda2  vdda2 0 {vdd}
vddl2  vddl2 0 {vddl}

* driven case
vsig   sig   0 pulse(0 {vddl} 5n 100p 100p 19.9n 40n)
xdrv   in    sig  vdrv 0 sg13g2_buf_1
xls    in    out  outb vdda vddl 0 dfo_ls
cout   out   0    250f    $ gates of one route
coutb  outb  0    250f

* trip level: 0 to vddl and back in 400 ns, on supplies of its own
vtri   tri   0    pwl(0 0 200n {vddl} 400n 0)
rtri   tri   tin  1k
xtrip  tin   tout toutb vdda2 vddl2 0 dfo_ls
ctout  tout  0    250f
ctoutb toutb 0    250f

.tran 20p 400n
.save in out outb tin tout i(vdda) i(vddl)

* delays, input at vddl/2 to output at vdda/2
.meas tran tpd_out_rise   trig v(in) val='vddl/2' rise=1 targ v(out)  val='vdd/2' rise=1
.meas tran tpd_outb_fall  trig v(in) val='vddl/2' rise=1 targ v(outb) val='vdd/2' fall=1
.meas tran tpd_out_fall   trig v(in) val='vddl/2' fall=1 targ v(out)  val='vdd/2' fall=1
.meas tran tpd_outb_rise  trig v(in) val='vddl/2' fall=1 targ v(outb) val='vdd/2' rise=1

* edges, 10 to 90 %
.meas tran out_rise   trig v(out)  val='0.1*vdd' rise=1 targ v(out)  val='0.9*vdd' rise=1
.meas tran out_fall   trig v(out)  val='0.9*vdd' fall=1 targ v(out)  val='0.1*vdd' fall=1
.meas tran outb_rise  trig v(outb) val='0.1*vdd' rise=1 targ v(outb) val='0.9*vdd' rise=1
.meas tran outb_fall  trig v(outb) val='0.9*vdd' fall=1 targ v(outb) val='0.1*vdd' fall=1

* settled levels and currents, in high (17 to 24 ns) and low (37 to 44 ns)
.meas tran out_high   min v(out)  from=17n to=24n
.meas tran outb_low   max v(outb) from=17n to=24n
.meas tran out_low    max v(out)  from=37n to=44n
.meas tran outb_high  min v(outb) from=37n to=44n
.meas tran ia_high    avg i(vdda) from=17n to=24n
.meas tran il_high    avg i(vddl) from=17n to=24n
.meas tran ia_low     avg i(vdda) from=37n to=44n
.meas tran il_low     avg i(vddl) from=37n to=44n

* trip levels on the triangle
.meas tran trip_rise_v find v(tin) when v(tout)='vdd/2' rise=1
.meas tran trip_fall_v find v(tin) when v(tout)='vdd/2' fall=1

* figures
.meas tran delay_max_ns  param='max(max(tpd_out_rise, tpd_out_fall), max(tpd_outb_rise, tpd_outb_fall)) / 1n'
.meas tran delay_skew_ns param='(max(tpd_out_rise, tpd_outb_fall) - min(tpd_out_rise, tpd_outb_fall)) / 1n'
.meas tran edge_max_ns   param='max(max(out_rise, out_fall), max(outb_rise, outb_fall)) / 1n'
.meas tran level_errors  param='(out_high < 0.9*vdd) + (outb_high < 0.9*vdd) + (out_low > 0.1*vdd) + (outb_low > 0.1*vdd)'
.meas tran static_na     param='max(max(abs(ia_high), abs(ia_low)), max(abs(il_high), abs(il_low))) / 1n'
.meas tran flip_margin_v param='vddl - trip_rise_v'

.end
