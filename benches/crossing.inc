* ============================================================================
* crossing.inc           Crossings of one waveform within a window
* ============================================================================
* The lone crossing times mean nothing unless their count is exactly 1.
* No meas is used, because a failed meas keeps its old value.

* crossings whose later sample lies in (cr_from, cr_to]
let cr_n      = length(cr_sig)
let cr_before = cr_sig[0,cr_n-2]
let cr_after  = cr_sig[1,cr_n-1]
let cr_tb     = time[0,cr_n-2]
let cr_ta     = time[1,cr_n-1]
let cr_inside = (cr_ta gt cr_from)*(cr_ta le cr_to)
let cr_up     = (cr_before lt cr_level)*(cr_after ge cr_level)*cr_inside
let cr_down   = (cr_before ge cr_level)*(cr_after lt cr_level)*cr_inside
let cr_rises  = floor(mean(cr_up)*(cr_n-1) + 0.5)
let cr_falls  = floor(mean(cr_down)*(cr_n-1) + 0.5)

* lone crossings, by linear interpolation between their two samples
let cr_t0      = mean(cr_up*cr_tb)*(cr_n-1)
let cr_t1      = mean(cr_up*cr_ta)*(cr_n-1)
let cr_v0      = mean(cr_up*cr_before)*(cr_n-1)
let cr_v1      = mean(cr_up*cr_after)*(cr_n-1)
let cr_rise_at = cr_t0 + (cr_t1 - cr_t0)*(cr_level - cr_v0)/(cr_v1 - cr_v0 + 1e-30)
let cr_t0      = mean(cr_down*cr_tb)*(cr_n-1)
let cr_t1      = mean(cr_down*cr_ta)*(cr_n-1)
let cr_v0      = mean(cr_down*cr_before)*(cr_n-1)
let cr_v1      = mean(cr_down*cr_after)*(cr_n-1)
let cr_fall_at = cr_t0 + (cr_t1 - cr_t0)*(cr_level - cr_v0)/(cr_v1 - cr_v0 - 1e-30)
