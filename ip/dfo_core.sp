* ============================================================================
* dfo_core.sp            Fan-out routes and compensated input pairs
* ============================================================================

* ----------------------------------------------------------------------------
* hv transmission gate, about 300 ohm at 1.8 V
* ----------------------------------------------------------------------------
* The PMOS well is tied to vw (about 2.1 V) rather than vdda, which lowers
* its |Vth| from about 1.0 V to 0.7 V.
.subckt dfo_core_tg a b on onb vw vss
xn  a on  b vss  sg13_hv_nmos w=6u  l=0.45u ng=1 as=2.04p ad=2.04p ps=12.7u pd=12.7u  $ Ron x C optimum
xp  a onb b vw   sg13_hv_pmos w=18u l=0.4u  ng=3 as=6.12p ad=6.12p ps=38u   pd=38u    $ well at vw
.ends dfo_core_tg

* ----------------------------------------------------------------------------
* one channel: steered-replica compensated pair with cascodes and loads
* ----------------------------------------------------------------------------
* Every collector follows its own base through a PMOS follower and an NMOS
* cascode, because the kit's npn13G2 shows weak avalanche from Vcb of about
* 0.2 V (base current falls by 100 to 400 nA/V at 27 uA).  Self-heating is off,
* since each unit dissipates under 40 uW and the model's thermal node stops
* the operating point at zero current.
.subckt dfo_core_pair in thr a1p a1n nb pb vdda vss

* main pair, six units a side
xq1a  c1  in  e   vss npn13G2 Nx=1 selft=0                                                 $ six units: 1.4 mV sigma
xq1b  c1  in  e   vss npn13G2 Nx=1 selft=0
xq1c  c1  in  e   vss npn13G2 Nx=1 selft=0
xq1d  c1  in  e   vss npn13G2 Nx=1 selft=0
xq1e  c1  in  e   vss npn13G2 Nx=1 selft=0
xq1f  c1  in  e   vss npn13G2 Nx=1 selft=0
xq2a  c2  thr e   vss npn13G2 Nx=1 selft=0
xq2b  c2  thr e   vss npn13G2 Nx=1 selft=0
xq2c  c2  thr e   vss npn13G2 Nx=1 selft=0
xq2d  c2  thr e   vss npn13G2 Nx=1 selft=0
xq2e  c2  thr e   vss npn13G2 Nx=1 selft=0
xq2f  c2  thr e   vss npn13G2 Nx=1 selft=0

* main tail, 160 uA
xmt   e   nb  vss vss sg13_hv_nmos w=32u l=1u ng=16 as=11p ad=11p ps=66u pd=66u            $ 16 units of the bias unit, Vdsat 0.2 V

* base followers: gate levels one Vgs above each base
xfi   vss in  bi  vdda sg13_hv_pmos w=4u l=0.5u ng=1 as=1.36p ad=1.36p ps=8.7u pd=8.7u     $ Vsg matches the cascode's Vgs
xfis  bi  pb  vdda vdda sg13_hv_pmos w=4u l=1u ng=1 as=1.36p ad=1.36p ps=8.7u pd=8.7u      $ 10 uA
xft   vss thr bt  vdda sg13_hv_pmos w=4u l=0.5u ng=1 as=1.36p ad=1.36p ps=8.7u pd=8.7u
xfts  bt  pb  vdda vdda sg13_hv_pmos w=4u l=1u ng=1 as=1.36p ad=1.36p ps=8.7u pd=8.7u

* cascodes: collectors sit at their bases
xmc1  a1p bi  c1  vss sg13_hv_nmos w=20u l=0.45u ng=2 as=6.8p ad=6.8p ps=42u pd=42u        $ Vgs close to the follower's Vsg
xmc2  a1n bt  c2  vss sg13_hv_nmos w=20u l=0.45u ng=2 as=6.8p ad=6.8p ps=42u pd=42u

* loads, 300 mV swing, a1p high while in < thr
xrl1  vdda a1p vss rppd w=2u l=15u                                                         $ 1.9 kohm
xrl2  vdda a1n vss rppd w=2u l=15u

* replica pair, bases crossed, emitters apart
xq3a  c3  thr e3  vss npn13G2 Nx=1 selft=0                                                 $ matches Q2
xq3b  c3  thr e3  vss npn13G2 Nx=1 selft=0
xq3c  c3  thr e3  vss npn13G2 Nx=1 selft=0
xq3d  c3  thr e3  vss npn13G2 Nx=1 selft=0
xq3e  c3  thr e3  vss npn13G2 Nx=1 selft=0
xq3f  c3  thr e3  vss npn13G2 Nx=1 selft=0
xq4a  c4  in  e4  vss npn13G2 Nx=1 selft=0                                                 $ matches Q1
xq4b  c4  in  e4  vss npn13G2 Nx=1 selft=0
xq4c  c4  in  e4  vss npn13G2 Nx=1 selft=0
xq4d  c4  in  e4  vss npn13G2 Nx=1 selft=0
xq4e  c4  in  e4  vss npn13G2 Nx=1 selft=0
xq4f  c4  in  e4  vss npn13G2 Nx=1 selft=0

