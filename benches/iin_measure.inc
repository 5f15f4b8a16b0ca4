* ============================================================================
* iin_measure.inc        Both iin runs and the figure
* ============================================================================
* one-to-one, thr0 moves
run
set route = 0
.include iin_run.inc

* five-way, thr1 moves
alterparam five=1
reset
tran 50p 600n 0 1n
set route = 1
.include iin_run.inc

* the larger of the two routes
if ($iin_bad0 = 0) and ($iin_bad1 = 0)
  echo "delta_1to1_na = $iin_delta0"
  echo "delta_5way_na = $iin_delta1"
  if $iin_delta1 gt $iin_delta0
    echo "delta_na = $iin_delta1"
  else
    echo "delta_na = $iin_delta0"
  end
  echo "delta_quiescent_na = $iin_quiescent"
  echo "iin_na = $iin_static"
  if $iin_settle1 gt $iin_settle0
    echo "settle_na = $iin_settle1"
  else
    echo "settle_na = $iin_settle0"
  end
else
  echo "iin: a state off its level, so no figure"
end
