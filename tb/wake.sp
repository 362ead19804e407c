Taulis wake-up from power-down with the clock running
.include ../ip/taulis.spice
.include ../ip/taulis_logic.spice
.include loads.spice
.include fixture.spice

* input at positive full scale
Vinp inp_source 0 0.75
Vinn inn_source 0 0.15
Rinp inp_source inp 50
Rinn inn_source inn 50

* Raise en 0.15 ns before the clock falls in period 4, so the first track pulse is a runt
* that cannot settle and edge 1 is that runt. Where a slow corner swallows the runt, the
* count runs one edge early, which is the stricter reading.
Ven en_source 0 pulse(0 {vdd} 21.35n 100p 100p 1u 2u)
Ren en_source en 50

* test logic idle
Vhigh high 0 {vdd}
Vlow low 0 0
Rrst high rst_n 50
Rtest low test_en 50
Rstart low start 50
Rside low side 50
Rexp2 low hold_exp2 50
Rexp1 low hold_exp1 50
Rexp0 low hold_exp0 50
Rcal low cal 50
Ibias ibias 0 0

* held nodes left at negative full scale
.ic v(topp)=0.15 v(topn)=0.75

.control
set num_threads=1
save v(topp) v(topn)
* Cap the step at 100 ps. The reads below take a 10 ps grid from tstep, and a 10 ps cap
* gave the drawn macro, whose sequencer runs as transistors, eight times the time points.
tran 10p 82n 0 100p

* read each edge after en 0.2 ns before the next track
* linearize puts held on the 10 ps grid of tstep, so each read instant is an index.
let held = v(topp) - v(topn)
linearize held
let edges = 12
let values = vector(edges)
let first_period = 4
let k = 0
while k < edges
  let values[k] = held[floor(((first_period + k) * period + read_instant) / 10e-12 + 0.5)]
  let k = k + 1
end

* judge against the twelfth edge
let steady = values[edges - 1]
let wake_error_mv = abs(values[2] - steady) * 1e3
let first_settled_edge = 0
let k = 0
while k < edges
  if abs(values[k] - steady) <= 4.7e-3
    let first_settled_edge = k + 1
    break
  end
  let k = k + 1
end

* list every edge
let k = 0
while k < edges
  let edge = k + 1
  let held_mv = values[k] * 1e3
  echo "wake: edge $&edge held at $&held_mv mV"
  let k = k + 1
end
print wake_error_mv
print first_settled_edge
.endc

.end
