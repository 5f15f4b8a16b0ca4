* ============================================================================
* trip_measure.inc       Trip levels, offset and hysteresis
* ============================================================================
let half     = v(vddl)[0]/2
let centre   = v(thr)[0]
let tm_emf   = v(emf)
let tm_n     = length(tm_emf)
let tm_e0    = tm_emf[0,tm_n-2]
let tm_e1    = tm_emf[1,tm_n-1]

* windows: the EMF falls through the threshold, then rises back; the first
* opens at 15 ns, after the start's own settling
compose tm_from values 15n  150n
compose tm_to   values 150n 280n
let tm_trip  = vector(10)*0
let tm_good  = vector(5)*0

foreach k 0 1 2 3 4
  let tm_good[$k] = 1
  foreach w 0 1
    let cr_sig   = v(o$k)
    let cr_level = half
    let cr_from  = tm_from[$w]
    let cr_to    = tm_to[$w]
    .include crossing.inc
    if (cr_rises ne 1 - $w) or (cr_falls ne $w)
      echo "trip: out$k crosses $&cr_rises up and $&cr_falls down in window $w"
      let tm_good[$k] = 0
    end

    * the EMF at that crossing: out_k rises in window 0, falls in 1
    let mask  = (1 - $w)*cr_up + $w*cr_down
    let at    = (1 - $w)*cr_rise_at + $w*cr_fall_at
    let t0    = mean(mask*cr_tb)*(tm_n-1)
    let t1    = mean(mask*cr_ta)*(tm_n-1)
    let part  = (at - t0)/(t1 - t0 + 1e-30)
    let e0    = mean(mask*tm_e0)*(tm_n-1)
    let e1    = mean(mask*tm_e1)*(tm_n-1)
    let tm_trip[2*$k + $w] = e0 + part*(e1 - e0)
  end
  if tm_good[$k] = 1
    let h = (tm_trip[2*$k+1] - tm_trip[2*$k])*1e3
    let o = ((tm_trip[2*$k+1] + tm_trip[2*$k])/2 - centre)*1e3
    echo "hyst_ch$k = $&h"
    echo "offset_ch$k = $&o"
  end
end

* hysteresis: the largest, seeded from channel 0
let worst = tm_trip[1] - tm_trip[0]
foreach k 1 2 3 4
  let h = tm_trip[2*$k+1] - tm_trip[2*$k]
  if h gt worst
    let worst = h
  end
end

* offset from route 0, whose DC source resistance is the same in both ranges
if tm_good[0] = 1
  let offset = ((tm_trip[1] + tm_trip[0])/2 - centre)*1e3
  echo "offset_mv = $&offset"
end
if mean(tm_good) = 1
  let hyst = worst*1e3
  echo "hyst_mv = $&hyst"
else
  echo "trip: a channel without its two edges, so no hysteresis"
end
