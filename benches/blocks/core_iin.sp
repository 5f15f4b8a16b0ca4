core_iin: input current of one compensated pair through the trip point
* ============================================================================
* core_iin.sp            dfo_core_pair alone, thr stepped and swept
* ============================================================================

* Run from benches/blocks with an init file that loads the kit's OSDI
* models, such as the one that `signoff sim` writes:
*   SPICE_USERINIT_DIR=../../build/signoff/NAME/spice ngspice -b core_iin.sp

* corner: the five .lib sections, tc and vdda, tt as written
.lib /opt/pdk/ihp-sg13g2/libs.tech/ngspice/models/cornerMOSlv.lib mos_tt
.lib /opt/pdk/ihp-sg13g2/libs.tech/ngspice/models/cornerMOShv.lib mos_tt
.lib /opt/pdk/ihp-sg13g2/libs.tech/ngspice/models/cornerRES.lib res_typ
.lib /opt/pdk/ihp-sg13g2/libs.tech/ngspice/models/cornerCAP.lib cap_typ
.lib /opt/pdk/ihp-sg13g2/libs.tech/ngspice/models/cornerHBT.lib hbt_typ
.param tc=27
.temp {tc}
.include ../../ip/dfo_core.sp

vdda  vdda 0 3.3
* ideal PTAT bias units into the kit devices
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
* sweep through in, slope times the 1.56 kohm source: a step reads 1 or more
dc vthr 1.58 1.62 0.001
let iin = -1e9*i(vin)
let span = vecmax(iin) - vecmin(iin)
let slope = 1560e-9*abs(deriv(iin))
let steep = vecmax(slope)
echo "span_na = $&span"
echo "slope_x_r = $&steep"
.endc
.end
