* ============================================================================
* bias_tian.sp           Double-injection loop gain and phase margin
* ============================================================================

* The including deck places vprobe from drive to load and iprobe into load.
.control
set num_threads=1
ac dec 40 100 10g
let va1 = v(drive)
let vb1 = v(load)
alter @vprobe[acmag] = 0
alter @iprobe[acmag] = 1
ac dec 40 100 10g
let ia2 = i(vprobe)
* Tv from voltage, Ti from current injection
let tv = -ac1.va1/ac1.vb1
let ti = -ia2/(ia2 + 1)
* T is positive at low frequency for negative feedback
let tloop = (tv*ti - 1)/(tv + ti + 2)
let tmag = mag(tloop)
let tdb = db(tloop)
let tph = cph(tloop)*180/pi
meas ac t_low_db find tdb at=1k
meas ac t_low_deg find tph at=1k
* a measure that fails keeps the value set here
let ugf_hz = -1
meas ac ugf_hz when tmag=1 fall=1
echo "loop_gain_db = $&t_low_db"
if ugf_hz le 0
  echo "error: |T| never falls through 1"
else
  meas ac ph_ugf find tph at=ugf_hz
  let pm = 180 + ph_ugf
  let ugf_mhz = ugf_hz/1e6
  echo "ugf_mhz = $&ugf_mhz"
  if abs(t_low_deg) lt 45
    echo "pm_deg = $&pm"
  else
    echo "error: loop phase at 1 kHz is $&t_low_deg deg, not a negative-feedback loop"
  end
end
.endc
