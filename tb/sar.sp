Taulis held nodes under SAR activity in the hold
.include ../ip/taulis_core.spice
.include ../ip/taulis_buffer.spice
.include loads.spice

* timing of the converter's hold window, in each 5 ns period
.param period = 5n
.param clock_fall = 1.55n
.param first_move = 1.5n
.param bit_time = 0.25n
.param plates_back = 4.0n
.param edge = 100p

* active period, after five quiet ones in which the plates stay at vss
* Each move is timed at the middle of its control edge.
.param active = {5 * period}
.param move = {active + clock_fall + first_move - edge / 2}
.param back = {active + plates_back - edge / 2}

* supplies
Vdd vdd 0 {vdd}
Vcmp vcmp 0 1.8
Vbias vbias 0 0.6

* input at positive full scale
Vinp inp_source 0 0.75
Vinn inn_source 0 0.15
Rinp inp_source inp 50
Rinn inn_source inn 50

* sample clock, falling edge near 1.55 ns of each period
Vclk clk_source 0 pulse(0 {vdd} 0 100p 100p 1.4n 5n)
Rclk clk_source clk 50

* enabled, track phase on as the idle sequencer leaves it
Vhigh high 0 {vdd}
Ren high en 50
Rtrack high track_en 50

* core, bottom plates on switching DAC drivers
* no zero-input period
Vzero zero 0 0
Xcore vdd 0 inp inn topp topn botp6 botp5 botp4 botp3 botp2 botp1 botp0 botn6 botn5 botn4 botn3 botn2 botn1 botn0
+ clk en track_en clk_seq zero taulis_core

* comparator input pair on both held nodes
Xcmp topp topn vcmp vbias 0 taulis_cmp_load

* test buffer's input on both held nodes, buffer off
Vlow low 0 0
Ibias ibias 0 0
Ctester atest 0 5p
Xbuffer vdd 0 topp topn ibias atest en low low low low taulis_buffer

* Lift the P side's 32-unit group at the earliest move, as a trial of the top bit does,
* and the N side's groups of 32, 16, 8 and 4 units one a bit time from the same
* instant, which takes its top plate near vdd. Every group returns to vss before the read.
Vdp6 dp6_source 0 pwl(0 {vdd} {move} {vdd} {move + edge} 0 {back} 0 {back + edge} {vdd})
Vdn6 dn6_source 0 pwl(0 {vdd} {move} {vdd} {move + edge} 0 {back} 0 {back + edge} {vdd})
Vdn5 dn5_source 0 pwl(0 {vdd} {move + bit_time} {vdd} {move + bit_time + edge} 0 {back} 0 {back + edge} {vdd})
Vdn4 dn4_source 0 pwl(0 {vdd} {move + 2 * bit_time} {vdd} {move + 2 * bit_time + edge} 0 {back} 0 {back + edge} {vdd})
Vdn3 dn3_source 0 pwl(0 {vdd} {move + 3 * bit_time} {vdd} {move + 3 * bit_time + edge} 0 {back} 0 {back + edge} {vdd})
Rdp6 dp6_source dp6 50
Rdn6 dn6_source dn6 50
Rdn5 dn5_source dn5 50
Rdn4 dn4_source dn4 50
Rdn3 dn3_source dn3 50
Xdacp botp6 botp5 botp4 botp3 botp2 botp1 botp0 dp6 vdd vdd vdd vdd vdd vdd vdd 0 taulis_dac_drive
Xdacn botn6 botn5 botn4 botn3 botn2 botn1 botn0 dn6 dn5 dn4 dn3 vdd vdd vdd vdd 0 taulis_dac_drive

.control
set num_threads=1
save v(clk) v(dp6) v(topp) v(topn) v(inp) v(inn) v(xcore.gatep) v(xcore.gaten) v(xbuffer.srcp) v(xbuffer.srcn)
tran 10p 30n 0 10p

* held difference 0.2 ns before the next track, in two quiet periods and the active one
let held = v(topp) - v(topn)
let quiet_before = -10
let quiet = -10
let held_active = -10
meas tran quiet_before find held at=19.8n
meas tran quiet find held at=24.8n
meas tran held_active find held at=29.8n
if quiet_before = -10 or quiet = -10 or held_active = -10
  echo "sar: a held-difference measure failed"
  quit 1
end
let sar_held_change_mv = abs(held_active - quiet) * 1e3
let quiet_change_mv = abs(quiet - quiet_before) * 1e3
print sar_held_change_mv quiet_change_mv

* highest top plates in the active period
let top_p_max_v = -1
let top_n_max_v = -1
meas tran top_p_max_v max v(topp) from=25n to=30n
meas tran top_n_max_v max v(topn) from=25n to=30n
if top_p_max_v < 0 or top_n_max_v < 0
  echo "sar: a top-plate measure failed"
  quit 1
end
print top_p_max_v top_n_max_v

* switches off, each gate at its top plate, against the clock pin and the first move
let half_supply = @vdd[dc] / 2
let move_time = -1
let clock_fall_time = -1
let off_p = -1
let off_n = -1
let gate_over_top_p = v(xcore.gatep) - v(topp)
let gate_over_top_n = v(xcore.gaten) - v(topn)
meas tran move_time when v(dp6)=$&half_supply fall=1
meas tran clock_fall_time when v(clk)=$&half_supply fall=1 td=25n
meas tran off_p when gate_over_top_p=0 fall=1 td=25n
meas tran off_n when gate_over_top_n=0 fall=1 td=25n
if move_time < 0 or clock_fall_time < 0 or off_p < 0 or off_n < 0
  echo "sar: an edge of the active period was not found"
  quit 1
end
let off_time = off_p
if off_n > off_p
  let off_time = off_n
end
let off_delay_ps = (off_time - clock_fall_time) * 1e12
let first_move_ps = (move_time - clock_fall_time) * 1e12
let move_margin_ps = (move_time - off_time) * 1e12
print off_delay_ps first_move_ps move_margin_ps

* largest voltage across the sampling devices and the followers' gates, from the first move
let sample_p_gd = abs(v(xcore.gatep) - v(topp))
let sample_p_gs = abs(v(xcore.gatep) - v(inp))
let sample_n_gd = abs(v(xcore.gaten) - v(topn))
let sample_n_gs = abs(v(xcore.gaten) - v(inn))
let follower_p_gs = abs(v(topp) - v(xbuffer.srcp))
let follower_n_gs = abs(v(topn) - v(xbuffer.srcn))
let follower_p_gd = abs(v(topp))
let follower_n_gd = abs(v(topn))
let worst_v = 0
foreach pair sample_p_gd sample_p_gs sample_n_gd sample_n_gs follower_p_gs follower_n_gs follower_p_gd follower_n_gd
  let peak_$pair = -1
  meas tran peak_$pair max $pair from=$&move_time to=30n
  if peak_$pair < 0
    echo "sar: the peak of $pair failed"
    quit 1
  end
  if peak_$pair > worst_v
    let worst_v = peak_$pair
  end
end
let sar_stress_margin_mv = (@vdd[dc] - worst_v) * 1e3
print worst_v
print sar_stress_margin_mv
.endc

.end
