* Stalled-supply plateau grid and hand-over search

* The deck around this file names the plateau parameter plateau, the path switches rdetector_off and rdriver_off,
* the nodes vdd and pulse, the pass current i(vpass_current) and the level shifter's supply current
* i(vlevel_stim), and sets tran_stop, tran_max and pulse_end (the time by which PULSE has fallen) before the first
* transient.
* Every value that must outlive a transient is kept in the const plot, because each tran makes a new current plot
* and a plain let would write into it. The values are created by plain lets before the first transient, while
* const is still the current plot, since let creates no new vector in a plot that it names.

.control
* limits and grid
let current_limit = 1u
let off_limit = 10u
let pulse_least = 1m
let open_ohm = 1e15
let detector_off_ohm = 1k
let driver_off_ohm = 100
let grid_first = 0.5
let grid_step = 0.05
let grid_count = 11
let resolution = 1m
let attempts = 3

* search state
let phase = 0
let index = 0
let low = 0
let high = 0
let supply = 0
let worst_on = 0
let stim_worst = 0
let driver_level = -1
let detector_level = -1
let invalid = 0
let runs = 0
let reruns = 0
let level = 0
let detector_ohm = 0
let driver_ohm = 0
let attempt = 0
let max_step = 0
let finished = 0
let early = 0
let decide_time = pulse_end + off_limit

* Phase 0 is the grid with both paths, phase 1 the driver alone (detector's node tied low) and phase 2 the
* detector alone (M6's gate tied low). Each pass of the loop settles one plateau.
while const.phase lt 3
  if const.phase eq 0
    let const.level = const.grid_first + const.index * const.grid_step
    let const.detector_ohm = const.open_ohm
    let const.driver_ohm = const.open_ohm
  else
    let const.level = (const.low + const.high) / 2
    if const.phase eq 1
      let const.detector_ohm = const.detector_off_ohm
      let const.driver_ohm = const.open_ohm
    else
      let const.detector_ohm = const.open_ohm
      let const.driver_ohm = const.driver_off_ohm
    end
  end

  * Run the plateau, and run it again with a shorter maximum step if it stops short, since a stop on a NaN
  * depends on where the steps fall. A search transient halts off_limit after PULSE has fallen, and ends there when
  * the pass current is still above its limit, because the path then counts as on whatever follows. Otherwise it
  * resumes and runs to the end, so that a later turn-on is still seen.
  let const.attempt = 0
  let const.finished = 0
  while const.attempt lt const.attempts
    let const.max_step = const.tran_max
    if const.attempt eq 1
      let const.max_step = 0.9 * const.tran_max
    end
    if const.attempt eq 2
      let const.max_step = 0.7 * const.tran_max
    end
    alterparam plateau = $&const.level
    reset
    alter rdetector_off = $&const.detector_ohm
    alter rdriver_off = $&const.driver_ohm
    delete all
    if const.phase gt 0
      stop when time > $&const.decide_time
    end
    tran 100n $&const.tran_stop 0 $&const.max_step
    let decided = 0
    if const.phase gt 0
      let last_index = length(time) - 1
      if time[last_index] gt const.decide_time
        if i(vpass_current)[last_index] gt const.current_limit
          let decided = 1
        else
          delete all
          resume
        end
      end
    end
    let const.runs = const.runs + 1
    let last_index = length(time) - 1
    let end_time = time[last_index]
    if end_time ge (const.tran_stop * 0.999999)
      let const.finished = 1
      let const.attempt = const.attempts
    else
      if decided eq 1
        let const.finished = 1
        let const.attempt = const.attempts
        let const.early = const.early + 1
      end
    end
    if const.finished eq 0
      echo "stalled_search: rerun: transient at plateau $&const.level V stopped at $&end_time s with a maximum step of $&const.max_step s"
      let const.reruns = const.reruns + 1
      let const.attempt = const.attempt + 1
    end
  end

  * find PULSE's last fall and the pass current before it
  meas tran supply_peak max v(vdd)
  if const.phase eq 0
    if const.index eq 0
      let const.supply = supply_peak
    end
  end
  let pulse_level = 0.5 * const.supply
  let pulse_fall = -1
  let pulse_peak = 0
  let valid = const.finished
  if valid eq 1
    meas tran pulse_fall when v(pulse)=$&pulse_level fall=last
  end
  if pulse_fall gt 0
    meas tran pulse_peak max i(vpass_current) to=$&pulse_fall
  end
  if pulse_fall le 0
    let valid = 0
  end
  if pulse_peak lt const.pulse_least
    let valid = 0
  end
  if decided eq 1
    if pulse_fall gt const.pulse_end
      let valid = 0
      echo "Error: stalled_search: PULSE fell at $&pulse_fall s, after pulse_end, so the halt came too early"
    end
  end

  * time the pass current above its limit after PULSE falls
  let end_current = i(vpass_current)[last_index]
  let on_time = end_time - pulse_fall
  if valid eq 1
    if end_current le const.current_limit
      let current_off = -1
      meas tran current_off when i(vpass_current)=$&const.current_limit fall=last
      let on_time = current_off - pulse_fall
      if current_off le 0
        let valid = 0
      end
    end
  end
  if on_time lt 0
    let on_time = 0
  end
  if valid eq 0
    let const.invalid = const.invalid + 1
    echo "Error: stalled_search: no complete transient with a pulse of at least $&const.pulse_least A before PULSE fell at plateau $&const.level V"
  end
  let is_off = on_time le const.off_limit

  * record the result for the phase
  if const.phase eq 0
    if on_time gt const.worst_on
      let const.worst_on = on_time
    end
    let stim_from = end_time - 500u
    meas tran stim_average avg i(vlevel_stim) from=$&stim_from to=$&end_time
    if abs(stim_average) gt const.stim_worst
      let const.stim_worst = abs(stim_average)
    end
    echo "stalled_search: plateau $&const.level V, on for $&on_time s after PULSE fell"
    let const.index = const.index + 1
    if const.index ge const.grid_count
      let const.phase = 1
      let const.low = 0
      let const.high = const.supply
    end
  else
    if const.phase eq 1
      if is_off
        let const.high = const.level
      else
        let const.low = const.level
      end
      echo "stalled_search: driver alone at $&const.level V, on for $&on_time s, off $&is_off, halted $&decided"
      if (const.high - const.low) le const.resolution
        let const.driver_level = const.high
        let const.phase = 2
        let const.low = 0
        let const.high = const.supply
      end
    else
      if is_off
        let const.low = const.level
      else
        let const.high = const.level
      end
      echo "stalled_search: detector alone at $&const.level V, on for $&on_time s, off $&is_off, halted $&decided"
      if (const.high - const.low) le const.resolution
        let const.detector_level = const.low
        let const.phase = 3
      end
    end
  end
end

* print the figures, or fail
echo "stalled_search: $&const.runs transients, $&const.reruns of them reruns after a stop, $&const.early halted once on"
if const.invalid gt 0
  echo "Error: stalled_search: $&const.invalid plateaus gave no valid pulse, so no figure is printed"
else
  let stalled_on_us = 1e6 * const.worst_on
  let handover_overlap_mv = 1e3 * (const.detector_level - const.driver_level)
  let driver_level_v = const.driver_level
  let detector_level_v = const.detector_level
  let levelshift_stim_na = 1e9 * const.stim_worst
  echo "stalled_on_us = $&stalled_on_us"
  echo "handover_overlap_mv = $&handover_overlap_mv"
  echo "driver_level_v = $&driver_level_v"
  echo "detector_level_v = $&detector_level_v"
  echo "levelshift_stim_na = $&levelshift_stim_na"
end
.endc
