Taulis zero-input requests stepped across cal's setup and hold window
.include ../ip/taulis.spice
.include ../ip/taulis_logic.spice
.include loads.spice
.include fixture.spice

* input at positive full scale
Vinp inp_source 0 0.75
Vinn inn_source 0 0.15
Rinp inp_source inp 50
Rinn inn_source inn 50

* enabled from the start, test logic idle
Vhigh high 0 {vdd}
Vlow low 0 0
Ren high en 50
Rrst high rst_n 50
Rtest low test_en 50
Rstart low start 50
Rside low side 50
Rexp2 low hold_exp2 50
Rexp1 low hold_exp1 50
Rexp0 low hold_exp0 50
Ibias ibias 0 0

* One request every other period from period 4, a cal pulse one period wide whose edges
* lie the given offset from the clock pin's falling edge at 1.55 ns. The window is 0.75 ns
* before to 0.3 ns after that edge, so the first and last requests lie outside it, and the
* first gives the references.
.param period_s = 5n
.param fall = 1.55n
.param edge = 50p
.param d1 = -1.0n
.param d2 = -0.6n
.param d3 = -0.3n
.param d4 = 0
.param d5 = 0.3n
.param d6 = 0.6n
Vcal cal_source 0 pwl(0 0
+ {4 * period_s + fall + d1} 0 {4 * period_s + fall + d1 + edge} {vdd} {5 * period_s + fall + d1} {vdd} {5 * period_s + fall + d1 + edge} 0
+ {6 * period_s + fall + d2} 0 {6 * period_s + fall + d2 + edge} {vdd} {7 * period_s + fall + d2} {vdd} {7 * period_s + fall + d2 + edge} 0
+ {8 * period_s + fall + d3} 0 {8 * period_s + fall + d3 + edge} {vdd} {9 * period_s + fall + d3} {vdd} {9 * period_s + fall + d3 + edge} 0
+ {10 * period_s + fall + d4} 0 {10 * period_s + fall + d4 + edge} {vdd} {11 * period_s + fall + d4} {vdd} {11 * period_s + fall + d4 + edge} 0
+ {12 * period_s + fall + d5} 0 {12 * period_s + fall + d5 + edge} {vdd} {13 * period_s + fall + d5} {vdd} {13 * period_s + fall + d5 + edge} 0
+ {14 * period_s + fall + d6} 0 {14 * period_s + fall + d6 + edge} {vdd} {15 * period_s + fall + d6} {vdd} {15 * period_s + fall + d6 + edge} 0)
Rcal cal_source cal 50

* Tighten reltol, because at the default the held level of like periods moved by up to
* 1.2 mV on the drawn macro, more than the 0.94 mV that judges a period whole.
.option reltol=1e-4

.control
set num_threads=1
save v(topp) v(topn)
* Cap the step at 100 ps, as the wake bench does.
tran 10p 85n 0 100p

* read every period 0.2 ns before the next track
* linearize puts held on the 10 ps grid of tstep, so each read instant is an index.
let held = v(topp) - v(topn)
linearize held
let periods = 17
let values = vector(periods)
let k = 0
while k < periods
  let values[k] = held[floor((k * period + read_instant) / 10e-12 + 0.5)]
  let k = k + 1
end

* references: a track after a track (period 3), and a track after the first request's
* zero-input period, which lies well outside the window (period 6)
let after_track = values[3]
let after_zero = values[6]
if after_track < 0.5 or abs(values[5]) > 0.94e-3 or after_zero < 0.5
  echo "zero_window: the request outside the window gave no whole zero-input period"
  quit 1
end

* every period must be a whole zero-input sample or a whole track of the input
let partial_periods = 0
let zero_periods = 0
let k = 3
while k < periods
  let value = values[k]
  let held_mv = value * 1e3
  let whole = 0
  if abs(value) <= 0.94e-3
    let whole = 1
    let zero_periods = zero_periods + 1
  end
  if abs(value - after_track) <= 0.94e-3 or abs(value - after_zero) <= 0.94e-3
    let whole = 1
  end
  if whole = 0
    let partial_periods = partial_periods + 1
  end
  echo "zero_window: period $&k held at $&held_mv mV"
  let k = k + 1
end
print partial_periods zero_periods
.endc

.end
