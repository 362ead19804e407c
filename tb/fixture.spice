* Supplies, clock and next stages around the macro

* clock period, and the read instant in each period, 0.2 ns before the next track
.csparam period=5n
.csparam read_instant=4.8n

* supplies
Vdd vdd 0 {vdd}
Vcmp vcmp 0 1.8
Vcmp_bias vcmp_bias 0 0.6

* sample clock, falling edge near 1.55 ns of each period
* Keep the period a number here. A parameter in its place is rounded by two ulp, which
* moves the simulator's time steps and the power-down current by 2%.
Vclk clk_source 0 pulse(0 {vdd} 0 100p 100p 1.4n 5n)
Rclk clk_source clk 50

* tester's pin load
Ctester atest 0 5p

* macro, bottom plates held at vss by the DAC driver stand-ins
Xdut vdd 0 inp inn topp topn botp6 botp5 botp4 botp3 botp2 botp1 botp0 botn6 botn5 botn4 botn3 botn2 botn1 botn0
+ clk en test_en start side hold_exp2 hold_exp1 hold_exp0 rst_n busy ibias atest cal taulis

* comparator input pair on both held nodes
Xcmp topp topn vcmp vcmp_bias 0 taulis_cmp_load

* DAC driver stand-ins on both arrays' bottom plates
Xdacp botp6 botp5 botp4 botp3 botp2 botp1 botp0 vdd 0 taulis_dac_load
Xdacn botn6 botn5 botn4 botn3 botn2 botn1 botn0 vdd 0 taulis_dac_load
