* Oscillator period under core supply ripple and steps
.include ../spice/pg_osc_core.spice

* supply ramp to 1.2 V, rewritten by the control block for each section
vdd vdd 0 pwl(0 0 20u 1.2 1.5m 1.2)

* trim code 16 through buffers
xdrive_high trim_high vdd vdd 0 sg13g2_buf_1
xdrive_low trim_low 0 vdd 0 sg13g2_buf_1
xcore vdd 0 trim_low trim_low trim_low trim_low trim_high clk ready pg_osc_core

* clock pins of the period counter and sequencer
xclock_pin1 pin1 clk vdd 0 sg13g2_inv_1
xclock_pin2 pin2 clk vdd 0 sg13g2_inv_1
xclock_pin3 pin3 clk vdd 0 sg13g2_inv_1
xclock_pin4 pin4 clk vdd 0 sg13g2_inv_1
xclock_pin5 pin5 clk vdd 0 sg13g2_inv_1
xclock_pin6 pin6 clk vdd 0 sg13g2_inv_1
xclock_pin7 pin7 clk vdd 0 sg13g2_inv_1
xclock_pin8 pin8 clk vdd 0 sg13g2_inv_1
xclock_pin9 pin9 clk vdd 0 sg13g2_inv_1
xclock_pin10 pin10 clk vdd 0 sg13g2_inv_1
xclock_pin11 pin11 clk vdd 0 sg13g2_inv_1
xclock_pin12 pin12 clk vdd 0 sg13g2_inv_1
xclock_pin13 pin13 clk vdd 0 sg13g2_inv_1
xclock_pin14 pin14 clk vdd 0 sg13g2_inv_1
xclock_pin15 pin15 clk vdd 0 sg13g2_inv_1
* wire load estimate, removed once drawn
cwire_clk clk 0 20f

* step pacing through the comparator's decision and the reset
.include pace_trim.inc

.control
save v(clk) v(xcore.ramp) v(xcore.vth)

* Every supply table ends at or before the next stop. ngspice arms a PWL source's next corner only once the
* last armed one has passed, so a table altered while a later corner is still pending gets no breakpoints.
let settle = 1.5m
let poll = 20u
let low = 1.08
let high = 1.32
let middle = 1.2
stop when time > 1.4999m
* An output step of 1 us, not 2 us: with 2 us the shielded core stopped on the all-NaN solution 27 us into the
* run at typ, and rerun.py's maximum steps of 0.9 and 0.7 of the output step do not bind that early, so every
* rerun stopped at the same time point.
tran 1u 200m

* Every wait checks that the transient reached its poll time. After a stop on the all-NaN solution each resume
* returns at once, so a wait that only counted clock edges spun until the bench's time-out instead of handing the
* stop to rerun.py. A stop reached within half a poll of its time is taken as reached.

* Wait for three clock edges at 1.2 V
let needed = 3
let count = 0
let deadline = settle + 10m
while count < needed - 0.5
  delete all
  let tpoll = time[length(time)-1] + poll
  stop when time > $&tpoll
  resume
  let last = time[length(time)-1]
  if last < tpoll - 0.5 * poll
    echo "ripple: the transient stopped at $&last s"
    quit
  end
  if last > deadline
    echo "error: no three clock edges by $&deadline s"
    quit
  end
  let n = length(time)
  let above = v(clk) gt 0.5
  let later = time gt settle
  let rises = above[1,n-1] * (1 - above[0,n-2]) * later[1,n-1]
  let count = mean(rises) * length(rises)
end
meas tran first when v(clk)=0.5 rise=1 td=1.5m
meas tran third when v(clk)=0.5 rise=3 td=1.5m
meas tran crossing when v(xcore.ramp)=v(xcore.vth) rise=LAST
let period = (third - first) / 2
let delay = third - crossing
let period_steady_us = period * 1e6
let delay_us = delay * 1e6
* Case bounds that fall on a clock edge are moved a tenth of a period later, clear of echo's rounding
let guard = 0.1 * period
let from = first + guard
let to = third + guard
echo "ripple_case steady_1v2 $&from $&to"
echo "steady period $&period_steady_us us, comparator delay $&delay_us us"

* Plan the three ripple windows, each at least five steady periods long
let start = time[length(time)-1] + 5u
let cycles_square = ceil(5 * period * 10k)
let cycles_sine = ceil(5 * period * 30k)
let cycles_slow = ceil(5 * period * 1k)
let sine_points = 24
let size = 8 * cycles_square + 2 * sine_points * cycles_sine + 8 * cycles_slow + 20
let table = vector(size)
let table[0] = start
let table[1] = middle
let at = 2

* square at 10 kHz with 1 us edges, from and back to 1.2 V
let half = 50u
let table[at] = start + 0.5u
let table[at + 1] = high
let at = at + 2
let before = high
let after = low
let edge = 1
while edge < 2 * cycles_square - 0.5
  let boundary = start + edge * half
  let table[at] = boundary - 0.5u
  let table[at + 1] = before
  let table[at + 2] = boundary + 0.5u
  let table[at + 3] = after
  let at = at + 4
  let swap = before
  let before = after
  let after = swap
  let edge = edge + 1
