Taulis model block deck at one held level
.include {header}
.include {netlist}
.include {loads}

* held level of the P side, the N side mirrored about the common mode
.param level = {level}
.param other = {other}

* supplies
Vdd vdd 0 {vdd}
Vcmp vcmp 0 1.8
Vbias vbias 0 0.6

* Each period has its own measurement:
*   1 and 2  P input stepped by 100 mV up and down in the hold, N input still
*   3 and 4  N input stepped the same way, P input still (own and cross coupling)
*   5        current step in the track (on-resistance), bottom-plate step and charge in the hold
*   6 and 7  input ramps up and down through the level at the sampling instant
* The clock rises at the start of each 5 ns period, falls at 1.55 ns, and the
* switches open about 2.2 ns into the period at tt.
Vinp inp_source 0 pwl(0 {level} 8.1n {level} 8.2n {level + 0.1} 10n {level + 0.1} 10.1n {level}
+ 13.1n {level} 13.2n {level - 0.1} 15n {level - 0.1} 15.1n {level}
+ 30n {level} 30.1n {level - 0.15} 31.2n {level - 0.15} 32.6n {level + 0.06}
+ 35n {level + 0.06} 35.1n {level + 0.15} 36.2n {level + 0.15} 37.6n {level - 0.06})
Vinn inn_source 0 pwl(0 {other} 18.1n {other} 18.2n {other + 0.1} 20n {other + 0.1} 20.1n {other}
+ 23.1n {other} 23.2n {other - 0.1} 25n {other - 0.1} 25.1n {other}
+ 30n {other} 30.1n {other + 0.15} 31.2n {other + 0.15} 32.6n {other - 0.06}
+ 35n {other - 0.06} 35.1n {other - 0.15} 36.2n {other - 0.15} 37.6n {other + 0.06})
Rinp inp_source inp 50
Rinn inn_source inn 50

* on-resistance probe, 100 uA into each held node late in the fifth track
Iprobe_p 0 topp pwl(0 0 26.35n 0 26.37n 100u 26.8n 100u 26.82n 0)
Iprobe_n 0 topn pwl(0 0 26.35n 0 26.37n 100u 26.8n 100u 26.82n 0)

* capacitance probe, 10 fC into each held node in the fifth hold
Icharge_p 0 topp pwl(0 0 28.7n 0 28.72n 50u 28.9n 50u 28.92n 0)
Icharge_n 0 topn pwl(0 0 28.7n 0 28.72n 50u 28.9n 50u 28.92n 0)

* bottom-plate return, stepped by 10 mV in the fifth hold
Vreturn return 0 pwl(0 0 28n 0 28.1n 10m 29.7n 10m 29.8n 0)

* sample clock, core enabled
Vclk clk_source 0 pulse(0 {vdd} 0 100p 100p 1.4n 5n)
Rclk clk_source clk 50
Vhigh high 0 {vdd}

* core with its next stages: comparator pair, test buffer off, DAC driver stand-ins
* no zero-input period
Vzero zero 0 0
Xdut vdd 0 inp inn topp topn botp6 botp5 botp4 botp3 botp2 botp1 botp0 botn6 botn5 botn4 botn3 botn2 botn1 botn0
+ clk high high clk_seq zero taulis_core
Xcmp topp topn vcmp vbias 0 taulis_cmp_load
Vlow low 0 0
Ibias ibias 0 0
Ctester atest 0 5p
Xbuffer vdd 0 topp topn ibias atest high low low low low taulis_buffer
Xdacp botp6 botp5 botp4 botp3 botp2 botp1 botp0 vdd return taulis_dac_load
Xdacn botn6 botn5 botn4 botn3 botn2 botn1 botn0 vdd return taulis_dac_load

* same tolerance as the tb
.option reltol=1e-4

.control
set num_threads=1
set numdgt=10
save v(topp) v(topn) v(inp) v(inn)
tran 10p 40n 0 10p

* hold coupling, both held nodes before and after each input step
meas tran p_inp_up_before find v(topp) at=8.0n
meas tran n_inp_up_before find v(topn) at=8.0n
meas tran p_inp_up_after find v(topp) at=9.8n
meas tran n_inp_up_after find v(topn) at=9.8n
meas tran p_inp_down_before find v(topp) at=13.0n
meas tran n_inp_down_before find v(topn) at=13.0n
meas tran p_inp_down_after find v(topp) at=14.8n
meas tran n_inp_down_after find v(topn) at=14.8n
meas tran p_inn_up_before find v(topp) at=18.0n
meas tran n_inn_up_before find v(topn) at=18.0n
meas tran p_inn_up_after find v(topp) at=19.8n
meas tran n_inn_up_after find v(topn) at=19.8n
meas tran p_inn_down_before find v(topp) at=23.0n
meas tran n_inn_down_before find v(topn) at=23.0n
meas tran p_inn_down_after find v(topp) at=24.8n
meas tran n_inn_down_after find v(topn) at=24.8n

* on-resistance, drop across each switch before and with the probe current
let p_drop = v(topp) - v(inp)
let n_drop = v(topn) - v(inn)
meas tran p_drop_before find p_drop at=26.3n
meas tran n_drop_before find n_drop at=26.3n
meas tran p_drop_with find p_drop at=26.75n
meas tran n_drop_with find n_drop at=26.75n

* bottom-plate share and held-node charge
meas tran p_return_before find v(topp) at=27.9n
meas tran n_return_before find v(topn) at=27.9n
meas tran p_return_after find v(topp) at=28.6n
meas tran n_return_after find v(topn) at=28.6n
meas tran p_charge_after find v(topp) at=29.6n
meas tran n_charge_after find v(topn) at=29.6n

* held values of the ramps, read as the tb reads its samples
meas tran p_ramp_up find v(topp) at=34.8n
meas tran n_ramp_up find v(topn) at=34.8n
meas tran p_ramp_down find v(topp) at=39.8n
meas tran n_ramp_down find v(topn) at=39.8n
.endc

.end
