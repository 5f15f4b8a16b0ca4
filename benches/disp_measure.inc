* ============================================================================
* disp_measure.inc       Delay dispersion from the source EMF
* ============================================================================
let half     = v(vddl)[0]/2

* windows: 100 mV fall of the EMF, 100 mV rise, 5 mV fall, 5 mV rise
compose dm_from values 20n  40n  60n  100n
compose dm_to   values 40n  60n  100n 125n
compose dm_down values 1    0    1    0
let dm_delay = vector(20)*0
let dm_chain = vector(20)*0
let dm_bad   = 0
let dm_lost  = 0

foreach w 0 1 2 3
  let cr_from  = dm_from[$w]
  let cr_to    = dm_to[$w]
  let down     = dm_down[$w]

  * source EMF through the threshold's EMF, so the route's settling counts
  let cr_sig   = v(emf) - v(thr)
  let cr_level = 0
  .include crossing.inc
  let t_source = down*cr_fall_at + (1 - down)*cr_rise_at
  if (cr_falls ne down) or (cr_rises ne 1 - down)
    echo "disp: the source EMF crosses $&cr_rises up and $&cr_falls down in window $w"
    let dm_bad = dm_bad + 1
  end

  foreach k 0 1 2 3 4
    let slot = 4*$k + $w

    * out_k rises as the input falls below thr_k
    let cr_sig   = v(o$k)
    let cr_level = half
    .include crossing.inc
    let t_out    = down*cr_rise_at + (1 - down)*cr_fall_at
    if (cr_rises ne down) or (cr_falls ne 1 - down)
      echo "disp: out$k crosses $&cr_rises up and $&cr_falls down in window $w"
      let dm_bad = dm_bad + 1
    end
    let dm_delay[slot] = t_out - t_source

    * breakdown: from in_k crossing thr_k
    let cr_sig   = v($inner$k) - v(t$k)
    let cr_level = 0
    .include crossing.inc
    if (cr_falls ne down) or (cr_rises ne 1 - down)
      let dm_lost = dm_lost + 1
    end
    let dm_chain[slot] = t_out - down*cr_fall_at - (1 - down)*cr_rise_at
  end
end

* largest 5 mV less 100 mV delay, seeded from channel 0's rising edge
let worst       = dm_delay[2] - dm_delay[0]
let chain_worst = dm_chain[2] - dm_chain[0]
foreach k 0 1 2 3 4
  let slot  = 4*$k
  let rise  = dm_delay[slot+2] - dm_delay[slot]
  let fall  = dm_delay[slot+3] - dm_delay[slot+1]
  let crise = dm_chain[slot+2] - dm_chain[slot]
  let cfall = dm_chain[slot+3] - dm_chain[slot+1]
  if rise gt worst
    let worst = rise
  end
  if fall gt worst
    let worst = fall
  end
  if crise gt chain_worst
    let chain_worst = crise
  end
  if cfall gt chain_worst
    let chain_worst = cfall
  end
  if dm_bad = 0
    let spread_rise = rise*1e12
    let spread_fall = fall*1e12
    echo "spread_rise_ch$k = $&spread_rise"
    echo "spread_fall_ch$k = $&spread_fall"
  end
end

if dm_bad = 0
  let dispersion  = worst*1e12
  let delay_100   = dm_delay[0]*1e12
  echo "delay_100mv_ps = $&delay_100"
  echo "dispersion_ps = $&dispersion"
  if dm_lost = 0
    let chain_disp = chain_worst*1e12
    echo "chain_dispersion_ps = $&chain_disp"
  end
else
  echo "disp: $&dm_bad windows without their one edge, so no dispersion"
end
