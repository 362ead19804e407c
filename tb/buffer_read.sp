Taulis buffer DC read of each held node at atest

.include ../ip/taulis_buffer.spice
.include loads.spice

* supplies
Vdd vdd 0 {vdd}
Vcmp vcmp 0 1.8
Vcmp_bias vcmp_bias 0 0.6

* held nodes through 50 ohm
Vtopp topp_source 0 0.45
Rtopp topp_source topp 50
Vtopn topn_source 0 0.45
Rtopn topn_source topn 50

* enables high, pre-charge off
Ven en_source 0 {vdd}
Ren en_source en 50
Vbuf_en buf_en_source 0 {vdd}
Rbuf_en buf_en_source buf_en 50
Rpre pre 0 50

* side select, 1 for P and 0 for N
Vside side 0 1
Bsel_p sel_p_source 0 v = v(side) * v(vdd)
Rsel_p sel_p_source sel_p 50
Bsel_n sel_n_source 0 v = (1 - v(side)) * v(vdd)
Rsel_n sel_n_source sel_n 50

* tester: 5 uA sunk from ibias, 5 pF on atest
Iibias ibias 0 5u
Catest atest 0 5p

Xbuf vdd 0 topp topn ibias atest en buf_en pre sel_p sel_n taulis_buffer
Xload topp topn vcmp vcmp_bias 0 taulis_cmp_load

* At the default reltol a DC point may stop 0.3 uV from its solution, which splits
* the figures of the two mirror-image sides. 1e-6 costs no more time.
.options reltol=1e-6

.control
set num_threads=1
save v(topp) v(topn) v(atest)

* sweep topp with sel_p high
dc vtopp 0.15 0.75 0.01
let last = length(v(topp)) - 1
let gain_p = (v(atest)[last] - v(atest)[0]) / (v(topp)[last] - v(topp)[0])
let line = v(atest)[0] + gain_p * (v(topp) - v(topp)[0])
let residual_p_mv = vecmax(abs(v(atest) - line)) * 1000
print gain_p residual_p_mv

* sweep topn with sel_n high
alter vside dc = 0
dc vtopn 0.15 0.75 0.01
let last = length(v(topn)) - 1
let gain_n = (v(atest)[last] - v(atest)[0]) / (v(topn)[last] - v(topn)[0])
let line = v(atest)[0] + gain_n * (v(topn) - v(topn)[0])
let residual_n_mv = vecmax(abs(v(atest) - line)) * 1000
print gain_n residual_n_mv

* worse side
if dc1.residual_p_mv > residual_n_mv
  let residual_mv = dc1.residual_p_mv
else
  let residual_mv = residual_n_mv
end
print residual_mv
.endc
.end
