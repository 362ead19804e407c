Taulis held-node droop over a 32-cycle test-mode hold

.include ../ip/taulis.spice
.include ../ip/taulis_logic.spice
.include loads.spice
.include fixture.spice

* Sample at positive full scale on the falling edge near 181.55 ns, then swap the
* inputs to negative full scale 2 ns into the hold.
Vinp inp_source 0 pwl(0 0.75 183.5n 0.75 184.5n 0.15)
Vinn inn_source 0 pwl(0 0.15 183.5n 0.15 184.5n 0.75)
Rinp inp_source inp 50
Rinn inn_source inn 50

* test mode at k = 5 from 20 ns, start at 170 ns once the buffer is biased
Vhigh high 0 {vdd}
Vlow low 0 0
Vvalid valid 0 pwl(0 0 20n 0 20.1n {vdd})
Vstart start_source 0 pwl(0 0 170n 0 170.1n {vdd})
Ren valid en 50
Rtest valid test_en 50
Rrst high rst_n 50
Rstart start_source start 50
Rside low side 50
Rexp2 high hold_exp2 50
Rexp1 low hold_exp1 50
Rexp0 high hold_exp0 50
Rcal low cal 50
Ibias ibias 0 pwl(0 0 20n 0 20.1n 5u)

.control
set num_threads=1
save v(topp) v(topn) v(busy)
tran 50p 350n

* hold from the sampling edge to the next track, 32 cycles and 3.5 ns later
let held_start = -1
let held_end = -1
meas tran held_start when v(busy)=0.8 rise=1
meas tran held_end when v(busy)=0.8 fall=1
if held_start < 0 or held_end < 0
  echo "droop: busy did not frame a hold"
  quit 1
end
let hold_cycles = (held_end - held_start) / period
print hold_cycles

* held nodes 1 ns after the sampling edge and 0.1 ns before the next track
let first_time = held_start + 1n
let last_time = held_end + 3.2n
let first_p = -1
let first_n = -1
let last_p = -1
let last_n = -1
meas tran first_p find v(topp) at=$&first_time
meas tran first_n find v(topn) at=$&first_time
meas tran last_p find v(topp) at=$&last_time
meas tran last_n find v(topn) at=$&last_time
if first_p < 0 or first_n < 0 or last_p < 0 or last_n < 0
  echo "droop: a held-node measure failed"
  quit 1
end

* worse node and the sign of its change
let change_p = last_p - first_p
let change_n = last_n - first_n
let droop_mv = abs(change_p) * 1000
let droop_sign = change_p / abs(change_p)
if abs(change_n) > abs(change_p)
  let droop_mv = abs(change_n) * 1000
  let droop_sign = change_n / abs(change_n)
end
print change_p change_n
print droop_mv
print droop_sign
.endc

.end
