Taulis power-down current with the clock and input running

.include ../ip/taulis.spice
.include ../ip/taulis_logic.spice
.include loads.spice
.include fixture.spice

* full-scale differential input, 61 cycles in 128 samples
Vinp inp_source 0 sin(0.45 0.3 95.3125meg)
Vinn inn_source 0 sin(0.45 -0.3 95.3125meg)
Rinp inp_source inp 50
Rinn inn_source inn 50

* Test mode at k = 6 from 20 ns and start at 60 ns. en falls at 200 ns, in the middle
* of the read, and the tester's bias drops to 0 A with it. test_en stays high.
Vhigh high 0 {vdd}
Vlow low 0 0
Ven en_source 0 pwl(0 0 20n 0 20.1n {vdd} 200n {vdd} 200.1n 0)
Vtest test_source 0 pwl(0 0 20n 0 20.1n {vdd})
Vstart start_source 0 pwl(0 0 60n 0 60.1n {vdd})
Ren en_source en 50
Rtest test_source test_en 50
Rrst high rst_n 50
Rstart start_source start 50
Rside low side 50
Rexp2 high hold_exp2 50
Rexp1 high hold_exp1 50
Rexp0 low hold_exp0 50
Rcal high cal 50
Ibias ibias 0 pwl(0 0 20n 0 20.1n 5u 200n 5u 200.1n 0)

.control
set num_threads=1
save vdd#branch v(busy)
tran 50p 600n

* the read was under way when en fell
let busy_at_fall = -1
meas tran busy_at_fall find v(busy) at=199n
if busy_at_fall < 0.8
  echo "pdn: no read under way when en fell"
  quit 1
end

* supply current over 40 clock periods, from 200 ns after en falls
let supply_current = 1
meas tran supply_current avg vdd#branch from=400n to=600n
if supply_current = 1
  echo "pdn: supply current measure failed"
  quit 1
end
let pdn_current_ua = abs(supply_current) * 1e6
print pdn_current_ua
.endc

.end
