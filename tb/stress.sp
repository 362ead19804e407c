Taulis device stress at full scale
.include ../ip/taulis.spice
.include cmp_load.spice

* supplies
Vdd vdd 0 {vdd}
Vcmp vcmp 0 1.8
Vbias vbias 0 0.6

* full-scale differential input, 61 cycles in 128 samples
Vinp inp_source 0 sin(0.45 0.3 95.3125meg)
Vinn inn_source 0 sin(0.45 -0.3 95.3125meg)
Rinp inp_source inp 50
Rinn inn_source inn 50

* sample clock, track from 0 to 1.5 ns of each period
Vclk clk_source 0 pulse(0 {vdd} 0 100p 100p 1.4n 5n)
Rclk clk_source clk 50

* enabled, test logic idle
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
Ctester atest 0 5p

* macro, bottom plates held at vss
Xdut vdd 0 inp inn topp topn 0 0 0 0 0 0 0 0 0 0 0 0 0 0
+ clk en test_en start side hold_exp2 hold_exp1 hold_exp0 rst_n busy ibias atest taulis

* comparator input pair on both held nodes
Xcmp topp topn vcmp vbias 0 taulis_cmp_load

.control
set num_threads=1
save v(clk) v(en) v(inn) v(inp) v(topn) v(topp) v(vdd) v(xdut.clk_seq) v(xdut.track_en) v(xdut.xcore.follow) v(xdut.xcore.gaten) v(xdut.xcore.gatep) v(xdut.xcore.late) v(xdut.xcore.off) v(xdut.xcore.on) v(xdut.xcore.xdriver.clock) v(xdut.xcore.xdriver.clock_n) v(xdut.xcore.xdriver.follow_stack) v(xdut.xcore.xdriver.gate_stack) v(xdut.xcore.xdriver.late_stack) v(xdut.xcore.xdriver.off_late) v(xdut.xcore.xdriver.off_n) v(xdut.xcore.xdriver.on_stack) v(xdut.xcore.xdriver.stage2) v(xdut.xcore.xdriver.stage3) v(xdut.xcore.xdriver.stage4) v(xdut.xcore.xdriver.track) v(xdut.xcore.xdriver.track_n) v(xdut.xcore.xdriver.track_stack) v(xdut.xcore.xswitch_n.boost_bottom) v(xdut.xcore.xswitch_n.boost_top) v(xdut.xcore.xswitch_n.charge_gate) v(xdut.xcore.xswitch_n.charge_tail) v(xdut.xcore.xswitch_n.follow_gate) v(xdut.xcore.xswitch_n.pass_gate) v(xdut.xcore.xswitch_p.boost_bottom) v(xdut.xcore.xswitch_p.boost_top) v(xdut.xcore.xswitch_p.charge_gate) v(xdut.xcore.xswitch_p.charge_tail) v(xdut.xcore.xswitch_p.follow_gate) v(xdut.xcore.xswitch_p.pass_gate)
tran 5p 80n 0 5p

