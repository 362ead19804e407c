Taulis differential pedestal at mid-scale
.include ../ip/taulis.spice
.include ../ip/taulis_logic.spice
.include loads.spice
.include fixture.spice

* both inputs at the common mode
Vmid mid 0 0.45
Rinp mid inp 50
Rinn mid inn 50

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
Rcal low cal 50
Ibias ibias 0 0

.control
set num_threads=1
save v(topp) v(topn)
tran 10p 19.9n 0 10p

* read the held levels in the fourth period, before the fifth track edge
let held_p_v = -1
let held_n_v = -1
let read_time = 3 * period + read_instant
meas tran held_p_v find v(topp) at=$&read_time
meas tran held_n_v find v(topn) at=$&read_time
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
