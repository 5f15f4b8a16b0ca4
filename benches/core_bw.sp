core_bw: bandwidth of the fan-out core alone, from the source EMF to each input, five-way
* ============================================================================
* core_bw.sp             Fan-out core alone: worst five-way route
* ============================================================================
.include ../ip/dfo_gain.sp

vdda   vdda  0     {vdd}

* source and the pad's series resistor
vs     emf   0     dc 1.8 ac 1
rs     emf   pad   50
xrs    pad   fan   0     rppd  w=20u l=3u

* thresholds through 1 kohm
vthr   thr   0     1.6
rt0    thr   t0    1k
rt1    thr   t1    1k
rt2    thr   t2    1k
rt3    thr   t3    1k
rt4    thr   t4    1k

* mirror references, 10 uA each
inb    vdda  nb    10u
xdn    nb    nb    0     0     sg13_hv_nmos w=2u l=1u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
ipb    pb    0     10u
xdp    pb    pb    vdda  vdda  sg13_hv_pmos w=4u l=1u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u

* five-way: every route closed, no shunt, no park
xcore  fan t0 t1 t2 t3 t4
+      vdda vdda vdda vdda vdda 0 0 0 0 0
+      0 0 0 0 0
+      nb nb nb nb nb pb
+      a1p0 a1p1 a1p2 a1p3 a1p4 a1n0 a1n1 a1n2 a1n3 a1n4
+      vdda 0 dfo_core

* first gain stage of each channel as the load
xg0    a1p0  a1n0  g0p   g0n   nb    vdda  0     dfo_gain
xg1    a1p1  a1n1  g1p   g1n   nb    vdda  0     dfo_gain
xg2    a1p2  a1n2  g2p   g2n   nb    vdda  0     dfo_gain
xg3    a1p3  a1n3  g3p   g3n   nb    vdda  0     dfo_gain
xg4    a1p4  a1n4  g4p   g4n   nb    vdda  0     dfo_gain

* The extracted rppd bodies are nodes with only capacitance on them, so the
* operating point needs rshunt: 1 Tohm to ground loads nothing.
.options method=gear reltol=1e-4 gmin=1e-10 rshunt=1e12
.ac dec 40 1meg 100g

* A failed meas keeps its old value, so each starts at -1 and any -1 left,
* or a route whose gain at 1 MHz is under -1 dB, prints no figure.
.control
run
let bad = 0
foreach k 0 1 2 3 4
  let flat = vdb(xcore.in$k)[0]
  if flat < -1
    let bad = 1
  end
  let level = flat - 3
  let f3db$k = -1
  meas ac f3db$k when vdb(xcore.in$k)=$&level fall=1
  if f3db$k < 0
    let bad = 1
  end
  if $k = 0
    let worst = f3db$k
  end
  if f3db$k < worst
    let worst = f3db$k
  end
end
if bad = 0
  let bw_core = worst/1e6
  echo "bw_core_mhz = $&bw_core"
else
  echo "core_bw: a route has no -3 dB point or no pass-band"
end
.endc
.end