* take the peak gate-source and gate-drain voltage of each device
* driver
let s_driver_gate_pu1_gs = vecmax(abs(v(clk) - v(vdd)))
let s_driver_gate_pu1_gd = vecmax(abs(v(clk) - v(xdut.xcore.xdriver.clock_n)))
let s_driver_gate_pu2_gs = vecmax(abs(v(en) - v(vdd)))
let s_driver_gate_pu2_gd = vecmax(abs(v(en) - v(xdut.xcore.xdriver.clock_n)))
let s_driver_gate_pd1_gs = vecmax(abs(v(clk) - v(xdut.xcore.xdriver.gate_stack)))
let s_driver_gate_pd1_gd = vecmax(abs(v(clk) - v(xdut.xcore.xdriver.clock_n)))
let s_driver_gate_pd2_gs = vecmax(abs(v(en)))
let s_driver_gate_pd2_gd = vecmax(abs(v(en) - v(xdut.xcore.xdriver.gate_stack)))
let s_driver_seq_pu_gs = vecmax(abs(v(xdut.xcore.xdriver.clock_n) - v(vdd)))
let s_driver_seq_pu_gd = vecmax(abs(v(xdut.xcore.xdriver.clock_n) - v(xdut.clk_seq)))
let s_driver_seq_pd_gs = vecmax(abs(v(xdut.xcore.xdriver.clock_n)))
let s_driver_seq_pd_gd = vecmax(abs(v(xdut.xcore.xdriver.clock_n) - v(xdut.clk_seq)))
let s_driver_clock_pu_gs = vecmax(abs(v(xdut.xcore.xdriver.clock_n) - v(vdd)))
let s_driver_clock_pu_gd = vecmax(abs(v(xdut.xcore.xdriver.clock_n) - v(xdut.xcore.xdriver.clock)))
let s_driver_clock_pd_gs = vecmax(abs(v(xdut.xcore.xdriver.clock_n)))
let s_driver_clock_pd_gd = vecmax(abs(v(xdut.xcore.xdriver.clock_n) - v(xdut.xcore.xdriver.clock)))
let s_driver_track_pu1_gs = vecmax(abs(v(xdut.xcore.xdriver.clock) - v(vdd)))
let s_driver_track_pu1_gd = vecmax(abs(v(xdut.xcore.xdriver.clock) - v(xdut.xcore.xdriver.track_n)))
let s_driver_track_pu2_gs = vecmax(abs(v(xdut.track_en) - v(vdd)))
let s_driver_track_pu2_gd = vecmax(abs(v(xdut.track_en) - v(xdut.xcore.xdriver.track_n)))
let s_driver_track_pd1_gs = vecmax(abs(v(xdut.xcore.xdriver.clock) - v(xdut.xcore.xdriver.track_stack)))
let s_driver_track_pd1_gd = vecmax(abs(v(xdut.xcore.xdriver.clock) - v(xdut.xcore.xdriver.track_n)))
let s_driver_track_pd2_gs = vecmax(abs(v(xdut.track_en)))
let s_driver_track_pd2_gd = vecmax(abs(v(xdut.track_en) - v(xdut.xcore.xdriver.track_stack)))
let s_driver_stage1_pu_gs = vecmax(abs(v(xdut.xcore.xdriver.track_n) - v(vdd)))
let s_driver_stage1_pu_gd = vecmax(abs(v(xdut.xcore.xdriver.track_n) - v(xdut.xcore.xdriver.track)))
let s_driver_stage1_pd_gs = vecmax(abs(v(xdut.xcore.xdriver.track_n)))
let s_driver_stage1_pd_gd = vecmax(abs(v(xdut.xcore.xdriver.track_n) - v(xdut.xcore.xdriver.track)))
let s_driver_stage2_pu_gs = vecmax(abs(v(xdut.xcore.xdriver.track) - v(vdd)))
let s_driver_stage2_pu_gd = vecmax(abs(v(xdut.xcore.xdriver.track) - v(xdut.xcore.xdriver.stage2)))
let s_driver_stage2_pd_gs = vecmax(abs(v(xdut.xcore.xdriver.track)))
let s_driver_stage2_pd_gd = vecmax(abs(v(xdut.xcore.xdriver.track) - v(xdut.xcore.xdriver.stage2)))
let s_driver_stage3_pu_gs = vecmax(abs(v(xdut.xcore.xdriver.stage2) - v(vdd)))
let s_driver_stage3_pu_gd = vecmax(abs(v(xdut.xcore.xdriver.stage2) - v(xdut.xcore.xdriver.stage3)))
let s_driver_stage3_pd_gs = vecmax(abs(v(xdut.xcore.xdriver.stage2)))
let s_driver_stage3_pd_gd = vecmax(abs(v(xdut.xcore.xdriver.stage2) - v(xdut.xcore.xdriver.stage3)))
let s_driver_stage4_pu_gs = vecmax(abs(v(xdut.xcore.xdriver.stage3) - v(vdd)))
let s_driver_stage4_pu_gd = vecmax(abs(v(xdut.xcore.xdriver.stage3) - v(xdut.xcore.xdriver.stage4)))
let s_driver_stage4_pd_gs = vecmax(abs(v(xdut.xcore.xdriver.stage3)))
let s_driver_stage4_pd_gd = vecmax(abs(v(xdut.xcore.xdriver.stage3) - v(xdut.xcore.xdriver.stage4)))
let s_driver_off_pd_gs = vecmax(abs(v(xdut.xcore.xdriver.stage4)))
let s_driver_off_pd_gd = vecmax(abs(v(xdut.xcore.xdriver.stage4) - v(xdut.xcore.off)))
let s_driver_off_pu_gs = vecmax(abs(v(xdut.xcore.xdriver.stage4) - v(vdd)))
let s_driver_off_pu_gd = vecmax(abs(v(xdut.xcore.xdriver.stage4) - v(xdut.xcore.off)))
let s_driver_delay1_pu_gs = vecmax(abs(v(xdut.xcore.off) - v(vdd)))
let s_driver_delay1_pu_gd = vecmax(abs(v(xdut.xcore.off) - v(xdut.xcore.xdriver.off_n)))
let s_driver_delay1_pd_gs = vecmax(abs(v(xdut.xcore.off)))
let s_driver_delay1_pd_gd = vecmax(abs(v(xdut.xcore.off) - v(xdut.xcore.xdriver.off_n)))
let s_driver_delay2_pu_gs = vecmax(abs(v(xdut.xcore.xdriver.off_n) - v(vdd)))
let s_driver_delay2_pu_gd = vecmax(abs(v(xdut.xcore.xdriver.off_n) - v(xdut.xcore.xdriver.off_late)))
let s_driver_delay2_pd_gs = vecmax(abs(v(xdut.xcore.xdriver.off_n)))
let s_driver_delay2_pd_gd = vecmax(abs(v(xdut.xcore.xdriver.off_n) - v(xdut.xcore.xdriver.off_late)))
let s_driver_follow_pu1_gs = vecmax(abs(v(xdut.xcore.xdriver.track_n) - v(vdd)))
let s_driver_follow_pu1_gd = vecmax(abs(v(xdut.xcore.xdriver.track_n) - v(xdut.xcore.xdriver.follow_stack)))
let s_driver_follow_pu2_gs = vecmax(abs(v(xdut.xcore.xdriver.stage2) - v(xdut.xcore.xdriver.follow_stack)))
let s_driver_follow_pu2_gd = vecmax(abs(v(xdut.xcore.xdriver.stage2) - v(xdut.xcore.follow)))
let s_driver_follow_pd1_gs = vecmax(abs(v(xdut.xcore.xdriver.track_n)))
let s_driver_follow_pd1_gd = vecmax(abs(v(xdut.xcore.xdriver.track_n) - v(xdut.xcore.follow)))
let s_driver_follow_pd2_gs = vecmax(abs(v(xdut.xcore.xdriver.stage2)))
let s_driver_follow_pd2_gd = vecmax(abs(v(xdut.xcore.xdriver.stage2) - v(xdut.xcore.follow)))
let s_driver_on_pu1_gs = vecmax(abs(v(xdut.xcore.xdriver.track_n) - v(vdd)))
let s_driver_on_pu1_gd = vecmax(abs(v(xdut.xcore.xdriver.track_n) - v(xdut.xcore.xdriver.on_stack)))
let s_driver_on_pu2_gs = vecmax(abs(v(xdut.xcore.xdriver.stage4) - v(xdut.xcore.xdriver.on_stack)))
let s_driver_on_pu2_gd = vecmax(abs(v(xdut.xcore.xdriver.stage4) - v(xdut.xcore.on)))
let s_driver_on_pd1_gs = vecmax(abs(v(xdut.xcore.xdriver.track_n)))
let s_driver_on_pd1_gd = vecmax(abs(v(xdut.xcore.xdriver.track_n) - v(xdut.xcore.on)))
let s_driver_on_pd2_gs = vecmax(abs(v(xdut.xcore.xdriver.stage4)))
let s_driver_on_pd2_gd = vecmax(abs(v(xdut.xcore.xdriver.stage4) - v(xdut.xcore.on)))
let s_driver_late_pu1_gs = vecmax(abs(v(xdut.xcore.xdriver.track) - v(vdd)))
let s_driver_late_pu1_gd = vecmax(abs(v(xdut.xcore.xdriver.track) - v(xdut.xcore.xdriver.late_stack)))
let s_driver_late_pu2_gs = vecmax(abs(v(xdut.xcore.xdriver.off_late) - v(xdut.xcore.xdriver.late_stack)))
let s_driver_late_pu2_gd = vecmax(abs(v(xdut.xcore.xdriver.off_late) - v(xdut.xcore.late)))
let s_driver_late_pd1_gs = vecmax(abs(v(xdut.xcore.xdriver.track)))
let s_driver_late_pd1_gd = vecmax(abs(v(xdut.xcore.xdriver.track) - v(xdut.xcore.late)))
let s_driver_late_pd2_gs = vecmax(abs(v(xdut.xcore.xdriver.off_late)))
let s_driver_late_pd2_gd = vecmax(abs(v(xdut.xcore.xdriver.off_late) - v(xdut.xcore.late)))

