core_bw_check: RC routes of known bandwidth through the measure lines of core_bw
* ============================================================================
* core_bw_check.sp       core_bw measure lines on RC routes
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
.include ../../benches/core_bw_measure.inc
.endc
.end