* replica cascodes, same gates as the main ones
xmc3  vdda bt c3  vss sg13_hv_nmos w=20u l=0.45u ng=2 as=6.8p ad=6.8p ps=42u pd=42u        $ as xmc2
xmc4  vdda bi c4  vss sg13_hv_nmos w=20u l=0.45u ng=2 as=6.8p ad=6.8p ps=42u pd=42u        $ as xmc1

* replica collector keepers
* Under a 100 pe pulse in_k sits near 0.6 V while the tail is steered to
* Q4, which cannot carry it.  Without a keeper its cascode shuts, c4 floats
* near 1.75 V and the starved tail pulls e4 to 0.25 V (1.52 V of Vce at
* ff_cold).  A steady 10 uA keeps each replica cascode on, so its collector
* stays one Vgs below bi.  The Vcb this moves changes the input current by
* under 0.05 nA (core_iin).
xmb3  c3  nb  vss vss sg13_hv_nmos w=2u l=1u ng=1 as=0.68p ad=0.68p ps=5.4u pd=5.4u   $ one unit, 10 uA
xmb4  c4  nb  vss vss sg13_hv_nmos w=2u l=1u ng=1 as=0.68p ad=0.68p ps=5.4u pd=5.4u   $ one unit, 10 uA

* steering: the replica tail follows the main pair's split
* Q1 on sends the replica tail to Q3, and Q2 on sends it to Q4.  The drive
* pair below turns a1n - a1p back into a current split, degenerated so that
* its 10 uA switches over the same swing as the main pair, so the input sees
* no step at the trip point.  The steering devices are 40 times their diodes,
* so the tail sets the sum and no gate level tracks the replica emitters.
xms3  e3  s3  vs  vss sg13_hv_nmos w=40u l=0.5u ng=20 as=13.6p ad=13.6p ps=88u pd=88u      $ 40 x xnd3: always more than the tail
xms4  e4  s4  vs  vss sg13_hv_nmos w=40u l=0.5u ng=20 as=13.6p ad=13.6p ps=88u pd=88u
xnd3  s3  s3  vs  vss sg13_hv_nmos w=1u l=0.5u ng=1 as=0.34p ad=0.34p ps=2.7u pd=2.7u      $ diode on vs, 1/40 of xms3
xnd4  s4  s4  vs  vss sg13_hv_nmos w=1u l=0.5u ng=1 as=0.34p ad=0.34p ps=2.7u pd=2.7u
xmx3  s3  nb  vss vss sg13_hv_nmos w=0.5u l=2.5u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u  $ 1 uA dead zone: the off side shuts fully
xmx4  s4  nb  vss vss sg13_hv_nmos w=0.5u l=2.5u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
xmst  vs  nb  vss vss sg13_hv_nmos w=34u l=1u ng=17 as=11.6p ad=11.6p ps=70u pd=70u        $ 17 units: the replica's 160 uA plus the diodes' 9 uA

* followers: the drive pair needs its gates a Vgs below vdda - 0.3 V
xmf3  vdda a1n f3  vss sg13_hv_nmos w=2u l=0.45u ng=1 as=0.68p ad=0.68p ps=4.7u pd=4.7u    $ follower
xmf4  vdda a1p f4  vss sg13_hv_nmos w=2u l=0.45u ng=1 as=0.68p ad=0.68p ps=4.7u pd=4.7u
xmk3  f3  nb  vss vss sg13_hv_nmos w=2u l=1u ng=1 as=0.68p ad=0.68p ps=5.4u pd=5.4u        $ one unit
xmk4  f4  nb  vss vss sg13_hv_nmos w=2u l=1u ng=1 as=0.68p ad=0.68p ps=5.4u pd=5.4u

* drive pair, degenerated to the main pair's gain
xmd3  d3  f3  r3  vss sg13_hv_nmos w=10u l=0.45u ng=1 as=3.4p ad=3.4p ps=21u pd=21u        $ weak inversion: 1/gm about 7 k
xmd4  d4  f4  r4  vss sg13_hv_nmos w=10u l=0.45u ng=1 as=3.4p ad=3.4p ps=21u pd=21u
xrd3  r3  ds  vss rppd w=0.5u l=34u                                                        $ 23 k + 1/gm + follower loss: flat iin through the trip
xrd4  r4  ds  vss rppd w=0.5u l=34u
xmdt  ds  nb  vss vss sg13_hv_nmos w=2u l=1u ng=1 as=0.68p ad=0.68p ps=5.4u pd=5.4u        $ one unit, 10 uA
xpd3  d3  d3  vdda vdda sg13_hv_pmos w=4u l=1u ng=1 as=1.36p ad=1.36p ps=8.7u pd=8.7u      $ 1:1 mirrors into the diodes
xpm3  s3  d3  vdda vdda sg13_hv_pmos w=4u l=1u ng=1 as=1.36p ad=1.36p ps=8.7u pd=8.7u
xpd4  d4  d4  vdda vdda sg13_hv_pmos w=4u l=1u ng=1 as=1.36p ad=1.36p ps=8.7u pd=8.7u
xpm4  s4  d4  vdda vdda sg13_hv_pmos w=4u l=1u ng=1 as=1.36p ad=1.36p ps=8.7u pd=8.7u