* switch p
let s_switch_p_sample_gs = vecmax(abs(v(xdut.xcore.gatep) - v(inp)))
let s_switch_p_sample_gd = vecmax(abs(v(xdut.xcore.gatep) - v(topp)))
let s_switch_p_tie_gs = vecmax(abs(v(xdut.xcore.gatep) - v(xdut.xcore.xswitch_p.boost_bottom)))
let s_switch_p_tie_gd = vecmax(abs(v(xdut.xcore.gatep) - v(inp)))
let s_switch_p_ground_gs = vecmax(abs(v(xdut.xcore.late)))
let s_switch_p_ground_gd = vecmax(abs(v(xdut.xcore.late) - v(xdut.xcore.xswitch_p.boost_bottom)))
let s_switch_p_turn_on_gs = vecmax(abs(v(xdut.xcore.xswitch_p.pass_gate) - v(xdut.xcore.xswitch_p.boost_top)))
let s_switch_p_turn_on_gd = vecmax(abs(v(xdut.xcore.xswitch_p.pass_gate) - v(xdut.xcore.gatep)))
let s_switch_p_pass_track_gs = vecmax(abs(v(xdut.xcore.on) - v(xdut.xcore.xswitch_p.boost_bottom)))
let s_switch_p_pass_track_gd = vecmax(abs(v(xdut.xcore.on) - v(xdut.xcore.xswitch_p.pass_gate)))
let s_switch_p_pass_hold_gs = vecmax(abs(v(xdut.xcore.on) - v(vdd)))
let s_switch_p_pass_hold_gd = vecmax(abs(v(xdut.xcore.on) - v(xdut.xcore.xswitch_p.pass_gate)))
let s_switch_p_charge_gs = vecmax(abs(v(xdut.xcore.xswitch_p.charge_gate) - v(xdut.xcore.xswitch_p.boost_top)))
let s_switch_p_charge_gd = vecmax(abs(v(xdut.xcore.xswitch_p.charge_gate) - v(vdd)))
let s_switch_p_charge_on_gs = vecmax(abs(v(xdut.xcore.xswitch_p.follow_gate) - v(xdut.xcore.xswitch_p.boost_top)))
let s_switch_p_charge_on_gd = vecmax(abs(v(xdut.xcore.xswitch_p.follow_gate) - v(xdut.xcore.xswitch_p.charge_gate)))
let s_switch_p_charge_guard_gs = vecmax(abs(v(vdd) - v(xdut.xcore.xswitch_p.charge_tail)))
let s_switch_p_charge_guard_gd = vecmax(abs(v(vdd) - v(xdut.xcore.xswitch_p.charge_gate)))
let s_switch_p_charge_off_gs = vecmax(abs(v(xdut.xcore.late) - v(xdut.xcore.xswitch_p.boost_bottom)))
let s_switch_p_charge_off_gd = vecmax(abs(v(xdut.xcore.late) - v(xdut.xcore.xswitch_p.charge_tail)))
let s_switch_p_follow_track_gs = vecmax(abs(v(xdut.xcore.follow) - v(xdut.xcore.xswitch_p.boost_bottom)))
let s_switch_p_follow_track_gd = vecmax(abs(v(xdut.xcore.follow) - v(xdut.xcore.xswitch_p.follow_gate)))
let s_switch_p_follow_hold_gs = vecmax(abs(v(xdut.xcore.follow) - v(vdd)))
let s_switch_p_follow_hold_gd = vecmax(abs(v(xdut.xcore.follow) - v(xdut.xcore.xswitch_p.follow_gate)))
let s_switch_p_protect_gs = vecmax(abs(v(vdd) - v(xdut.xcore.off)))
let s_switch_p_protect_gd = vecmax(abs(v(vdd) - v(xdut.xcore.gatep)))

