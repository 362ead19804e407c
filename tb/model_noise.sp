Taulis model noise estimate of one tracking side
.include {header}
.include {loads}

* ngspice has no periodic noise analysis, so the sampled noise is estimated as the
* integrated noise of the tracking network at mid-scale: 50 ohm source, the sampling
* device with its gate held at the input plus vdd, the held node's capacitances and the
* DAC driver stand-in. The bench fills the device size and the capacitances.

* supplies
Vdd vdd 0 {vdd}

* source and switch in track
.param width = {width}
Vsource source 0 0.45 ac 1
Rsource source in 50
Vgate gate 0 {0.45 + vdd}
Xsample top gate in 0 sky130_fd_pr__nfet_01v8 w={width} l={length} nf={fingers}
+ ad={0.145 * width} as={0.145 * width} pd={2 * width} ps={2 * width}

* held node: array over its bottom plates, the rest to ground
Carray top bottom {c_array}
Cother top 0 {c_other}
Xreturn bottom bottom bottom bottom bottom bottom bottom vdd 0 taulis_dac_load

* held value once the bottom plates are back at ground, a charge-weighted sum
Bheld held 0 v = ({c_array} * (v(top) - v(bottom)) + {c_other} * v(top)) / ({c_array} + {c_other})

* The sparse solver is used because KLU breaks .noise.
.option sparse

.control
set num_threads=1
set numdgt=10
noise v(held) vsource dec 20 1k 1t
setplot noise2
let noise_uv = onoise_total * 1e6
print noise_uv
.endc

.end
