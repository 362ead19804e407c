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
* after en rises, so edges 1 to 3 are tracks and the first zero-input sample is edge 4, or
* edge 5 where a slow corner swallows the runt, in the switches and in the logic alike.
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
tran 10p 57n 0 100p

* read each edge after en 0.2 ns before the next track
* linearize puts the nodes on the 10 ps grid of tstep, so each read instant is an index.
let held = v(topp) - v(topn)
let common = (v(topp) + v(topn)) / 2
linearize held common
let edges = 7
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

* The first zero-input sample must follow two whole tracks of the full-scale input, come
* no earlier than edge 4, and be followed only by zero-input samples. Any other order is a
* fault of the request's release.
let first_zero = -1
let k = 1
while k < edges
  let before = k - 1
  if abs(held_v[k]) < 0.1 and held_v[before] > 0.5
    let first_zero = k
    break
  end
  let k = k + 1
end
if first_zero < 3
  echo "zero_wake: no zero-input sample after a whole track from edge 4 on"
  quit 1
end
let two_before = first_zero - 2
if held_v[two_before] < 0.5
  echo "zero_wake: the first zero-input sample does not follow two whole tracks"
  quit 1
end
let k = first_zero
while k < edges
  if abs(held_v[k]) > 0.1
    echo "zero_wake: a track follows the first zero-input sample with cal high"
    quit 1
  end
  let k = k + 1
end

* the first zero-input sample, and its common mode beside the normal sample before it
let zero_wake_edge = first_zero + 1
let zero_wake_mv = abs(held_v[first_zero]) * 1e3
let zero_wake_common_v = common_v[first_zero]
let one_before = first_zero - 1
let normal_common_v = common_v[one_before]
print zero_wake_edge zero_wake_mv zero_wake_common_v normal_common_v
.endc

.end
