* ============================================================================
* iin_run.inc            Input current change between output states, one run
* ============================================================================
let half   = v(vddl)[0]/2
let im_end = time[length(time)-1]
let im_bad = 0
let dmax   = 0
let drift  = 0

* states: window end, distance of the threshold from the input (V), side
compose im_to   values 80n  280n 360n 440n 520n 600n
compose im_mag  values 0.2  0.2  0.05 0.05 0.01 0.01
compose im_side values 1    0    1    0    1    0
let im_state = vector(6)*0

if im_end lt 599n
  echo "iin: route $route: the run ends at $&im_end s, before its last state"
  let im_bad = 1
else
  let sep = v(tm) - v(emf)
  let out = v(o$route)
  foreach s 0 1 2 3 4 5
    let to   = im_to[$s]
    let from = to - 20n
    let want = im_mag[$s]*(2*im_side[$s] - 1)
    let early = from - 20n
    meas tran im_i$s avg i(vemf) from=$&from to=$&to
    meas tran im_e$s avg i(vemf) from=$&early to=$&from
    meas tran im_v$s avg sep from=$&from to=$&to
    meas tran im_o$s avg out from=$&from to=$&to
    let got  = im_v$s
    let high = im_o$s gt half
    if (abs(got - want) gt 0.1*abs(want)) or (high ne im_side[$s])
      echo "iin: route $route, state $s: threshold $&got V from the input, output high $&high"
      let im_bad = im_bad + 1
    end
    let im_state[$s] = im_i$s
    if abs(im_i$s - im_e$s) gt drift
      let drift = abs(im_i$s - im_e$s)
    end
  end

  * every pair on opposite sides, the only changes of state
  foreach a 0 2 4
    foreach b 1 3 5
      let change = abs(im_state[$a] - im_state[$b])
      if change gt dmax
        let dmax = change
      end
    end
  end
  let d10  = 1e9*abs(im_state[4] - im_state[5])
  let d50  = 1e9*abs(im_state[2] - im_state[3])
  let d200 = 1e9*abs(im_state[0] - im_state[1])
  echo "delta_10mv_route$route = $&d10"
  echo "delta_50mv_route$route = $&d50"
  echo "delta_200mv_route$route = $&d200"
end

* quiescent, route 0 only: 1/3 pe threshold, input at the baseline and
* at the peak of an 11 pe pulse
if ($route = 0) and (im_bad = 0)
  if im_end lt 799n
    let im_bad = 1
  else
    meas tran im_qa  avg i(vemf) from=680n to=700n
    meas tran im_qb  avg i(vemf) from=780n to=800n
    meas tran im_qoa avg v(o0)   from=680n to=700n
    meas tran im_qob avg v(o0)   from=780n to=800n
    if (im_qoa gt half) or (im_qob lt half)
      echo "iin: the quiescent states do not reach their output levels"
      let im_bad = 1
    end
    let delta_q = 1e9*abs(im_qa - im_qb)
    let iin     = -1e9*im_i0
    set iin_quiescent = "$&delta_q"
    set iin_static = "$&iin"
  end
end
let dmax  = 1e9*dmax
let drift = 1e9*drift
set iin_delta$route = "$&dmax"
set iin_settle$route = "$&drift"
set iin_bad$route = "$&im_bad"
