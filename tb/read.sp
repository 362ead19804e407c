Taulis test-pin read, side {side} at {level} V
.include {header}
.include {netlist}
.include {macro}
.include {loads}
.include {fixture}

* inputs through 50 ohm
Vinp inp_source 0 {level_p}
Rinp inp_source inp 50
Vinn inn_source 0 {level_n}
Rinn inn_source inn 50

* en and test_en valid with the bias, start after the read's delay
* Keep these steps as pwl sources. Equal pulse sources change the simulator's time
* steps, which moved one read by 18 uV.
Ven en_source 0 pwl(0 0 {valid} 0 {valid_end} {vdd})
Ren en_source en 50
Vtest_en test_en_source 0 pwl(0 0 {valid} 0 {valid_end} {vdd})
Rtest_en test_en_source test_en 50
Vrst_n rst_n_source 0 {vdd}
Rrst_n rst_n_source rst_n 50
Vstart start_source 0 pwl(0 0 {start} 0 {start_end} {vdd})
Rstart start_source start 50

* side and hold exponent
Vside side_source 0 {side_pin}
Rside side_source side 50
Vhold_exp2 hold_exp2_source 0 {hold_exp2}
Rhold_exp2 hold_exp2_source hold_exp2 50
Vhold_exp1 hold_exp1_source 0 {hold_exp1}
Rhold_exp1 hold_exp1_source hold_exp1 50
Vhold_exp0 hold_exp0_source 0 {hold_exp0}
Rhold_exp0 hold_exp0_source hold_exp0 50

* zero-input request, held from the start
Vcal cal_source 0 {cal_pin}
Rcal cal_source cal 50

* tester: bias sink, pin discharged
Iibias ibias 0 pwl(0 0 {valid} 0 {valid_end} 5u)
.ic v(atest)=0

.control
set num_threads=1
set numdgt=10
save v(atest) v(busy) v(topp) v(topn)
* Cap the step at 100 ps, which takes 28% of the time points and moves a read by tens
* of uV, inside the default tolerance's own error.
tran 50p {stop} 0 100p

* write the read for the timing plot
set wr_singlescale
set wr_vecnames
wrdata {name}.txt v(atest) v(busy) v(topp) v(topn)

* read the pin 1 ns before the gate opens, one cycle before busy falls
meas tran held_start when v(busy)=0.8 rise=last
meas tran held_end when v(busy)=0.8 fall=last
let read_time = held_end - 6n
meas tran read_v find v(atest) at=$&read_time
meas tran held_v find v(top{side}) at=$&read_time
print held_start
print held_end
print read_v
print held_v
.endc

.end
