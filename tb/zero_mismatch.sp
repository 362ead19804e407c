Taulis zero-input sample after a full-scale sample of each sign, under mismatch
.include ../ip/taulis_core.spice
.include ../ip/taulis_buffer.spice
.include loads.spice

* timing, in each 5 ns period
* The logic changes track_en and zero on the sampling edge near 1.55 ns, so here they
* change at 2 ns, 3 ns before the track that they control.
.param period = 5n
.param change = 2n
.param edge = 100p

* A short form of the zero bench for the mismatch samples: period 0 samples positive full
* scale, period 1 is a zero-input period, period 2 samples negative full scale and period 3
* is a zero-input period.
.param zero_pos = {1 * period}
.param zero_neg = {3 * period}
.param turn = {1 * period + 3.5n}

* supplies
Vdd vdd 0 {vdd}
Vcmp vcmp 0 1.8
Vbias vbias 0 0.6

* input at full scale of each sign in turn, turning in the first zero-input period
Vinp inp_source 0 pwl(0 0.75 {turn} 0.75 {turn + edge} 0.15)
Vinn inn_source 0 pwl(0 0.15 {turn} 0.15 {turn + edge} 0.75)
Rinp inp_source inp 50
Rinn inn_source inn 50

* sample clock, falling edge near 1.55 ns of each period
Vclk clk_source 0 pulse(0 {vdd} 0 100p 100p 1.4n 5n)
Rclk clk_source clk 50

* enabled
Vhigh high 0 {vdd}
Ren high en 50

* track_en low and zero high for the two zero-input periods, as the logic drives them
Vtrack track_source 0 pwl(0 {vdd}
+ {zero_pos - period + change} {vdd} {zero_pos - period + change + edge} 0
+ {zero_pos + change} 0 {zero_pos + change + edge} {vdd}
+ {zero_neg - period + change} {vdd} {zero_neg - period + change + edge} 0
+ {zero_neg + change} 0 {zero_neg + change + edge} {vdd})
Rtrack track_source track_en 50
Vzero zero_source 0 pwl(0 0
+ {zero_pos - period + change} 0 {zero_pos - period + change + edge} {vdd}
+ {zero_pos + change} {vdd} {zero_pos + change + edge} 0
+ {zero_neg - period + change} 0 {zero_neg - period + change + edge} {vdd}
+ {zero_neg + change} {vdd} {zero_neg + change + edge} 0)
Rzero zero_source zero 50

* core, bottom plates held at vss by the DAC driver stand-ins at their bound
Xcore vdd 0 inp inn topp topn botp6 botp5 botp4 botp3 botp2 botp1 botp0 botn6 botn5 botn4 botn3 botn2 botn1 botn0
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

.control
set num_threads=1
save v(topp) v(topn)
tran 10p 20n 0 10p

* read each period 0.2 ns before the next track
let held_v = vector(4)
let k = 0
while k < 4
  let read_time = k * 5e-9 + 4.8e-9
  let top_p_v = -10
  let top_n_v = -10
  meas tran top_p_v find v(topp) at=$&read_time
  meas tran top_n_v find v(topn) at=$&read_time
  if top_p_v = -10 or top_n_v = -10
    echo "zero_mismatch: a read of the held nodes failed"
    quit 1
  end
  let held_v[k] = top_p_v - top_n_v
  let k = k + 1
end
if held_v[0] < 0.5 or held_v[2] > -0.5
  echo "zero_mismatch: the full-scale samples before the zero-input periods did not settle"
  quit 1
end

* the zero-input sample of larger magnitude, with its sign
let zero_pos_mv = held_v[1] * 1e3
let zero_neg_mv = held_v[3] * 1e3
let zero_offset_mv = zero_pos_mv
if abs(zero_neg_mv) > abs(zero_pos_mv)
  let zero_offset_mv = zero_neg_mv
end
print zero_pos_mv zero_neg_mv zero_offset_mv
.endc

.end
