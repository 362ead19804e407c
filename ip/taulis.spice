* Taulis track-and-hold macro
.include taulis_core.spice
.include taulis_buffer.spice
.include taulis_logic.spice

.subckt taulis vdd vss inp inn topp topn
+ botp6 botp5 botp4 botp3 botp2 botp1 botp0
+ botn6 botn5 botn4 botn3 botn2 botn1 botn0
+ clk en test_en start side hold_exp2 hold_exp1 hold_exp0 rst_n busy ibias atest

* switches, driver and arrays
Xcore vdd vss inp inn topp topn
+ botp6 botp5 botp4 botp3 botp2 botp1 botp0
+ botn6 botn5 botn4 botn3 botn2 botn1 botn0
+ clk en track_en clk_seq taulis_core

* test buffer on both held nodes
Xbuffer vdd vss topp topn ibias atest en buf_en pre sel_p sel_n taulis_buffer

* hold-extend sequencer
Xlogic vdd vss clk_seq rst_n en test_en start side hold_exp2 hold_exp1 hold_exp0
+ busy track_en buf_en pre sel_p sel_n taulis_logic

.ends taulis
