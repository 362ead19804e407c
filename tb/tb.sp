Taulis full-scale sampling at 61/128 fs
.include ../ip/taulis.spice
.include ../ip/taulis_logic.spice
.include loads.spice
.include fixture.spice

* full-scale differential input, 61 cycles in 128 samples
Vinp inp_source 0 sin(0.45 0.3 95.3125meg)
Vinn inn_source 0 sin(0.45 -0.3 95.3125meg)
Rinp inp_source inp 50
Rinn inn_source inn 50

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

* Tighten reltol, because the third harmonic at tt is under -85 dBc. At 1e-4 it read
* 2 dB low there, under a fifth harmonic of the simulator's own, and 3e-5 is within
* 0.1 dB of 1e-5 with a 5 ps step.
.option reltol=3e-5

.control
set num_threads=1
save v(topp) v(topn) vdd#branch
tran 10p 685n 0 10p

* write the held nodes for the spectrum
set wr_singlescale
set wr_vecnames
wrdata tb_wave.txt v(topp) v(topn)

* average the macro's power over the sampled periods
let idd_avg = -1
meas tran idd_avg avg vdd#branch from=40n to=680n
if idd_avg = -1
  echo "tb: supply current measure failed"
  quit 1
end
let power_mw = abs(idd_avg * @vdd[dc]) * 1e3
print power_mw

* find the swing of the held differential samples
* linearize puts held on the 10 ps grid of tstep, so each read instant is an index.
let held = v(topp) - v(topn)
linearize held
let held_max = -10
let held_min = 10
let k = 0
while k < 128
  let sample = held[floor(((8 + k) * period + read_instant) / 10e-12 + 0.5)]
  if sample > held_max
    let held_max = sample
  end
  if sample < held_min
    let held_min = sample
  end
  let k = k + 1
end
let held_pp_v = held_max - held_min
print held_pp_v
.endc

.end