.ends dfo_core_pair

* ----------------------------------------------------------------------------
* the core
* ----------------------------------------------------------------------------
.subckt dfo_core fan thr0 thr1 thr2 thr3 thr4
+ ser0 ser1 ser2 ser3 ser4 serb0 serb1 serb2 serb3 serb4
+ iso0 iso1 iso2 iso3 iso4
+ nb0 nb1 nb2 nb3 nb4 pb
+ a1p0 a1p1 a1p2 a1p3 a1p4 a1n0 a1n1 a1n2 a1n3 a1n4
+ vdda vss

* route 0: one gate, never an open route while powered
xr0   fan  in0 ser0 serb0 vw   vss dfo_core_tg
xpk0  in0  iso0 thr0 vss sg13_hv_nmos w=2u l=0.45u ng=1 as=0.68p ad=0.68p ps=4.7u pd=4.7u  $ park

* routes 1-4: gate, shunt, gate
xr1a  fan  m1  ser1 serb1 vw   vss dfo_core_tg
xsh1  m1   iso1 vss vss sg13_hv_nmos w=2u l=0.45u ng=1 as=0.68p ad=0.68p ps=4.7u pd=4.7u   $ shunt
xr1b  m1   in1 ser1 serb1 vw   vss dfo_core_tg
xpk1  in1  iso1 thr1 vss sg13_hv_nmos w=2u l=0.45u ng=1 as=0.68p ad=0.68p ps=4.7u pd=4.7u
xr2a  fan  m2  ser2 serb2 vw   vss dfo_core_tg
xsh2  m2   iso2 vss vss sg13_hv_nmos w=2u l=0.45u ng=1 as=0.68p ad=0.68p ps=4.7u pd=4.7u
xr2b  m2   in2 ser2 serb2 vw   vss dfo_core_tg
xpk2  in2  iso2 thr2 vss sg13_hv_nmos w=2u l=0.45u ng=1 as=0.68p ad=0.68p ps=4.7u pd=4.7u
xr3a  fan  m3  ser3 serb3 vw   vss dfo_core_tg
xsh3  m3   iso3 vss vss sg13_hv_nmos w=2u l=0.45u ng=1 as=0.68p ad=0.68p ps=4.7u pd=4.7u
xr3b  m3   in3 ser3 serb3 vw   vss dfo_core_tg
xpk3  in3  iso3 thr3 vss sg13_hv_nmos w=2u l=0.45u ng=1 as=0.68p ad=0.68p ps=4.7u pd=4.7u
xr4a  fan  m4  ser4 serb4 vw   vss dfo_core_tg
xsh4  m4   iso4 vss vss sg13_hv_nmos w=2u l=0.45u ng=1 as=0.68p ad=0.68p ps=4.7u pd=4.7u
xr4b  m4   in4 ser4 serb4 vw   vss dfo_core_tg
xpk4  in4  iso4 thr4 vss sg13_hv_nmos w=2u l=0.45u ng=1 as=0.68p ad=0.68p ps=4.7u pd=4.7u

* gate wells, 0.7 vdda
* The capacitor holds vw against the signal that the wells' junctions couple in.
xrw1  vdda vw   vss rhigh w=0.5u l=33u                                                     $ 90 k
xrw2  vw   vss  vss rhigh w=0.5u l=77u                                                     $ 210 k, 10 uA at 3.0 V
xcw   vw   vss  cap_cmim w=30u l=30u                                                       $ 1.35 pF

* threshold filters
xct0  thr0 vss cap_cmim w=20u l=20u                                                        $ 0.6 pF: 1 kohm noise above 270 MHz
xct1  thr1 vss cap_cmim w=20u l=20u
xct2  thr2 vss cap_cmim w=20u l=20u
xct3  thr3 vss cap_cmim w=20u l=20u
xct4  thr4 vss cap_cmim w=20u l=20u

* channels
xp0   in0 thr0 a1p0 a1n0 nb0 pb vdda vss dfo_core_pair
xp1   in1 thr1 a1p1 a1n1 nb1 pb vdda vss dfo_core_pair
xp2   in2 thr2 a1p2 a1n2 nb2 pb vdda vss dfo_core_pair
xp3   in3 thr3 a1p3 a1n3 nb3 pb vdda vss dfo_core_pair
xp4   in4 thr4 a1p4 a1n4 nb4 pb vdda vss dfo_core_pair

.ends dfo_core
