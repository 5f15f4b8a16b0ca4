* ============================================================================
* core_bw_measure.inc : -3 dB bandwidth of each route of the core alone
* ============================================================================
* Control lines after the core_bw run, on the nodes xcore.in0 .. in4.
* A failed meas keeps its old value, so each starts at -1 and any -1 left,
* or a route whose gain at 1 MHz is under -1 dB, prints no figure.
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
