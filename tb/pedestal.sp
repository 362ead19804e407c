Taulis differential pedestal at mid-scale
.include ../ip/taulis.spice
.include loads.spice

* supplies
Vdd vdd 0 {vdd}
Vcmp vcmp 0 1.8
Vbias vbias 0 0.6

* both inputs at the common mode
Vmid mid 0 0.45
Rinp mid inp 50
Rinn mid inn 50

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

* macro, bottom plates held at vss by the DAC driver stand-ins
Xdut vdd 0 inp inn topp topn botp6 botp5 botp4 botp3 botp2 botp1 botp0 botn6 botn5 botn4 botn3 botn2 botn1 botn0
+ clk en test_en start side hold_exp2 hold_exp1 hold_exp0 rst_n busy ibias atest taulis

* comparator input pair on both held nodes
Xcmp topp topn vcmp vbias 0 taulis_cmp_load

* DAC driver stand-ins on both arrays' bottom plates
Xdacp botp6 botp5 botp4 botp3 botp2 botp1 botp0 vdd 0 taulis_dac_load
Xdacn botn6 botn5 botn4 botn3 botn2 botn1 botn0 vdd 0 taulis_dac_load

.control
set num_threads=1
save v(topp) v(topn)
tran 10p 19.9n 0 10p

* read the held levels 0.2 ns before the fifth track edge
let held_p_v = -1
let held_n_v = -1
meas tran held_p_v find v(topp) at=19.8n
meas tran held_n_v find v(topn) at=19.8n
if held_p_v = -1
  echo "pedestal: measure of topp failed"
  quit 1
end
if held_n_v = -1
  echo "pedestal: measure of topn failed"
  quit 1
end
let pedestal_mv = (held_p_v - held_n_v) * 1e3
print pedestal_mv
print held_p_v
.endc

.end
