bw: bandwidth from the source EMF to each discriminator input, both ranges
* ============================================================================
* bw.sp                  Bandwidth from the source to each discriminator input
* ============================================================================

.include analog_fixture.inc
.param range=1

vdda   vdda  0 {vdd}
vddl   vddl  0 {vddl}
vthr   thr   0 1.6

vs     emf   0 dc 1.8 ac 1
rs     emf   pad 50
rt0    thr   t0  1k
rt1    thr   t1  1k
rt2    thr   t2  1k
rt3    thr   t3  1k
rt4    thr   t4  1k
xa     pad t0 t1 t2 t3 t4 o0 o1 o2 o3 o4 vdda vddl 0 dfo_bench_analog five={range}

* rshunt: 10 Mohm from every node to ground (0.36 uA at most); with 1 Gohm the
* one-to-one operating point, whose powered-down channels float, failed at
* ss_hot
.options method=gear reltol=1e-4 rshunt=1e7 gmin=1e-10
.ac dec 40 1meg 20g

.control
* transient operating point where gmin and source stepping fail: sources
* ramped over 500 ns, 500 ns more to settle (the default optran ran past 30
* minutes; 200 ns left the gate wells unsettled, bw_1to1 at tt 2112 MHz
* against 2480 in the clean-clone CI run of a4eaeb0)
optran 1 1 1 1n 1u 500n
* five-way
run
foreach k 0 1 2 3 4
  let route$k = v(xa.xana.xcore.in$k)
end
* one-to-one, same circuit
* Two circuits in one netlist found no operating point at ss_hot.
set bw_first = $curplot
alterparam range=0
reset
optran 1 1 1 1n 1u 500n
run

* a one-to-one run that found no operating point leaves the five-way plot
* current, whose route 0 would pass for the one-to-one response
strcmp bw_same $curplot $bw_first
if $bw_same = 0
  echo "bw: the one-to-one run made no analysis, so no figure"
else
  foreach k 0 1 2 3 4
    let route$k = ac1.route$k
  end
  set five = route
  set one = xa.xana.xcore.in0
  .include bw_measure.inc
end
.endc
.end
