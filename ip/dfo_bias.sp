* ============================================================================
* dfo_bias.sp            PTAT bias generator with channel enables
* ============================================================================

* --------------------------------------------------------------------------
* Op-amp: PMOS input pair, NMOS mirror load; out rises with inp
* --------------------------------------------------------------------------
.subckt dfo_bias_amp out inp inn pg vdda vss
xmt   tail  pg    vdda  vdda  sg13_hv_pmos  w=4u   l=1u  ng=1  as=1.36p  ad=1.36p  ps=8.68u   pd=8.68u   $ tail, one pb unit
xmi   out   inn   tail  vdda  sg13_hv_pmos  w=20u  l=1u  ng=4  as=5.3p   ad=3.8p   ps=32.12u  pd=21.52u  $ input, inverting side
xmp   nd    inp   tail  vdda  sg13_hv_pmos  w=20u  l=1u  ng=4  as=5.3p   ad=3.8p   ps=32.12u  pd=21.52u  $ input, non-inverting
xmd   nd    nd    vss   vss   sg13_hv_nmos  w=2u   l=2u  ng=1  as=0.68p  ad=0.68p  ps=4.68u   pd=4.68u   $ mirror diode
xmo   out   nd    vss   vss   sg13_hv_nmos  w=2u   l=2u  ng=1  as=0.68p  ad=0.68p  ps=4.68u   pd=4.68u   $ mirror output
.ends dfo_bias_amp

* --------------------------------------------------------------------------
* Reference core, start-up and power-down
* --------------------------------------------------------------------------
.subckt dfo_bias_ref amp gate vp bias_en bias_enb vdda vss

* second stage: the op-amp sets the current of the vp diode
* A PMOS-input op-amp can't reach vp from inputs at one Vbe.
xmg   vp    gate  vss   vss   sg13_hv_nmos  w=2u   l=1u  ng=1  as=0.68p  ad=0.68p  ps=4.68u   pd=4.68u         $ one nb unit
xmv   vp    vp    vdda  vdda  sg13_hv_pmos  w=4u   l=1u  ng=1  as=1.36p  ad=1.36p  ps=8.68u   pd=8.68u         $ gate line diode

* core sources, one pb unit each
xmpa  na    vp    vdda  vdda  sg13_hv_pmos  w=4u   l=1u  ng=1  as=1.36p  ad=1.36p  ps=8.68u   pd=8.68u         $ unit branch
xmpb  nbr   vp    vdda  vdda  sg13_hv_pmos  w=4u   l=1u  ng=1  as=1.36p  ad=1.36p  ps=8.68u   pd=8.68u         $ 8x branch

* dVbe pair, diodes so that Vce = Vbe
xq1   na    na    vss   vss   npn13G2  Nx=1 selft=0                                                            $ unit emitter
xq2   nbr   nbr   ne    vss   npn13G2  Nx=1 selft=0                                                            $ 8x, unit 1
xq3   nbr   nbr   ne    vss   npn13G2  Nx=1 selft=0                                                            $ 8x, unit 2
xq4   nbr   nbr   ne    vss   npn13G2  Nx=1 selft=0                                                            $ 8x, unit 3
xq5   nbr   nbr   ne    vss   npn13G2  Nx=1 selft=0                                                            $ 8x, unit 4
xq6   nbr   nbr   ne    vss   npn13G2  Nx=1 selft=0                                                            $ 8x, unit 5
xq7   nbr   nbr   ne    vss   npn13G2  Nx=1 selft=0                                                            $ 8x, unit 6
xq8   nbr   nbr   ne    vss   npn13G2  Nx=1 selft=0                                                            $ 8x, unit 7
xq9   nbr   nbr   ne    vss   npn13G2  Nx=1 selft=0                                                            $ 8x, unit 8
xr1   ne    vss   vss   rppd  w=1u  l=21.6u                                                                    $ VT ln8 / 10 uA, PTAT but for the rppd TC1

* op-amp: more current lifts nbr above na, which lowers amp
xamp  amp   na    nbr   vp    vdda  vss   dfo_bias_amp
xcc   amp   vss   cap_cmim  w=18u  l=18u                                                                       $ dominant pole, 0.5 pF

* power-down
xmpd  vp    bias_en   vdda  vdda  sg13_hv_pmos  w=1u   l=0.45u  ng=1  as=0.34p  ad=0.34p  ps=2.68u   pd=2.68u  $ gate line to vdda
xmgd  gate  bias_enb  vss   vss   sg13_hv_nmos  w=1u   l=0.45u  ng=1  as=0.34p  ad=0.34p  ps=2.68u   pd=2.68u  $ second stage off

