Taulis buffer DC linearity and headroom

.include ../ip/taulis_buffer.spice
.include loads.spice

* supplies
Vdd vdd 0 {vdd}
Vcmp vcmp 0 1.8
Vcmp_bias vcmp_bias 0 0.6

* inputs through 50 ohm
Vin in 0 0.45
Rin in topp 50
Vref ref 0 0.45
Rref ref topn 50
Ven en_src 0 {vdd}
Ren en_src en 50
Vbuf_en buf_en_src 0 {vdd}
Rbuf_en buf_en_src buf_en 50
Rpre pre 0 50
Rsel_p sel_p 0 50
Rsel_n sel_n 0 50
Iibias ibias 0 5u

Xbuf vdd 0 topp topn ibias atest en buf_en pre sel_p sel_n taulis_buffer
Xload topp topn vcmp vcmp_bias 0 taulis_cmp_load

* replica of the P side's current source, for its vdsat
* The extracted buffer's devices are renumbered, so the source itself cannot be probed.
* A device of the same size on vdd, with its gate and drain copied from the source's,
* sits at the same operating point and loads neither node.
Ereplica_gate replica_gate 0 xbuf.bias 0 1
Ereplica_drain replica_drain 0 xbuf.srcp 0 1
Xreplica replica_drain replica_gate vdd vdd sky130_fd_pr__pfet_01v8 w=60 l=0.5 nf=6 ad=8.7 as=11.6 pd=61.74 ps=82.32

.control
set num_threads=1
save v(vdd) v(topp) v(xbuf.srcp) @m.xreplica.msky130_fd_pr__pfet_01v8[vdsat]
dc vin 0.15 0.75 0.005

* two-point fit of the follower output over the sweep
let vin_sweep = v(topp)
let vout = v(xbuf.srcp)
let last = length(vout) - 1
let slope = (vout[last] - vout[0]) / (vin_sweep[last] - vin_sweep[0])
let line = vout[0] + slope * (vin_sweep - vin_sweep[0])
let dc_residual_mv = vecmax(abs(vout - line)) * 1000
print dc_residual_mv

* current source margin at the top of the range
let vdsat = @m.xreplica.msky130_fd_pr__pfet_01v8[vdsat]
let vds = v(vdd)[last] - vout[last]
let headroom_mv = (vds - abs(vdsat[last])) * 1000
print headroom_mv
.endc
.end
