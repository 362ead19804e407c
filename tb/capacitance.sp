Taulis held-node and buffer input capacitance
.include {header}
.include {netlist}
.include {loads}

* supplies
Vdd vdd 0 {vdd}
Vcmp vcmp 0 1.8
Vcmp_bias vcmp_bias 0 0.6

* core in hold with the clock low, buffer controls from the bench
Vclk clk 0 0
Ven en 0 {vdd}
Vtrack track_en 0 {vdd}
Vinp inp 0 0.45
Vinn inn 0 0.45
Vbuf_en buf_en 0 0
Vlow low 0 0
Iibias ibias 0 5u
Ctester atest 0 5p
* no zero-input period
Vzero zero 0 0
Xcore vdd 0 inp inn topp topn botp6 botp5 botp4 botp3 botp2 botp1 botp0 botn6 botn5 botn4 botn3 botn2 botn1 botn0
+ clk en track_en clk_seq zero taulis_core
Xbuffer vdd 0 topp topn ibias atest en buf_en low low low taulis_buffer

* comparator input pair on both held nodes
Xcmp topp topn vcmp vcmp_bias 0 taulis_cmp_load

* DAC driver stand-ins on both arrays' bottom plates
Xdacp botp6 botp5 botp4 botp3 botp2 botp1 botp0 vdd 0 taulis_dac_load
Xdacn botn6 botn5 botn4 botn3 botn2 botn1 botn0 vdd 0 taulis_dac_load

* held node biased through 1 Gohm, driven by a unit AC current
Vhold hold_bias 0 0.45
Rhold_p hold_bias topp 1g
Rhold_n hold_bias topn 1g
Iprobe 0 topp dc 0 ac 1

* buffer alone, input driven by a unit AC voltage
Vin_alone in_alone 0 0.45 ac 1
Vbuf_alone buf_alone 0 0
Iibias_alone ibias_alone 0 5u
Xalone vdd 0 in_alone topn_alone ibias_alone atest_alone en buf_alone low low low taulis_buffer
Vtopn_alone topn_alone 0 0.45
Catest_alone atest_alone 0 5p

.control
set num_threads=1
set numdgt=10
let omega = 2 * pi * 1e6

* measure the held node with the buffer off
ac lin 1 1meg 1meg
let c_hold_ff = imag(1 / v(topp)) / omega * 1e15
print c_hold_ff

* measure it again with the buffer on
alter vbuf_en dc = {vdd}
ac lin 1 1meg 1meg
let c_hold_on_ff = imag(1 / v(topp)) / omega * 1e15
print c_hold_on_ff

* step the buffer's input over the range, buffer off
alter vbuf_alone dc = 0
alter vin_alone dc = 0.15
ac lin 1 1meg 1meg
let c_buffer_off_015 = imag(-i(vin_alone)) / omega * 1e15
print c_buffer_off_015
alter vin_alone dc = 0.45
ac lin 1 1meg 1meg
let c_buffer_off_045 = imag(-i(vin_alone)) / omega * 1e15
print c_buffer_off_045
alter vin_alone dc = 0.75
ac lin 1 1meg 1meg
let c_buffer_off_075 = imag(-i(vin_alone)) / omega * 1e15
print c_buffer_off_075

* step it again with the buffer on
alter vbuf_alone dc = {vdd}
alter vin_alone dc = 0.15
ac lin 1 1meg 1meg
let c_buffer_on_015 = imag(-i(vin_alone)) / omega * 1e15
print c_buffer_on_015
alter vin_alone dc = 0.45
ac lin 1 1meg 1meg
let c_buffer_on_045 = imag(-i(vin_alone)) / omega * 1e15
print c_buffer_on_045
alter vin_alone dc = 0.75
ac lin 1 1meg 1meg
let c_buffer_on_075 = imag(-i(vin_alone)) / omega * 1e15
print c_buffer_on_075
.endc

.end
