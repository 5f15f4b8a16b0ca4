* ============================================================================
* bw_measure.inc         -3 dB bandwidth to each discriminator input
* ============================================================================
let bm_lf   = log10(real(frequency))
let bm_n    = length(bm_lf)
let bm_f3   = vector(6)*0
let bm_good = vector(6)*0

* each response starts within 1 dB and crosses 3 dB below once, in log frequency
foreach slot 0 1 2 3 4 5
  if $slot = 5
    let bm_mag = mag(v($one))
  else
    let bm_mag = mag(v($five$slot))
  end
  * floored, because vdb stops the deck on an open route
  let bm_db    = 20*log10(bm_mag + 1e-20)
  let bm_level = bm_db[0] - 3
  let bm_b     = bm_db[0,bm_n-2]
  let bm_a     = bm_db[1,bm_n-1]
  let bm_down  = (bm_b ge bm_level)*(bm_a lt bm_level)
  let bm_count = floor(mean(bm_down)*(bm_n-1) + 0.5)
  let bm_f0    = mean(bm_down*bm_lf[0,bm_n-2])*(bm_n-1)
  let bm_f1    = mean(bm_down*bm_lf[1,bm_n-1])*(bm_n-1)
  let bm_v0    = mean(bm_down*bm_b)*(bm_n-1)
  let bm_v1    = mean(bm_down*bm_a)*(bm_n-1)
  let bm_f3[$slot] = 10^(bm_f0 + (bm_f1 - bm_f0)*(bm_level - bm_v0)/(bm_v1 - bm_v0 - 1e-30))
  let bm_good[$slot] = (bm_count eq 1)*(abs(bm_db[0]) lt 1)
  if bm_good[$slot] = 0
    let start = bm_db[0]
    echo "bw: response $slot starts at $&start dB and falls through 3 dB below it $&bm_count times"
  end
end

* five-way: the slowest route, seeded from route 0
let worst = bm_f3[0]
foreach k 1 2 3 4
  if bm_f3[$k] lt worst
    let worst = bm_f3[$k]
  end
end
foreach k 0 1 2 3 4
  let f = bm_f3[$k]/1e6
  echo "bw_route$k = $&f"
end
if mean(bm_good[0,4]) = 1
  let bw_5way = worst/1e6
  echo "bw_5way_mhz = $&bw_5way"
end
if bm_good[5] = 1
  let bw_1to1 = bm_f3[5]/1e6
  echo "bw_1to1_mhz = $&bw_1to1"
end
