Taulis wake-up from discharged top plates with cal high from the start
.include ../ip/taulis.spice
.include ../ip/taulis_logic.spice
.include loads.spice
.include fixture.spice

* input at positive full scale
Vinp inp_source 0 0.75
Vinn inn_source 0 0.15
Rinp inp_source inp 50
Rinn inn_source inn 50

* Raise en 0.15 ns before the clock falls in period 4, so the first track pulse is a runt,
* as the wake bench does. The request register is released from the third sampling edge
* after en rises, so edges 1 to 3 are tracks and the first zero-input sample is edge 4.
Ven en_source 0 pulse(0 {vdd} 21.35n 100p 100p 1u 2u)
Ren en_source en 50

* zero-input sample requested from the start, test logic idle
Vhigh high 0 {vdd}
Vlow low 0 0
Rrst high rst_n 50
Rtest low test_en 50
Rstart low start 50
Rside low side 50
Rexp2 low hold_exp2 50
Rexp1 low hold_exp1 50
Rexp0 low hold_exp0 50
Rcal high cal 50
Ibias ibias 0 0

* top plates discharged by a long power-down
.ic v(topp)=0 v(topn)=0

.control
set num_threads=1
save v(topp) v(topn)
* Cap the step at 100 ps, as the wake bench does.
tran 10p 52n 0 100p

* read each edge after en 0.2 ns before the next track
* linearize puts the nodes on the 10 ps grid of tstep, so each read instant is an index.
let held = v(topp) - v(topn)
let common = (v(topp) + v(topn)) / 2
linearize held common
let edges = 6
let held_v = vector(edges)
let common_v = vector(edges)
let first_period = 4
let k = 0
while k < edges
  let index = floor(((first_period + k) * period + read_instant) / 10e-12 + 0.5)
  let held_v[k] = held[index]
  let common_v[k] = common[index]
  let edge = k + 1
  let held_mv = held_v[k] * 1e3
  let common_mv = common_v[k] * 1e3
  echo "zero_wake: edge $&edge held at $&held_mv mV, common mode $&common_mv mV"
  let k = k + 1
end

* Edges 2 and 3 are whole tracks of the full-scale input, and edges 4 to 6 zero-input
* samples. Any other order is a fault of the request's release.
if held_v[1] < 0.5 or held_v[2] < 0.5
  echo "zero_wake: edge 2 or 3 is not a full-scale sample"
  quit 1
end
if abs(held_v[3]) > 0.1 or abs(held_v[4]) > 0.1 or abs(held_v[5]) > 0.1
  echo "zero_wake: edges 4 to 6 are not all zero-input samples"
  quit 1
end

* the first zero-input sample, and its common mode beside the normal sample before it
let zero_wake_mv = abs(held_v[3]) * 1e3
let zero_wake_common_v = common_v[3]
let normal_common_v = common_v[2]
print zero_wake_mv zero_wake_common_v normal_common_v
.endc

.end
