bw: bandwidth from the source EMF to each discriminator input, both ranges
.include analog_fixture.inc

vdda   vdda  0 {vdd}
vddl   vddl  0 {vddl}
vthr   thr   0 1.6

* five-way
vs5    e5    0 dc 1.8 ac 1
rs5    e5    pad5 50
rt50   thr   t50  1k
rt51   thr   t51  1k
rt52   thr   t52  1k
rt53   thr   t53  1k
rt54   thr   t54  1k
x5     pad5 t50 t51 t52 t53 t54 o50 o51 o52 o53 o54 vdda vddl 0 dfo_bench_analog five=1

* one-to-one
vs1    e1    0 dc 1.8 ac 1
rs1    e1    pad1 50
rt10   thr   t10  1k
rt11   thr   t11  1k
rt12   thr   t12  1k
rt13   thr   t13  1k
rt14   thr   t14  1k
x1     pad1 t10 t11 t12 t13 t14 o10 o11 o12 o13 o14 vdda vddl 0 dfo_bench_analog five=0

.options method=gear reltol=1e-4 rshunt=1e9 gmin=1e-10
.ac dec 40 1meg 20g

.control
run
set five = x5.xana.xcore.in
set one = x1.xana.xcore.in0
.include bw_measure.inc
.endc
.end
