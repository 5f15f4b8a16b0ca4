* ============================================================================
* iin_measure.inc        Both iin sweeps and the figure
* ============================================================================
* one-to-one, thr0 swept
set iin_from = $curplot
run
set route = 0
set swept = t0
.include iin_run.inc

* five-way, thr1 swept
set iin_from = $curplot
alterparam five=1
reset
run
set route = 1
set swept = tm
.include iin_run.inc

* the larger of the two routes, then of it and the quiescent pair, whose
* baseline and pulse peak are output states on either side of thr0 too
if ($iin_bad0 = 0) and ($iin_bad1 = 0)
  echo "delta_1to1_na = $iin_delta0"
  echo "delta_5way_na = $iin_delta1"
  set iin_swept = "$iin_delta0"
  if $iin_delta1 gt $iin_delta0
    set iin_swept = "$iin_delta1"
  end
  set iin_worst = "$iin_swept"
  if $iin_quiescent gt $iin_swept
    set iin_worst = "$iin_quiescent"
  end
  echo "delta_swept_na = $iin_swept"
  echo "delta_na = $iin_worst"
  echo "delta_quiescent_na = $iin_quiescent"
  echo "iin_na = $iin_static"
else
  echo "iin: a sweep that can't be judged, so no figure"
end
