* ============================================================================
* recovery_measure.inc   Return of each discriminator after an overdrive
* ============================================================================
let half    = v(vddl)[0]/2

* windows: the 1.5 pe pulse (channel 0 only), the 10 pe pulse
compose rm_from values 5n  55n
compose rm_to   values 55n 120n
let rm_back = vector(10)*0
let rm_good = vector(10)*0

* from in_k back over thr_k to out_k at vddl/2
foreach w 0 1
  foreach k 0 1 2 3 4
    let slot     = 5*$w + $k
    let cr_from  = rm_from[$w]
    let cr_to    = rm_to[$w]
    let cr_sig   = v($inner$k) - v(thr$k)
    let cr_level = 0
    .include crossing.inc
    let sep_ok   = (cr_falls eq 1)*(cr_rises eq 1)*(cr_fall_at lt cr_rise_at)
    let t_back   = cr_rise_at
    let cr_sig   = v(o$k)
    let cr_level = half
    .include crossing.inc
    let out_ok   = (cr_rises eq 1)*(cr_falls eq 1)*(cr_rise_at lt cr_fall_at)
    let rm_good[slot] = sep_ok*out_ok
    let rm_back[slot] = cr_fall_at - t_back
    if (out_ok eq 0) and (($w eq 1) or ($k eq 0))
      echo "recovery: out$k crosses $&cr_rises up and $&cr_falls down in window $w"
    end
  end
end

* the worst channel on the 10 pe pulse, seeded from channel 0
let worst = rm_back[5]
foreach k 1 2 3 4
  if rm_back[5+$k] gt worst
    let worst = rm_back[5+$k]
  end
end
if rm_good[0] = 1
  let normal = rm_back[0]*1e9
  echo "normal_ns = $&normal"
end
if mean(rm_good[5,9]) = 1
  let recovery = worst*1e9
  echo "recovery_ns = $&recovery"
else
  echo "recovery: a channel without its edges on the 10 pe pulse, so no figure"
end
