Taulis bias applied before test mode and kept after it
.include {header}
.include {netlist}
.include {macro}
.include {loads}

* supplies
Vdd vdd 0 {vdd}
Vcmp vcmp 0 1.8
Vcmp_bias vcmp_bias 0 0.6

* inputs through 50 ohm
Vinp inp_source 0 0.75
Rinp inp_source inp 50
Vinn inn_source 0 0.15
Rinn inn_source inn 50

* Run the clock in three bursts of eight cycles, only where the sequencer must see
* test_en change, so that the supply current is read with the clock stopped.
Vclk_reset clk_reset 0 pulse(0 {vdd} 0 100p 100p 1.4n 5n 8)
Vclk_enter clk_enter clk_reset pulse(0 {vdd} 100n 100p 100p 1.4n 5n 8)
Vclk_leave clk_source clk_enter pulse(0 {vdd} 200n 100p 100p 1.4n 5n 8)
Rclk clk_source clk 50

* reset released at 10 ns, test mode from 100 ns to 200 ns
Ven en_source 0 {vdd}
Ren en_source en 50
Vrst rst_source 0 pwl(0 0 10n 0 10.1n {vdd})
Rrst rst_source rst_n 50
Vtest test_source 0 pwl(0 0 100n 0 100.1n {vdd} 200n {vdd} 200.1n 0)
Rtest test_source test_en 50
Vstart start_source 0 0
Rstart start_source start 50
Vside side_source 0 0
Rside side_source side 50
Vhold_exp2 hold_exp2_source 0 0
Rhold_exp2 hold_exp2_source hold_exp2 50
Vhold_exp1 hold_exp1_source 0 0
Rhold_exp1 hold_exp1_source hold_exp1 50
Vhold_exp0 hold_exp0_source 0 0
Rhold_exp0 hold_exp0_source hold_exp0 50
Vcal cal_source 0 0
Rcal cal_source cal 50

* tester: bias from 50 ns to 350 ns and pin load
Iibias ibias 0 pwl(0 0 50n 0 50.1n 5u 350n 5u 350.1n 0)
Ctester atest 0 5p

* macro, bottom plates held at vss by the DAC driver stand-ins
Xdut vdd 0 inp inn topp topn botp6 botp5 botp4 botp3 botp2 botp1 botp0 botn6 botn5 botn4 botn3 botn2 botn1 botn0
+ clk en test_en start side hold_exp2 hold_exp1 hold_exp0 rst_n busy ibias atest cal taulis

* comparator input pair on both held nodes
Xcmp topp topn vcmp vcmp_bias 0 taulis_cmp_load

* DAC driver stand-ins on both arrays' bottom plates
Xdacp botp6 botp5 botp4 botp3 botp2 botp1 botp0 vdd 0 taulis_dac_load
Xdacn botn6 botn5 botn4 botn3 botn2 botn1 botn0 vdd 0 taulis_dac_load

.control
set num_threads=1
set numdgt=10
save v(ibias) v(atest) vdd#branch
tran 100p 450n

* measure early, bias on and test_en low, clock stopped
meas tran ibias_early_pin_v min v(ibias) from=70n to=95n
meas tran early_current avg vdd#branch from=70n to=95n
let ibias_early_supply_ua = abs(early_current) * 1e6

* measure late, bias kept after test_en fell, clock stopped
meas tran ibias_late_pin_v min v(ibias) from=300n to=345n
meas tran late_current avg vdd#branch from=300n to=345n
let ibias_late_supply_ua = abs(late_current) * 1e6

* measure after the bias is removed
meas tran idle_current avg vdd#branch from=400n to=445n
let ibias_removed_supply_ua = abs(idle_current) * 1e6

print ibias_early_pin_v
print ibias_early_supply_ua
print ibias_late_pin_v
print ibias_late_supply_ua
print ibias_removed_supply_ua
.endc

.end
