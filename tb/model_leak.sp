Taulis model block deck for hold leakage and the bottom-plate return
.include {header}
.include {netlist}
.include {loads}

* supplies
Vdd vdd 0 {vdd}
Vcmp vcmp 0 1.8
Vbias vbias 0 0.6

* core in hold with the clock low, held nodes forced
Vclk clk 0 0
Vhigh high 0 {vdd}
Vinp inp 0 0.45
Vinn inn 0 0.45
Vtopp topp 0 0.45
Vtopn topn 0 0.45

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
Xdacp botp6 botp5 botp4 botp3 botp2 botp1 botp0 vdd 0 taulis_dac_load
Xdacn botn6 botn5 botn4 botn3 botn2 botn1 botn0 vdd 0 taulis_dac_load

* one DAC driver stand-in alone, its 32-unit group driven with 1 mV
Vreturn return 0 1m
Xreturn return open5 open4 open3 open2 open1 open0 vdd 0 taulis_dac_load

.control
set num_threads=1
set numdgt=10

* return resistance of the 32-unit group
op
let r_group6 = 1m / abs(i(vreturn))
print r_group6

* current that each held node loses, on a grid of held level and input
* The N side is set to the mirror image of the P side about the common mode, as a
* differential input leaves it, because each held node also sees the other input.
foreach held 0.15 0.45 0.75
  foreach input 0.15 0.45 0.75
    let held_mirror = 0.9 - $held
    let input_mirror = 0.9 - $input
    alter vtopp dc = $held
    alter vtopn dc = $&held_mirror
    alter vinp dc = $input
    alter vinn dc = $&input_mirror
    op
    let leak_p = i(vtopp)
    let leak_n = i(vtopn)
    echo "leak: held $held input $input p $&leak_p n $&leak_n"
  end
end
.endc

.end
