* Taulis track-and-hold macro
.include taulis_core.spice
.include taulis_buffer.spice

* The sequencer, taulis_logic, is not included here. Each configuration gives its own view
* of it: the co-simulation wrapper in the macro's benches, the routed cells in the drawn macro.

.subckt taulis vdd vss inp inn topp topn
+ botp6 botp5 botp4 botp3 botp2 botp1 botp0
+ botn6 botn5 botn4 botn3 botn2 botn1 botn0
+ clk en test_en start side hold_exp2 hold_exp1 hold_exp0 rst_n busy ibias atest cal
*.PININFO vdd:B vss:B inp:I inn:I topp:O topn:O
*.PININFO botp6:B botp5:B botp4:B botp3:B botp2:B botp1:B botp0:B
*.PININFO botn6:B botn5:B botn4:B botn3:B botn2:B botn1:B botn0:B
*.PININFO clk:I en:I test_en:I start:I side:I hold_exp2:I hold_exp1:I hold_exp0:I rst_n:I
*.PININFO busy:O ibias:I atest:O cal:I

* switches, driver and arrays
Xcore vdd vss inp inn topp topn
+ botp6 botp5 botp4 botp3 botp2 botp1 botp0
+ botn6 botn5 botn4 botn3 botn2 botn1 botn0
+ clk en track_en clk_seq zero taulis_core

* test buffer on both held nodes
Xbuffer vdd vss topp topn ibias atest en buf_en pre sel_p sel_n taulis_buffer

* hold-extend sequencer and zero-input request
Xlogic vdd vss clk_seq rst_n en test_en start side hold_exp2 hold_exp1 hold_exp0 cal
+ busy track_en buf_en pre sel_p sel_n zero taulis_logic

.ends taulis
