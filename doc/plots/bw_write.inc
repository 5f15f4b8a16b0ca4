* ============================================================================
* bw_write.inc           Responses of the bw bench for plot_bw.py
* ============================================================================
* appended to a copy of benches/bw.sp; route0..4 hold the five-way run
foreach k 0 1 2 3 4
  let five$k = db(route$k)
end
let one0 = db(v(xa.xana.xcore.in0))
set wr_singlescale
set wr_vecnames
wrdata bw_curves.txt five0 five1 five2 five3 five4 one0