* start-up: lift the second stage's gate while the core carries no current
xms   su    vp    vdda  vdda  sg13_hv_pmos  w=8u   l=1u     ng=2  as=2.72p  ad=1.52p  ps=17.36u  pd=8.76u      $ senses two pb units
xmw   su    vdda  vss   vss   sg13_hv_nmos  w=0.5u l=60u    ng=1  as=0.17p  ad=0.17p  ps=1.68u   pd=1.68u      $ weak pull-down, 2 uA
xmk   nk    su    vdda  vdda  sg13_hv_pmos  w=1u   l=2u     ng=1  as=0.34p  ad=0.34p  ps=2.68u   pd=2.68u      $ kick, about 40 uA
xmke  gate  bias_enb  nk    vdda  sg13_hv_pmos  w=1u   l=0.45u  ng=1  as=0.34p  ad=0.34p  ps=2.68u   pd=2.68u  $ kick off in power-down
.ends dfo_bias_ref

* --------------------------------------------------------------------------
* One channel line: 20 uA into a two-unit NMOS diode
* --------------------------------------------------------------------------
.subckt dfo_bias_chan nb vp enb bias_enb vdda vss
xms   ns    vp    vdda  vdda  sg13_hv_pmos  w=8u  l=1u     ng=2  as=2.72p  ad=1.52p  ps=17.36u  pd=8.76u      $ two pb units
xmsw  nb    enb   ns    vdda  sg13_hv_pmos  w=4u  l=0.45u  ng=1  as=1.36p  ad=1.36p  ps=8.68u   pd=8.68u      $ series enable
xmd   nb    nb    vss   vss   sg13_hv_nmos  w=4u  l=1u     ng=2  as=1.36p  ad=0.76p  ps=9.36u   pd=4.76u      $ two nb units
xmo   nb    enb   vss   vss   sg13_hv_nmos  w=1u  l=0.45u  ng=1  as=0.34p  ad=0.34p  ps=2.68u   pd=2.68u      $ channel off
xmob  nb    bias_enb  vss   vss   sg13_hv_nmos  w=1u  l=0.45u  ng=1  as=0.34p  ad=0.34p  ps=2.68u   pd=2.68u  $ generator off
.ends dfo_bias_chan

* --------------------------------------------------------------------------
* PMOS line: 10 uA reference, 20 uA into a two-unit PMOS diode
* --------------------------------------------------------------------------
.subckt dfo_bias_pline pb vp bias_en vdda vss
xmr   nr    vp    vdda  vdda  sg13_hv_pmos  w=4u  l=1u     ng=1  as=1.36p  ad=1.36p  ps=8.68u   pd=8.68u      $ one pb unit
xmrn  nr    nr    vss   vss   sg13_hv_nmos  w=4u  l=2u     ng=1  as=1.36p  ad=1.36p  ps=8.68u   pd=8.68u      $ long, low CLM
xmk   pb    nr    vss   vss   sg13_hv_nmos  w=8u  l=2u     ng=2  as=2.72p  ad=1.52p  ps=17.36u  pd=8.76u      $ twice the reference
xmd   pb    pb    vdda  vdda  sg13_hv_pmos  w=8u  l=1u     ng=2  as=2.72p  ad=1.52p  ps=17.36u  pd=8.76u      $ two pb units
xmu   pb    bias_en   vdda  vdda  sg13_hv_pmos  w=1u  l=0.45u  ng=1  as=0.34p  ad=0.34p  ps=2.68u   pd=2.68u  $ generator off
.ends dfo_bias_pline

* --------------------------------------------------------------------------
* Top
* --------------------------------------------------------------------------
.subckt dfo_bias nb0 nb1 nb2 nb3 nb4 pb bias_en bias_enb en0 en1 en2 en3 en4
+ enb0 enb1 enb2 enb3 enb4 vdda vss
* en0 .. en4 are unused, because the enb lines switch the channels.  The loop
* bench opens amp and gate, which are one net here.
xref  amp   amp   vp       bias_en   bias_enb  vdda  vss  dfo_bias_ref
xpl   pb    vp    bias_en  vdda      vss                   dfo_bias_pline
xch0  nb0   vp    enb0     bias_enb  vdda      vss         dfo_bias_chan
xch1  nb1   vp    enb1     bias_enb  vdda      vss         dfo_bias_chan
xch2  nb2   vp    enb2     bias_enb  vdda      vss         dfo_bias_chan
xch3  nb3   vp    enb3     bias_enb  vdda      vss         dfo_bias_chan
xch4  nb4   vp    enb4     bias_enb  vdda      vss         dfo_bias_chan
.ends dfo_bias
