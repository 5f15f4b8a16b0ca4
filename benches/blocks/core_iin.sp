core_iin: input current of one compensated pair through the trip point
* ==========================================================================
* core_iin.sp   dfo_core_pair alone, in at 1.6 V, thr stepped and swept
* ==========================================================================
*
* A block deck used while designing the replica's steering.  The bias units
* are ideal PTAT currents into the kit devices that dfo_bias would drive.
* It prints the input current and the steering currents at thr = in -+ 200
* and -+ 50 mV, then sweeps thr through in (1.58 to 1.62 V) and prints the
* span of the input current there and its steepest slope times 1.56 kohm
* (50 ohm source, pad, route and the 1 kohm threshold resistor): a step at
* the trip point shows as a slope of 1 or more.
* Corner: the five .lib sections, .param tc and vdda below; tt as written.
* Kit paths as installed here (PDK_ROOT=/opt/pdk).  Run from benches/blocks
* with an init file that loads the kit's OSDI models, such as the one that
* `signoff sim` writes:
*   SPICE_USERINIT_DIR=../../build/signoff/NAME/spice ngspice -b core_iin.sp

.lib /opt/pdk/ihp-sg13g2/libs.tech/ngspice/models/cornerMOSlv.lib mos_tt
.lib /opt/pdk/ihp-sg13g2/libs.tech/ngspice/models/cornerMOShv.lib mos_tt
.lib /opt/pdk/ihp-sg13g2/libs.tech/ngspice/models/cornerRES.lib res_typ
.lib /opt/pdk/ihp-sg13g2/libs.tech/ngspice/models/cornerCAP.lib cap_typ
.lib /opt/pdk/ihp-sg13g2/libs.tech/ngspice/models/cornerHBT.lib hbt_typ
.param tc=27
.temp {tc}
.include ../../ip/dfo_core.sp

vdda  vdda 0 3.3
ib    vdda nb  dc {10u*(tc+273.15)/300.15}
xmb   nb   nb  0 0 sg13_hv_nmos w=2u l=1u ng=1
ipb   pb   0   dc {10u*(tc+273.15)/300.15}
xmpb  pb   pb  vdda vdda sg13_hv_pmos w=4u l=1u ng=1
vin   in   0   1.6
vthr  thr  0   1.4
x1    in thr a1p a1n nb pb vdda 0 dfo_core_pair
.options gmin=1e-12

.control
set num_threads=1
foreach th 1.4 1.8 1.55 1.65
  alter vthr dc = $th
  op
  let iin = -1e9*i(vin)
  echo "thr=$th iin_na=$&iin i3=$&@n.x1.xms3.nsg13_hv_nmos[ids] i4=$&@n.x1.xms4.nsg13_hv_nmos[ids] vs=$&v(x1.vs)"
end
dc vthr 1.58 1.62 0.001
let iin = -1e9*i(vin)
let span = vecmax(iin) - vecmin(iin)
let slope = 1560e-9*abs(deriv(iin))
let steep = vecmax(slope)
echo "span_na = $&span"
echo "slope_x_r = $&steep"
.endc
.end
