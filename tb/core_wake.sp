Taulis core wake-up from power-down with the clock running
.include ../ip/taulis_core.spice
.include ../ip/taulis_buffer.spice
.include loads.spice

* supplies
Vdd vdd 0 {vdd}
Vcmp vcmp 0 1.8
Vbias vbias 0 0.6

* input at positive full scale
Vinp inp_source 0 0.75
Vinn inn_source 0 0.15
Rinp inp_source inp 50
Rinn inn_source inn 50

* sample clock, falling edge near 1.55 ns of each period
Vclk clk_source 0 pulse(0 {vdd} 0 100p 100p 1.4n 5n)
Rclk clk_source clk 50

* Raise en 0.15 ns before the clock falls in period 4, so the first track pulse is a runt
* that cannot settle and edge 1 is that runt. Where a slow corner swallows the runt, the
* count runs one edge early, which is the stricter reading.
Ven en_source 0 pulse(0 {vdd} 21.35n 100p 100p 1u 2u)
Ren en_source en 50

* track phase enabled, sequencer clock left to the core
Vtrack high 0 {vdd}
Rtrack high track_en 50

* core, bottom plates held at vss by the DAC driver stand-ins
* no zero-input period
Vzero zero 0 0
Xdut vdd 0 inp inn topp topn botp6 botp5 botp4 botp3 botp2 botp1 botp0 botn6 botn5 botn4 botn3 botn2 botn1 botn0
+ clk en track_en clk_seq zero taulis_core

* comparator input pair on both held nodes
Xcmp topp topn vcmp vbias 0 taulis_cmp_load

* test buffer's input on both held nodes, buffer off
Vlow low 0 0
Ibias ibias 0 0
Ctester atest 0 5p
Xbuffer vdd 0 topp topn ibias atest en low low low low taulis_buffer

* DAC driver stand-ins on both arrays' bottom plates
Xdacp botp6 botp5 botp4 botp3 botp2 botp1 botp0 vdd 0 taulis_dac_load
Xdacn botn6 botn5 botn4 botn3 botn2 botn1 botn0 vdd 0 taulis_dac_load

* held nodes left at negative full scale
.ic v(topp)=0.15 v(topn)=0.75

.control
set num_threads=1
save v(topp) v(topn)
tran 10p 82n 0 10p

* read each edge after en 0.2 ns before the next track
* linearize puts held on the 10 ps grid of tstep, so each read instant is an index.
let held = v(topp) - v(topn)
linearize held
let edges = 12
let values = vector(edges)
let first_period = 4
let k = 0
while k < edges
  let values[k] = held[floor(((first_period + k) * 5e-9 + 4.8e-9) / 10e-12 + 0.5)]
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
  echo "core_wake: edge $&edge held at $&held_mv mV"
  let k = k + 1
end
print wake_error_mv
print first_settled_edge
.endc

.end
