Taulis hold-mode feedthrough of the differential input
.include ../ip/taulis_core.spice
.include ../ip/taulis_buffer.spice
.include loads.spice

* supplies
Vdd vdd 0 {vdd}
Vcmp vcmp 0 1.8
Vbias vbias 0 0.6

* Track at mid-scale, then in the hold move to negative full scale, to positive full
* scale at 30.5 ns and back at 40.5 ns, each full move with a 1 ns ramp.
Vinp inp_source 0 pwl(0 0.45 20.5n 0.45 21.5n 0.15 30.5n 0.15 31.5n 0.75 40.5n 0.75 41.5n 0.15)
Vinn inn_source 0 pwl(0 0.45 20.5n 0.45 21.5n 0.75 30.5n 0.75 31.5n 0.15 40.5n 0.15 41.5n 0.75)
Rinp inp_source inp 50
Rinn inn_source inn 50

* sample clock, falling edge near 1.55 ns of each period
Vclk clk_source 0 pulse(0 {vdd} 0 100p 100p 1.4n 5n)
Rclk clk_source clk 50

* enabled from the start
Vhigh high 0 {vdd}
Ren high en 50

* Drop track_en while the clock is low after the fourth sampling edge, so the switches
* stay open from 16.55 ns while the clock keeps running.
Vtrack track_source 0 pwl(0 {vdd} 18n {vdd} 18.1n 0)
Rtrack track_source track_en 50

* core, bottom plates held at vss by the DAC driver stand-ins
* no zero-input period
Vzero zero 0 0
Xdut vdd 0 inp inn topp topn botp6 botp5 botp4 botp3 botp2 botp1 botp0 botn6 botn5 botn4 botn3 botn2 botn1 botn0
+ clk en track_en clk_seq zero taulis_core

* comparator input pair on both held nodes
Xcmp topp topn vcmp vbias 0 taulis_cmp_load

* test buffer's input on both held nodes, buffer off
Vlow low 0 0
Ibias ibias 0 0
Ctester atest 0 5p
Xbuffer vdd 0 topp topn ibias atest en low low low low taulis_buffer

* DAC driver stand-ins on both arrays' bottom plates
Xdacp botp6 botp5 botp4 botp3 botp2 botp1 botp0 vdd 0 taulis_dac_load
Xdacn botn6 botn5 botn4 botn3 botn2 botn1 botn0 vdd 0 taulis_dac_load

* Tighten reltol, because the held change that cancellation leaves is a few tens of
* microvolts.
.option reltol=1e-4

.control
set num_threads=1
save v(topp) v(topn) v(inp) v(inn)
tran 10p 45n 0 10p

* read both moves at the same clock phase, 0.7 ns before and 3.3 ns after each ramp
let inputs = vector(2)
let helds = vector(2)
let rejection = vector(2)
let change = vector(2)
let k = 0
while k < 2
  let before = 29.8e-9 + k * 10e-9
  let after = before + 5e-9
  let top_p_before = -1
  let top_n_before = -1
  let in_p_before = -1
  let in_n_before = -1
  let top_p_after = -1
  let top_n_after = -1
  let in_p_after = -1
  let in_n_after = -1
  meas tran top_p_before find v(topp) at=$&before
  meas tran top_n_before find v(topn) at=$&before
  meas tran in_p_before find v(inp) at=$&before
  meas tran in_n_before find v(inn) at=$&before
  meas tran top_p_after find v(topp) at=$&after
  meas tran top_n_after find v(topn) at=$&after
  meas tran in_p_after find v(inp) at=$&after
  meas tran in_n_after find v(inn) at=$&after
  if top_p_before < 0 or top_n_before < 0 or in_p_before < 0 or in_n_before < 0
    echo "feedthrough: a measure before move $&k failed"
    quit 1
  end
  if top_p_after < 0 or top_n_after < 0 or in_p_after < 0 or in_n_after < 0
    echo "feedthrough: a measure after move $&k failed"
    quit 1
  end
  let inputs[k] = (in_p_after - in_n_after) - (in_p_before - in_n_before)
  if abs(inputs[k]) < 1
    echo "feedthrough: move $&k did not cross the range"
    quit 1
  end

  * A 1 pV floor keeps an exact cancellation finite.
  let helds[k] = (top_p_after - top_n_after) - (top_p_before - top_n_before)
  let change[k] = abs(helds[k]) * 1e3
  let rejection[k] = 20 * log10(abs(inputs[k]) / (abs(helds[k]) + 1e-12))
  let k = k + 1
end

* judge the worse direction
let feedthrough_rise_db = rejection[0]
let feedthrough_fall_db = rejection[1]
let feedthrough_rejection_db = vecmin(rejection)
let feedthrough_change_mv = vecmax(change)
let input_change_v = abs(inputs[0])
let held_change_rise_mv = helds[0] * 1e3
let held_change_fall_mv = helds[1] * 1e3
print input_change_v
print held_change_rise_mv held_change_fall_mv
print feedthrough_rise_db feedthrough_fall_db
print feedthrough_rejection_db
print feedthrough_change_mv
.endc

.end
