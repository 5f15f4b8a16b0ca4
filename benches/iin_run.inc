* ============================================================================
* iin_run.inc            Input current change over one run's two passes
* ============================================================================
* route $route, its threshold's source node $swept; iin_from holds the plot
* that was current before the run
set iin_delta$route = 0
set iin_bad$route = 1

set im_states = 0
strcmp im_new $curplot $iin_from
if $im_new = 0
  echo "iin: route $route: the run made no plot"
else
  let im_n = length(time)
  set im_states = "$&im_n"
  unlet im_n
end

if $im_states lt 3
  echo "iin: route $route: the run made fewer than three states"
  let im_bad = 1
  let dmax = 0
else
  linearize
  let im_bad = 1
  let dmax = 0

  * what a run must show to be judged
  let im_far  = 0.1999                $ both ends at least this far, V
  let im_near = 0.0799                $ judged states no further apart within 80 mV, V
  let im_step = 0.0020001             $ by this, V
  let im_jump = 5e-9                  $ neighbours on one side, A, plus
  let im_rate = 1e-6                  $ A per V of threshold between them
  let im_curl = 0.5e-9                $ a state off the line through its neighbours, A
  let im_lag  = 1e-9                  $ the two passes at one judged threshold, A

  let n = length(v(role))
  let role = v(role)
  let last = role[n - 1]
  if (n lt 3) or (abs(last - 5) gt 0.5)
    echo "iin: route $route: the run stopped at point $&n, before its end"
  else
    let im_bad = 0
    let half = v(vddl)[0]/2
    let out = v(o$route)
    let seen = role gt 0.5
    let level = (out lt 0.2*half) or (out gt 1.8*half)
    let odd = mean(seen*(1 - level))*n
    if odd gt 0
      echo "iin: route $route: $&odd judged states with out$route off a logic level"
      let im_bad = im_bad + 1
    end

    * the span from the first state of the down pass to the last of the up pass
    let index = vector(n)
    let down = abs(role - 1) lt 0.5
    let up   = abs(role - 2) lt 0.5
    let j0 = vecmin(index + n*(1 - down))
    let j1 = vecmax(index - n*(1 - up))
    if (j0 ge n) or (j1 lt 0) or (j1 le j0)
      echo "iin: route $route: no down pass before an up pass"
      let im_bad = im_bad + 1
    end
  end
end

if im_bad = 0
  let sep  = v($swept)[$&j0,$&j1] - v(emf)[$&j0,$&j1]
  let cur  = -i(vemf)[$&j0,$&j1]
  let high = v(o$route)[$&j0,$&j1] gt half
  let kind = role[$&j0,$&j1]
  let m = length(sep)
  let mm = m - 1

  * each state of the down pass beside the up pass's at the same threshold
  let seprev  = sep[$&mm,0]
  let currev  = cur[$&mm,0]
  let highrev = high[$&mm,0]
  let kindrev = kind[$&mm,0]
  let pair  = (abs(kind - 1) lt 0.5)*(abs(kindrev - 2) lt 0.5)
  let skew  = vecmax(pair*abs(sep - seprev))
  let split = mean(pair*(high ne highrev))*m
  if (mean(pair)*m lt 3) or (skew gt 1e-5) or (split gt 0)
    echo "iin: route $route: the up pass does not mirror the down pass"
    let im_bad = im_bad + 1
  end
end