end
let end_square = start + 2 * cycles_square * half
let table[at] = end_square - 0.5u
let table[at + 1] = low
let table[at + 2] = end_square
let table[at + 3] = middle
let at = at + 4
echo "ripple_case square_10khz $&start $&end_square"

* sine at 30 kHz across the range
let step = 1 / (30k * sine_points)
let point = 1
while point < sine_points * cycles_sine + 0.5
  let table[at] = end_square + point * step
  let table[at + 1] = middle + 0.12 * sin(2 * pi * point / sine_points)
  let at = at + 2
  let point = point + 1
end
let end_sine = end_square + cycles_sine / 30k
echo "ripple_case sine_30khz $&end_square $&end_sine"

* square at 1 kHz, starting high and ending low for the steps
let half = 500u
let table[at] = end_sine + 0.5u
let table[at + 1] = high
let at = at + 2
let before = high
let after = low
let edge = 1
while edge < 2 * cycles_slow - 0.5
  let boundary = end_sine + edge * half
  let table[at] = boundary - 0.5u
  let table[at + 1] = before
  let table[at + 2] = boundary + 0.5u
  let table[at + 3] = after
  let at = at + 4
  let swap = before
  let before = after
  let after = swap
  let edge = edge + 1
end
let end_slow = end_sine + 2 * cycles_slow * half
echo "ripple_case square_1khz $&end_sine $&end_slow"
let table = table[0,at-1]
alter @vdd[pwl] = table

* Run the windows
delete all
stop when time > $&end_slow
resume
let last = time[length(time)-1]
if last < end_slow - 0.5 * poll
  echo "ripple: the transient stopped at $&last s"
  quit
end

* Wait for two periods at 1.08 V, the second of which sets the low-supply period
let level = low
let mark = end_slow
let needed = 2
let count = 0
let deadline = mark + 5 * period
while count < needed - 0.5
  delete all
  let tpoll = time[length(time)-1] + poll
  stop when time > $&tpoll
  resume
  let last = time[length(time)-1]
  if last < tpoll - 0.5 * poll
    echo "ripple: the transient stopped at $&last s"
    quit
  end
  if last > deadline
    echo "error: no two clock edges at the low supply by $&deadline s"
    quit
  end
  let n = length(time)
  let above = v(clk) gt 0.5
  let later = time gt mark
  let rises = above[1,n-1] * (1 - above[0,n-2]) * later[1,n-1]
  let count = mean(rises) * length(rises)
end
meas tran edge_one when v(clk)=0.5 rise=1 td=$&mark
meas tran edge_two when v(clk)=0.5 rise=2 td=$&mark
let period_low = edge_two - edge_one
let period_high = period_low
let to = edge_two + guard
echo "ripple_case steady_low $&mark $&to"

* Step cases: the supply steps with a 1 us edge whose middle falls the given offset before the crossing
* expected from the last clock edge, the steady period at that supply and the comparator delay. The first
* up step waits one more period, which sets the high-supply period.
compose offsets values 5u 5u 20u 20u 50u 50u 150u 150u
let begin = edge_two
let case = 0
while case < 8
  let offset = offsets[case]
  let offset_us = offset * 1e6
  let rising = 1 - (case - 2 * floor(case / 2))
  let target = low
  let level_period = period_high
  if rising > 0.5
    let target = high
    let level_period = period_low
  end
  let now = time[length(time)-1]
  let middle_time = begin + level_period - delay - offset
  if middle_time - 0.5u < now + 2u
    let middle_time = middle_time + level_period
    echo "step $&case moved one period later"
  end
  let table = vector(6)
  let table[0] = now
  let table[1] = level
  let table[2] = middle_time - 0.5u
  let table[3] = level
  let table[4] = middle_time + 0.5u
  let table[5] = target
  alter @vdd[pwl] = table

  * wait for the step's period, the one after it and, after the first up step, one more
  let needed = 2
  if case < 0.5
    let needed = 3
  end
  let mark = begin + 0.3 * period
  let count = 0
  let deadline = mark + (needed + 3) * period
  while count < needed - 0.5
    delete all
    let tpoll = time[length(time)-1] + poll
    stop when time > $&tpoll
    resume
    let last = time[length(time)-1]
    if last < tpoll - 0.5 * poll
      echo "ripple: the transient stopped at $&last s"
      quit
    end
    if last > deadline
      echo "error: step $&case gave too few clock edges by $&deadline s"
      quit
    end
    let n = length(time)
    let above = v(clk) gt 0.5
    let later = time gt mark
    let rises = above[1,n-1] * (1 - above[0,n-2]) * later[1,n-1]
    let count = mean(rises) * length(rises)
  end
  meas tran step_end when v(clk)=0.5 rise=1 td=$&mark
  meas tran case_end when v(clk)=0.5 rise=LAST
  if case < 0.5
    meas tran before_end when v(clk)=0.5 rise=2 td=$&mark
    let period_high = case_end - before_end
  end
  let placed_us = (step_end - delay - middle_time) * 1e6
  let from = begin + guard
  let to = case_end + guard
  if rising > 0.5
    echo "ripple_case step_up $&from $&to $&offset_us $&placed_us"
  else
    echo "ripple_case step_down $&from $&to $&offset_us $&placed_us"
  end
  let level = target
  let begin = case_end
  let case = case + 1
end

* Write the clock for the period figures
wrdata ripple_clock.txt v(clk)
.endc
.end
