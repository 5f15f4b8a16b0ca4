* ============================================================================
* core_bw_measure.inc    -3 dB bandwidth of each core route alone
* ============================================================================
let bad = 0
foreach k 0 1 2 3 4
  let flat = vdb(xcore.in$k)[0]
  if flat < -1
    let bad = 1
  end
  let level = flat - 3
  * a failed meas keeps its old value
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