* switch n
let s_switch_n_sample_gs = vecmax(abs(v(xdut.xcore.gaten) - v(inn)))
let s_switch_n_sample_gd = vecmax(abs(v(xdut.xcore.gaten) - v(topn)))
let s_switch_n_tie_gs = vecmax(abs(v(xdut.xcore.gaten) - v(xdut.xcore.xswitch_n.boost_bottom)))
let s_switch_n_tie_gd = vecmax(abs(v(xdut.xcore.gaten) - v(inn)))
let s_switch_n_ground_gs = vecmax(abs(v(xdut.xcore.late)))
let s_switch_n_ground_gd = vecmax(abs(v(xdut.xcore.late) - v(xdut.xcore.xswitch_n.boost_bottom)))
let s_switch_n_turn_on_gs = vecmax(abs(v(xdut.xcore.xswitch_n.pass_gate) - v(xdut.xcore.xswitch_n.boost_top)))
let s_switch_n_turn_on_gd = vecmax(abs(v(xdut.xcore.xswitch_n.pass_gate) - v(xdut.xcore.gaten)))
let s_switch_n_pass_track_gs = vecmax(abs(v(xdut.xcore.on) - v(xdut.xcore.xswitch_n.boost_bottom)))
let s_switch_n_pass_track_gd = vecmax(abs(v(xdut.xcore.on) - v(xdut.xcore.xswitch_n.pass_gate)))
let s_switch_n_pass_hold_gs = vecmax(abs(v(xdut.xcore.on) - v(vdd)))
let s_switch_n_pass_hold_gd = vecmax(abs(v(xdut.xcore.on) - v(xdut.xcore.xswitch_n.pass_gate)))
let s_switch_n_charge_gs = vecmax(abs(v(xdut.xcore.xswitch_n.charge_gate) - v(xdut.xcore.xswitch_n.boost_top)))
let s_switch_n_charge_gd = vecmax(abs(v(xdut.xcore.xswitch_n.charge_gate) - v(vdd)))
let s_switch_n_charge_on_gs = vecmax(abs(v(xdut.xcore.xswitch_n.follow_gate) - v(xdut.xcore.xswitch_n.boost_top)))
let s_switch_n_charge_on_gd = vecmax(abs(v(xdut.xcore.xswitch_n.follow_gate) - v(xdut.xcore.xswitch_n.charge_gate)))
let s_switch_n_charge_guard_gs = vecmax(abs(v(vdd) - v(xdut.xcore.xswitch_n.charge_tail)))
let s_switch_n_charge_guard_gd = vecmax(abs(v(vdd) - v(xdut.xcore.xswitch_n.charge_gate)))
let s_switch_n_charge_off_gs = vecmax(abs(v(xdut.xcore.late) - v(xdut.xcore.xswitch_n.boost_bottom)))
let s_switch_n_charge_off_gd = vecmax(abs(v(xdut.xcore.late) - v(xdut.xcore.xswitch_n.charge_tail)))
let s_switch_n_follow_track_gs = vecmax(abs(v(xdut.xcore.follow) - v(xdut.xcore.xswitch_n.boost_bottom)))
let s_switch_n_follow_track_gd = vecmax(abs(v(xdut.xcore.follow) - v(xdut.xcore.xswitch_n.follow_gate)))
let s_switch_n_follow_hold_gs = vecmax(abs(v(xdut.xcore.follow) - v(vdd)))
let s_switch_n_follow_hold_gd = vecmax(abs(v(xdut.xcore.follow) - v(xdut.xcore.xswitch_n.follow_gate)))
let s_switch_n_protect_gs = vecmax(abs(v(vdd) - v(xdut.xcore.off)))
let s_switch_n_protect_gd = vecmax(abs(v(vdd) - v(xdut.xcore.gaten)))

