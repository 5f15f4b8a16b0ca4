* ============================================================================
* bias_settle.sp         Settling time of mirrored currents after events
* ============================================================================

.control
let settle_ok = 1
let settle_worst = 0
let event_index = 0
foreach ev $settle_events
  let event_index = event_index + 1
  let t_event = $ev
  let t_end = t_event + settle_window
  let in_window = (time ge t_event) * (time le t_end)
  * final value over the window's last 200 ns, settled within 2 %
  let in_tail = (time ge t_end - 200n) * (time le t_end)
  let event_worst = 0
  foreach line $settle_lines
    let iline = i($line)
    let final = mean(iline*in_tail)/mean(in_tail)
    if abs(final) lt 5u
      echo "error: $line carries under 5 uA at the end of the window from $ev"
      let settle_ok = 0
    end
    let outside = (abs(iline - final) gt 0.02*abs(final)) * in_window * time
    let settle_line = vecmax(outside) - t_event
    if settle_line gt event_worst
      let event_worst = settle_line
    end
  end
  let event_worst_ns = event_worst*1e9
  echo "settle_ns_event$&event_index = $&event_worst_ns"
  if event_worst gt settle_worst
    let settle_worst = event_worst
  end
end
let settle_ns = settle_worst*1e9
if settle_ok eq 1
  echo "settle_ns = $&settle_ns"
end
.endc
