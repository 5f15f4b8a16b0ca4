bw_second_fails: the one-to-one run finds no operating point
* ============================================================================
* bw_second_fails.sp     bw's two-run control lines on the stand-in
* ============================================================================
.param range=1
* route k: one pole at 1/(2 pi r_k 1 pF), 3 dB down at that times
* sqrt(10^0.3 - 1), gain g_k (0 for an open route)
.param r0=200 r1=300 r2=250 r3=350 r4=280 r9=80
.param g0=1 g1=1 g2=1 g3=1 g4=1 g9=1

vs     e     0   dc 1.8 ac 1

.subckt stand_route e a r=100 g=1
ebuf   b  0  e  0  {g}
rpole  b  a  {r}
cpole  a  0  1p
.ends stand_route

x0     e  a0  stand_route r={r0} g={g0}
x1     e  a1  stand_route r={r1} g={g1}
x2     e  a2  stand_route r={r2} g={g2}
x3     e  a3  stand_route r={r3} g={g3}
x4     e  a4  stand_route r={r4} g={g4}
x9     e  b0  stand_route r={r9} g={g9}

.ac dec 40 1meg 20g

* no solution for range=0 in the failing case
bfail  nfail 0 v = {range}*0.5 + (1-{range})*(v(nfail)+1)
rfail  nfail 0 1k

.control
optran 1 1 1 1n 200n 50n
run
foreach k 0 1 2 3 4
  let route$k = v(a$k)
end
set bw_first = $curplot
alterparam range=0
reset
optran 1 1 1 1n 200n 50n
run
strcmp bw_same $curplot $bw_first
if $bw_same = 0
  echo "bw: the one-to-one run made no analysis, so no figure"
else
  foreach k 0 1 2 3 4
    let route$k = ac1.route$k
  end
  set five = route
  set one = b0
  .include ../../benches/bw_measure.inc
end
.endc
.end