* find the worst device
let worst_v = 0
set worst = none
foreach device driver_gate_pu1_gs driver_gate_pu1_gd driver_gate_pu2_gs driver_gate_pu2_gd driver_gate_pd1_gs driver_gate_pd1_gd driver_gate_pd2_gs driver_gate_pd2_gd driver_seq_pu_gs driver_seq_pu_gd driver_seq_pd_gs driver_seq_pd_gd driver_clock_pu_gs driver_clock_pu_gd driver_clock_pd_gs driver_clock_pd_gd driver_track_pu1_gs driver_track_pu1_gd driver_track_pu2_gs driver_track_pu2_gd driver_track_pd1_gs driver_track_pd1_gd driver_track_pd2_gs driver_track_pd2_gd driver_stage1_pu_gs driver_stage1_pu_gd driver_stage1_pd_gs driver_stage1_pd_gd driver_stage2_pu_gs driver_stage2_pu_gd driver_stage2_pd_gs driver_stage2_pd_gd driver_stage3_pu_gs driver_stage3_pu_gd driver_stage3_pd_gs driver_stage3_pd_gd driver_stage4_pu_gs driver_stage4_pu_gd driver_stage4_pd_gs driver_stage4_pd_gd driver_off_pd_gs driver_off_pd_gd driver_off_pu_gs driver_off_pu_gd driver_delay1_pu_gs driver_delay1_pu_gd driver_delay1_pd_gs driver_delay1_pd_gd driver_delay2_pu_gs driver_delay2_pu_gd driver_delay2_pd_gs driver_delay2_pd_gd driver_follow_pu1_gs driver_follow_pu1_gd driver_follow_pu2_gs driver_follow_pu2_gd driver_follow_pd1_gs driver_follow_pd1_gd driver_follow_pd2_gs driver_follow_pd2_gd driver_on_pu1_gs driver_on_pu1_gd driver_on_pu2_gs driver_on_pu2_gd driver_on_pd1_gs driver_on_pd1_gd driver_on_pd2_gs driver_on_pd2_gd driver_late_pu1_gs driver_late_pu1_gd driver_late_pu2_gs driver_late_pu2_gd driver_late_pd1_gs driver_late_pd1_gd driver_late_pd2_gs driver_late_pd2_gd
  if s_$device > worst_v
    let worst_v = s_$device
    set worst = $device
  end
