* ============================================================================
* dfo_disc.sp            One discriminator chain after the input pair
* ============================================================================

.subckt dfo_disc a1p a1n out oe nb vdda vddl vss

* stages
xgain1 a1p   a1n   g1p   g1n   nb  vdda  vss        dfo_gain
xgain2 g1p   g1n   g2p   g2n   nb  vdda  vss        dfo_gain
xhyst  g2p   g2n   hp    hn    nb  vdda  vss        dfo_hyst
xout   hp    hn    out   oe    nb  vdda  vddl  vss  dfo_out

* wire loads
xwa1p  a1p   vss   cparasitic  c=10f  $ run from the core
xwa1n  a1n   vss   cparasitic  c=10f
xwg1p  g1p   vss   cparasitic  c=5f   $ abutted stages
xwg1n  g1n   vss   cparasitic  c=5f
xwg2p  g2p   vss   cparasitic  c=5f
xwg2n  g2n   vss   cparasitic  c=5f
xwhp   hp    vss   cparasitic  c=5f
xwhn   hn    vss   cparasitic  c=5f
xwnb   nb    vss   cparasitic  c=50f  $ bias line along the chain

.ends dfo_disc
