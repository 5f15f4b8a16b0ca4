core_bw_check: RC routes of known bandwidth through the measure lines of core_bw
* ============================================================================
* core_bw_check.sp       Known-answer deck for core_bw's measure lines
* ============================================================================
.param c0=1p c1=1p c2=1p c3=1p c4=1p leak0=1e12 leak1=1e12 leak2=1e12 leak3=1e12 leak4=1e12

vs     emf   0     dc 0 ac 1
xcore  emf   routes

* each route 100 ohm into its capacitance: 1.5915 GHz at 1 pF
.subckt routes fan
r0     fan   in0   100
r1     fan   in1   100
r2     fan   in2   100
r3     fan   in3   100
r4     fan   in4   100
c0     in0   0     {c0}
c1     in1   0     {c1}
c2     in2   0     {c2}
c3     in3   0     {c3}
c4     in4   0     {c4}
rl0    in0   0     {leak0}
rl1    in1   0     {leak1}
rl2    in2   0     {leak2}
rl3    in3   0     {leak3}
rl4    in4   0     {leak4}
.ends routes

.ac dec 40 1meg 100g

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