end
foreach device switch_p_sample_gs switch_p_sample_gd switch_p_tie_gs switch_p_tie_gd switch_p_ground_gs switch_p_ground_gd switch_p_turn_on_gs switch_p_turn_on_gd switch_p_pass_track_gs switch_p_pass_track_gd switch_p_pass_hold_gs switch_p_pass_hold_gd switch_p_charge_gs switch_p_charge_gd switch_p_charge_on_gs switch_p_charge_on_gd switch_p_charge_guard_gs switch_p_charge_guard_gd switch_p_charge_off_gs switch_p_charge_off_gd switch_p_follow_track_gs switch_p_follow_track_gd switch_p_follow_hold_gs switch_p_follow_hold_gd switch_p_protect_gs switch_p_protect_gd
  if s_$device > worst_v
    let worst_v = s_$device
    set worst = $device
  end
end
foreach device switch_n_sample_gs switch_n_sample_gd switch_n_tie_gs switch_n_tie_gd switch_n_ground_gs switch_n_ground_gd switch_n_turn_on_gs switch_n_turn_on_gd switch_n_pass_track_gs switch_n_pass_track_gd switch_n_pass_hold_gs switch_n_pass_hold_gd switch_n_charge_gs switch_n_charge_gd switch_n_charge_on_gs switch_n_charge_on_gd switch_n_charge_guard_gs switch_n_charge_guard_gd switch_n_charge_off_gs switch_n_charge_off_gd switch_n_follow_track_gs switch_n_follow_track_gd switch_n_follow_hold_gs switch_n_follow_hold_gd switch_n_protect_gs switch_n_protect_gd
  if s_$device > worst_v
    let worst_v = s_$device
    set worst = $device
  end
end
if worst_v = 0
  echo "stress: no device voltage was read"
  quit 1
end

* print the margin below vdd, and the worst device under its own name
let stress_margin_mv = (@vdd[dc] - worst_v) * 1e3
print stress_margin_mv
let peak_mv_$worst = worst_v * 1e3
print peak_mv_$worst
.endc

.end