if im_bad = 0
  * A state off the line through its neighbours on its own pass was still
  * settling; a threshold is judged from the passes that were settled there,
  * and where both were, they must agree.  The first and last states of the
  * span have one neighbour and are left out.
  let m2  = m - 2
  let mm2 = m2 - 1
  let sep     = sep[1,$&m2]
  let high    = high[1,$&m2]
  let pair    = pair[1,$&m2]
  let here    = cur[1,$&m2]
  let curl    = abs(here - (cur[0,$&mm2] + cur[2,$&mm])/2)
  let there   = currev[1,$&m2]
  let calm    = curl le im_curl
  let calmrev = calm[$&mm2,0]
  let both    = calm*calmrev
  let lag     = both*abs(here - there)
  let judged  = pair*((calm + calmrev) gt 0)*(lag le im_lag)
  let each    = (here*calm + there*calmrev)/(calm + calmrev + ((calm + calmrev) eq 0))
  let m = m2
  let unsettled = mean(pair*(1 - judged))*m
  let lag_na = 1e9*vecmax(judged*lag)
  echo "lag_na_route$route = $&lag_na"
  echo "unsettled_route$route = $&unsettled"

  * walk the judged levels from +200 to -200 mV: spacing, jumps, turns
  let far_hi = 0
  let far_lo = 0
  let wide   = 0
  let jumps  = 0
  let turns  = 0
  let prev   = -1
  let k = 0
  while k lt m
    if judged[$&k] gt 0.5
      if sep[$&k] gt far_hi
        let far_hi = sep[$&k]
      end
      if sep[$&k] lt far_lo
        let far_lo = sep[$&k]
      end
      if prev ge 0
        let a = sep[$&prev]
        let b = sep[$&k]
        let gap = abs(a - b)
        if (gap gt im_step) and (b lt im_near) and (a gt -im_near)
          let wide = wide + 1
        end
        if high[$&k] ne high[$&prev]
          let turns = turns + 1
        else
          if abs(each[$&k] - each[$&prev]) gt (im_jump + im_rate*gap)
            let jumps = jumps + 1
          end
        end
      else
        let first_high = high[$&k]
      end
      let prev = k
    end
    let k = k + 1
  end
  if (far_hi lt im_far) or (far_lo gt -im_far) or (wide gt 0)
    echo "iin: route $route: the judged thresholds do not cover +-200 mV in fine steps"
    let im_bad = im_bad + 1
  end
  if (turns ne 1) or (first_high ne 1) or (high[$&prev] ne 0)
    echo "iin: route $route: out$route does not change once, high above the input"
    let im_bad = im_bad + 1
  end
  if jumps gt 0
    echo "iin: route $route: $&jumps steps jump on one side of the threshold"
    let im_bad = im_bad + 1
  end
end

if im_bad = 0
  * largest change between a high and a low state
  let hi = judged*high
  let lo = judged*(1 - high)
  let hmax = vecmax(each*hi - (1 - hi))
  let hmin = vecmin(each*hi + (1 - hi))
  let lmax = vecmax(each*lo - (1 - lo))
  let lmin = vecmin(each*lo + (1 - lo))
  let index = vector(m) + 1
  if (lmax - hmin) gt (hmax - lmin)
    let dmax = lmax - hmin
    let at_h = vecmax(index*hi*(each eq hmin)) - 1
    let at_l = vecmax(index*lo*(each eq lmax)) - 1
  else
    let dmax = hmax - lmin
    let at_h = vecmax(index*hi*(each eq hmax)) - 1
    let at_l = vecmax(index*lo*(each eq lmin)) - 1
  end
  let dmax = 1e9*dmax
  let mv_h = 1e3*sep[$&at_h]
  let mv_l = 1e3*sep[$&at_l]
  echo "worst_high_mv_route$route = $&mv_h"
  echo "worst_low_mv_route$route = $&mv_l"

  * the former breakdown: the states at +-10, +-50 and +-200 mV
  foreach mv 10 50 200
    let above = judged*(abs(sep - $mv/1000) lt 1e-4)
    let below = judged*(abs(sep + $mv/1000) lt 1e-4)
    let na = mean(above)*m
    let nb = mean(below)*m
    if (na gt 0.5) and (nb gt 0.5)
      let d = 1e9*abs(mean(each*above)*m/na - mean(each*below)*m/nb)
      echo "delta_{$mv}mv_route$route = $&d"
    end
  end

  * one-to-one: static current at +200 mV, and the quiescent change at a
  * 1/3 pe threshold, the baseline against the peak of an 11 pe pulse
  if $route = 0
    let top  = judged*(sep gt im_far)
    let peak = abs(role - 3) lt 0.5
    let base = abs(role - 4) lt 0.5
    let np = mean(peak)*n
    let nb = mean(base)*n
    let i_all = -i(vemf)
    if (np lt 0.5) or (nb lt 0.5) or (mean(peak*(out lt half))*n gt 0) or (mean(base*(out gt half))*n gt 0)
      echo "iin: the quiescent states are missing or off their output levels"
      let im_bad = im_bad + 1
    else
      let delta_q = 1e9*abs(mean(i_all*peak)*n/np - mean(i_all*base)*n/nb)
      let iin = 1e9*mean(each*top)/mean(top)
      set iin_quiescent = "$&delta_q"
      set iin_static = "$&iin"
    end
  end
end

set iin_delta$route = "$&dmax"
set iin_bad$route = "$&im_bad"
