Taulis zero-input sample after a full-scale sample of each sign, and the sample after it
.include ../ip/taulis_core.spice
.include ../ip/taulis_buffer.spice
.include loads.spice

* timing, in each 5 ns period
* The logic changes track_en and zero on the sampling edge near 1.55 ns, so here they
* change at 2 ns, 3 ns before the track that they control.
.param period = 5n
.param change = 2n
.param edge = 100p

* Periods 0 to 3 sample positive full scale, period 4 is a zero-input period and period 5
* samples positive full scale again. The input turns to negative full scale at 3.5 ns in
* the hold of period 5, well after the switches open, and periods 9 and 10 repeat the pair
* for that sign.
.param zero_pos = {4 * period}
.param zero_neg = {9 * period}
.param turn = {5 * period + 3.5n}

* supplies
Vdd vdd 0 {vdd}
Vcmp vcmp 0 1.8
Vbias vbias 0 0.6

* input at full scale of each sign in turn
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
save v(topp) v(topn) v(xcore.short)
tran 10p 55n 0 10p

* read each period 0.2 ns before the next track
* linearize puts the nodes on the 10 ps grid of tstep, so each read instant is an index.
let held = v(topp) - v(topn)
let common = (v(topp) + v(topn)) / 2
linearize held common
let reads = 11
let held_v = vector(reads)
let common_v = vector(reads)
let k = 0
while k < reads
  let index = floor((k * 5e-9 + 4.8e-9) / 10e-12 + 0.5)
  let held_v[k] = held[index]
  let common_v[k] = common[index]
  let k = k + 1
end
if held_v[2] < 0.5 or held_v[7] > -0.5
  echo "zero: the full-scale samples before the zero-input periods did not settle"
  quit 1
end

* zero-input samples, after a full-scale sample of each sign
let zero_pos_mv = held_v[4] * 1e3
let zero_neg_mv = held_v[9] * 1e3
let zero_offset_mv = zero_pos_mv
if abs(zero_neg_mv) > abs(zero_pos_mv)
  let zero_offset_mv = zero_neg_mv
end
print zero_pos_mv zero_neg_mv zero_offset_mv

* Judge the samples around each zero-input sample against the sample two periods before
* it, whose hold sees no change of track_en or zero. The request rises in the hold of the
* sample just before the zero-input period, which a SAR is converting then.
let recovery_pos_mv = (held_v[5] - held_v[2]) * 1e3
let recovery_neg_mv = (held_v[10] - held_v[7]) * 1e3
let zero_recovery_mv = abs(recovery_pos_mv)
if abs(recovery_neg_mv) > zero_recovery_mv
  let zero_recovery_mv = abs(recovery_neg_mv)
end
let lead_pos_mv = (held_v[3] - held_v[2]) * 1e3
let lead_neg_mv = (held_v[8] - held_v[7]) * 1e3
let zero_lead_mv = abs(lead_pos_mv)
if abs(lead_neg_mv) > zero_lead_mv
  let zero_lead_mv = abs(lead_neg_mv)
end
print recovery_pos_mv recovery_neg_mv zero_recovery_mv
print lead_pos_mv lead_neg_mv zero_lead_mv

* common mode of the zero-input samples beside the normal samples before them
let zero_common_pos_v = common_v[4]
let normal_common_pos_v = common_v[3]
let zero_common_neg_v = common_v[9]
let normal_common_neg_v = common_v[8]
print zero_common_pos_v normal_common_pos_v zero_common_neg_v normal_common_neg_v
.endc

.end
