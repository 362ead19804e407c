# Taulis

Taulis is the sampling front end of a 7-bit, 200 MS/s top-plate-sampled SAR converter for a duty-cycled wireless receiver, built as a hard macro on SKY130. Two bootstrapped NMOS switches sample the differential input onto the top plates of two binary MIM arrays, which later serve as the converter's DAC. One driver sets the turn-off edge of both switches, so both sides sample at the same instant (common-clock bootstrapping). A PMOS source follower on each side and a transmission-gate multiplexer read the held nodes to an analog test pin, and a small SystemVerilog sequencer stretches the hold phase for a production tester. On request the macro takes a zero-input sample, with which the converter measures its comparator's offset without silencing its input.

```
 clk   en                       cal test_en start side hold_exp[2:0] rst_n
  │    │                                     │
  ▼    ▼                    clk_seq       ┌──▼─────────────────┐
 ┌──────────────────┐ ───────────────────►│    taulis_logic    │ SystemVerilog
 │  taulis_driver   │ ◄───────────────────┤ sequencer and zero │ (d_cosim in benches)
 │  enable NAND,    │   track_en, zero    │ request, on the    │
 │  tapered chain,  │                     │ falling edge       │
 │  short gate      │                     └──┬──────────┬──────┘
 └─┬─────────────┬──┘                 buf_en, pre   sel_p, sel_n
   │ phases      │ one turn-off node         │          │
 ┌─▼───────────┐ ┌▼────────────┐             ▼          ▼
 │taulis_switch│ │taulis_switch│      ┌────────────────────────┐
 │     P       │ │     N       │      │     taulis_buffer      │──► atest (5 pF)
 └▲─────┬──────┘ └▲─────┬──────┘      │ two PMOS followers,    │◄── ibias
 inp    │ topp   inn    │ topn ──────►│ mirror, pre-charge, TG │
        ├───[short]─────┤             └────────────────────────┘
    ┌───▼────┐      ┌───▼────┐
    │array P │      │array N │   bottom plates botp[6:0], botn[6:0]
    └────────┘      └────────┘   topp, topn to the comparator
```

## Getting started

Taulis needs the SKY130 PDK under `$PDK_ROOT` (sky130A), ngspice 45 with its Icarus co-simulation library (`ivlng`), Icarus Verilog 13 built with `libvvp`, Magic, Netgen, KLayout, OpenROAD-flow-scripts under `$FLOW_HOME` with the kit's sky130hd platform, Python 3.11, GNU make, and `signoff`, the sign-off command of these machines, which the project needs to judge its work. On a fresh machine these two commands set up the Python environment (with the klayout module from PyPI), build the sequencer's co-simulation model and the layout, and run the tests and the whole sign-off:

```
make all
make check
```

`bash .ci/run` does the same from a clean clone, and installs the system packages and Python packages that it needs first. `make check` builds the routed logic block, the layouts and the macro's views, runs pytest, then `signoff run` on signoff/taulis_core.toml (the drawn core), signoff/taulis_buffer.toml (the drawn buffer), signoff/taulis.toml (the macro's benches) and signoff/taulis_macro.toml (the drawn macro), prints the list of open items in `signoff/pending` and the run time of each bench, and ends with the verdict line of each run. It starts as many simulations at once as `nproc` reports, the processors that the process may use, and `JOBS=N` sets another count. Only `SIGNOFF PASS` is signed off. `SIGNOFF OPEN` means that every failing item stands in `signoff/pending`.

## Operation

The clock is high for 1.5 ns (track) and low for 3.5 ns (hold) at 200 MHz. While clk is high each switch gate sits at the input plus the boosted supply, so the on-resistance hardly depends on the signal. The falling edge of clk, through the driver's tapered chain, pulls both switch gates to ground through their protection devices. That edge is the sampling instant, 0.74 ns after the clock pin's edge at tt, from 0.57 ns at ff_hot to 1.15 ns at ss_cold (aperture_delay_ps of the stress bench at the four corners in doc/crossings.rst). During hold the boost capacitors recharge to the supply and the arrays keep the sample, while the SAR converts. The bottom plates belong to the SAR's DAC drivers, which hold them at vss during tracking and may move them in the hold from 1.5 ns after the clock pin falls (Ports).

In test mode the sequencer lets one sample through after start, then holds track_en low for 2^k cycles (k = hold_exp). During the first hold cycle atest is pre-charged to vdd, then the transmission gate of the requested side connects its follower to the pin, and it opens again one cycle before the hold ends. You read atest just before that instant, which is the falling edge of busy less one clock period. A valid read needs k of 6 or 7. For k below 2 the hold is stretched but no gate closes. The buffer is biased for the whole of test mode.

A zero-input sample replaces one track by a short between the held nodes. Raise cal before a falling edge of clk. The logic registers it on that edge, and in the next period track_en stays low, so both switches stay open, while a short device between topp and topn conducts for as long as clk is high and opens with its falling edge. The held difference is then zero apart from the short's charge injection, which splits equally between the two arrays, and its mismatch. The SAR converts it as usual, and the result is the comparator's offset. Its common mode is the mean of the previous sample's two held levels. The input is neither loaded nor disturbed, and the next period samples it again. With cal held high every period is a zero-input sample. The request is ignored while en or rst_n is low and until the third sampling edge after en rises, so that at least one whole track comes first, and while test_en is high, so that a test-mode read is never averaged. A zero-input sample does not contain the sampling switches' own differential pedestal (the pedestal row under Results, under 0.05 LSB), because the switches do not open in that period.

With en low the clock stops at the enable NAND, the switches are open, the boost capacitors stay charged, the sequencer is held in reset and the buffer is off, whatever test_en says. The power-down current holds with ibias at 0 A. Current sunk from ibias flows from vdd through the reference diode, whatever en says.

## Ports

| Port | Direction | Description |
|---|---|---|
| vdd, vss | supply | 1.62 to 1.98 V, -40 to 85 C |
| inp, inn | analog in | 1.2 Vpp differential full scale at 0.45 V common mode (0.15 to 0.75 V a side) |
| topp, topn | analog out | held nodes, to the comparator input pair. During the hold each must stay between vss and vdd, transients included |
| botp6 to botp0, botn6 to botn0 | analog | bottom plates by group of 32, 16, 8, 4, 2, 1 and 1 units. The DAC drivers must hold them at vss during tracking and whenever test_en is high, through no more than the on-resistance in the table below, and the SAR must not convert while test_en is high. In the hold the SAR may move them between vss and vdd inside the window below |
| clk | in | 200 MHz sample clock, high is track |
| en | in | asynchronous enable, low is power-down |
| test_en, start, side, hold_exp2 to hold_exp0, rst_n | in | sequencer inputs from the tester. start is synchronised and must rise at least 100 ns after en, test_en and ibias are valid. The others are static during a read. side 0 reads topp |
| busy | out | high while the hold is stretched |
| cal | in | high: the next period is a zero-input sample (Operation). Registered on the falling edge of clk, with a setup time of 0.75 ns before and a hold time of 0.3 ns after the clock pin's falling edge. Ignored while en or rst_n is low, until the third sampling edge after en rises, and while test_en is high. On the north edge with the tester's pins |
| ibias | analog in | buffer bias, about 5 uA sunk by the tester while en and test_en are high, 0 A otherwise |
| atest | analog out | test pin, into the tester's 5 pF |

cal's setup and hold times come from the flow's static timing of the path from the cal pin to its register, taken about clk_seq's falling edge with the routed block's parasitics and a 5% derate (`report_checks -from cal` with no input delay on the routed block of `make flow` on commit c4911eb, which CI reproduces: setup 0.863 ns and hold -0.281 ns at the slow corner, 0.226 and -0.084 ns at the fast). They are moved to the clock pin by the delay from clk to clk_seq through the driver's enable NAND and buffer, 153 ps at ff_hot to 294 ps at ss_cold in scratch runs of the core's schematic with the drawn wire's 27 fF on clk_seq. The worst pairing of a timing corner with a delay gives 0.71 ns of setup and 0.21 ns of hold, which the table rounds up. The cal pin is the logic block's own pin on the macro's north edge, so no wire of the macro adds to its path.

Each group's DAC driver carries that group's share of the tracking current, so its on-resistance while it holds the bottom plate at vss must not exceed 5 kohm divided by the group's unit count at any corner. That is a time constant of 40 ps with the group's nominal capacitance, which the SAR's own DAC settling needs anyway. Every testbench returns the bottom plates through a stand-in at exactly this limit (taulis_dac_load in tb/loads.spice), one nfet_01v8 finger of 0.42/0.256 a unit with its gate on vdd, which gives 4.996 kohm at ss, 85 C and 1.62 V and less at every other corner.

| Bottom plates | Units | Largest on-resistance |
|---|---|---|
| botp6, botn6 | 32 | 156 ohm |
| botp5, botn5 | 16 | 313 ohm |
| botp4, botn4 | 8 | 625 ohm |
| botp3, botn3 | 4 | 1.25 kohm |
| botp2, botn2 | 2 | 2.5 kohm |
| botp1, botn1 | 1 | 5 kohm |
| botp0, botn0 | 1 | 5 kohm |

The SAR converts in the hold and may move a bottom plate no earlier than 1.5 ns after the clock pin's falling edge (its 50% point). Every plate must be back at vss, settled, before the clock pin rises, so at 200 MHz the SAR has the 2.0 ns from 1.5 to 3.5 ns after the falling edge. The switches stop conducting, each gate falling through its top plate, at most 1.17 ns after the falling edge, at ss_cold, the latest of the four corners, the twelve crossings and both sides (off_delay_ps of the sar bench in the sign-off run under Results, and of the stress bench at the crossings in doc/crossings.rst). The remaining 0.33 ns covers mismatch between the sides and the clock pin's edge. A plate moved while its switch still conducts is pulled back by the input, and when it returns the top plate lands below the input by the same step, a full-scale error.

While the plates move, each top plate must stay between vss and vdd. In that range the off switch stays off, no device of the switch, the buffer's input or the comparator load sees more than vdd, and the held charge returns when the plates return to vss. Lifting a group of n units raises its top plate by about n/64 x 0.91 x vdd, so a trial of the top bit with its reference at vdd takes the highest held level, 0.75 V, to about 0.75 V + 0.46 vdd, inside the range. A switching order that would lift a top plate above vdd must not be used, and no differential conversion needs one.

| Conversion timing and range | Value |
|---|---|
| Earliest bottom-plate move after the clock pin falls | 1.5 ns |
| Latest switch opening after the clock pin falls (ss_cold) | 1.17 ns |
| Bottom plates back at vss | before the clock pin rises |
| Window left to the SAR at 200 MHz | 2.0 ns |
| Top-plate range in the hold | vss to vdd |

The sar bench (tb/sar.sp) holds the macro to this at every corner. Its DAC drivers add a pull-up of the stand-in's size to each group. With the inputs at positive full scale, it lifts the P side's 32-unit group at the earliest instant, as a trial of the top bit would, and the N side's groups of 32, 16, 8 and 4 units one 0.25 ns bit time apart from the same instant, which takes that top plate to within 0.1 to 0.2 V of vdd. Every group returns to vss 4.0 ns into the period, and the bench prints the held difference's change against a quiet period (at most 0.1 LSB, 0.94 mV) and the margin below vdd of the sampling devices and the followers' gates while the plates are up (at least 0 mV).

## Blocks

| Block | File | Contents |
|---|---|---|
| taulis_switch | ip/taulis_switch.spice | 24/0.15 sampling NMOS, 300 fF MIM boost capacitor, tie, ground, turn-on and charge devices, protection NMOS with its gate at vdd |
| taulis_driver | ip/taulis_driver.spice | enable NAND on the clock pin, track_en gate, tapered chain to the one turn-off node, the on, follow and late phases, clk_seq, MIM capacitors that damp the turn-off node and the delay node after it |
| taulis_array | ip/taulis_array.spice | 64 separate 1.85 x 1.85 um MIM units in binary groups, top plate common |
| taulis_core | ip/taulis_core.spice | both switches, the driver, both arrays (the drawn core) |
| taulis_buffer | ip/taulis_buffer.spice | two pfet_01v8_lvt followers at 15 uA from a 3:1 mirror of ibias, pre-charge PMOS, transmission gate a side, en gating |
| taulis_logic | ip/taulis_logic.spice | the logic block's co-simulation view for the benches of signoff/taulis.toml: bridges, the d_cosim instance of rtl/taulis_logic_cosim.sv and the output buffers. The drawn macro takes the routed block's cells instead (The logic block's LVS netlist) |
| taulis | ip/taulis.spice | top level |
| taulis_logic | rtl/taulis_logic.sv | the logic block: the sequencer and the zero-input request side by side, routed as one block with 18 falling-edge flip-flops |
| taulis_sequencer | rtl/taulis_sequencer.sv | hold-extend sequencer, 17 falling-edge flip-flops |
| taulis_zero | rtl/taulis_zero.sv | zero-input request: cal registered into zero on the falling edge of clk_seq, cleared while en or rst_n is low and by test_en at each edge, released from the third sampling edge after en rises, and track_en held low while zero is high |
| taulis (Verilog view) | rtl/taulis.sv | the macro's ports, the logic block and the enable gate on its clock (Views) |

## Layout

![Layout of the core](doc/taulis_core_layout.png)

The core is drawn by layout/taulis_core.py, a klayout.db script that `make layout` runs into build/layout/taulis_core.gds. The driver sits on the axis of symmetry, each switch beside its array, and the N half is the mirror image of the P half, so the turn-off node reaches both switch gates through equal wires. Each array is an 8 x 8 common-centroid grid of its 64 units inside a ring of dummy units whose plates are tied to vss. Every unit, dummies included, sits at one 3.6 um pitch (1.75 um between capm edges), because the kit's MIM rules keep bottom plates of different nets 1.2 um apart and Magic keeps a capm 1.34 um from foreign met3. Bottom plates leave through via2 tabs to met2 group buses, and top plates join on narrow met4 straps. The single-unit groups b1 and b0 take the two units beside the centre on one diagonal, and every other group is placed in point-symmetric pairs about the centre. In the strip under the switches and the driver, a met4 plate of each top plate lies over a met3 plate of the other side's input. That copy of the off switch's input-to-top coupling cancels its hold feedthrough in the held difference (design notes, Hold feedthrough). The two inputs cross on the axis, the one place where the halves are not mirror images. The top-plate short is one 10 um finger on the axis north of the driver, with topp's diffusion west of its gate and topn's east, and its gate bar stands 0.93 um north of the arrays because the finger is longer than the room there. Each held node reaches it from its array's spine on a met4 wire over a grounded met3 shield, with a grounded met4 strip to the south, and the two wires are mirror images. The short's gate (the NAND of zero and the gated clock, and its inverter) stands in the gap east of the driver, and its wire crosses both stripes alike on met2. zero enters on a met2 stub on the driver's south edge, as track_en does. The core measures 125.1 x 36.1 um (4512 um2).

The test buffer is drawn by layout/taulis_buffer.py into build/layout/taulis_buffer.gds. Its axis of symmetry is at x = 0 and its south edge at y = 0, so that the top level can place it on the macro's axis. The P follower, its current source, off device and transmission gate are in the west half, and the N ones are their mirror image in the east half. The reference diode, the pre-charge device, the mirror gate switches and the en gating sit on the axis, with the select gating of each side beside it. The 10 um pfet fingers (current sources, transmission-gate pfets, reference and pre-charge device) stand in one row on the vdd rail along the south edge, and the gating logic, the off devices and the transmission-gate nfets hang from the vss rail along the north edge. Each follower sits at the outer corner of its half in a well of its own, tied to its source, so that topp and topn reach the follower gates on short met4 wires from the west and east edges, over no metal of another net. The buffer measures 24.45 x 20.0 um (489 um2). Its pins are:

| Port | Layer | Pin shape, x1, y1 to x2, y2 (um) |
|---|---|---|
| vdd | met1 | -12.225, 0 to 12.225, 0.6 (rail along the south edge) |
| vss | met1 | -12.225, 19.48 to 12.225, 19.995 (rail along the north edge) |
| topp | met4 | -12.225, 12.105 to -11.175, 12.505 (west edge) |
| topn | met4 | 11.175, 12.105 to 12.225, 12.505 (east edge) |
| sel_p | met2 | -4.365, 19.495 to -4.105, 19.995 |
| en | met2 | -3.365, 19.495 to -3.105, 19.995 |
| buf_en | met2 | -2.365, 19.495 to -2.105, 19.995 |
| ibias | met2 | -0.345, 19.495 to -0.085, 19.995 |
| atest | met2 | 1.37, 19.495 to 1.63, 19.995 |
| pre | met2 | 2.635, 19.495 to 2.895, 19.995 |
| sel_n | met2 | 4.105, 19.495 to 4.365, 19.995 |

The met2 pins end on the north edge, and the met4 pins on the west and east edges. The buffer uses met1 to met4 only.

| File | Contents |
|---|---|
| layout/taulis.py | the macro: placement of the three blocks, the wiring between them, supplies and pins |
| layout/taulis_core.py | placement, the wiring between the blocks, port labels |
| layout/taulis_buffer.py | the test buffer |
| layout/capacitors.py | the array and the boost capacitor |
| layout/switch.py | the bootstrapped switch |
| layout/driver.py | the driver |
| layout/devices.py | MOS transistors, taps and via stacks |
| layout/layers.py | the kit's layer numbers |
| layout/render.py | the pictures above (`make layout-png`) |

signoff/taulis_core.toml judges the drawn core: DRC in the kit's KLayout deck and Magic's full rules, LVS against ip/taulis_core.spice, capacitance extraction, and the wake-up row on the extracted core alone (bench core_wake). signoff/taulis_buffer.toml judges the drawn buffer in the same way, against ip/taulis_buffer.spice, with the buffer_residual row on the extracted buffer alone (bench buffer_read). signoff/taulis.toml gives both blocks their layouts, so every bench of the macro simulates the extracted core and buffer.

### The macro

![Layout of the macro](doc/taulis_layout.png)

layout/taulis.py places the drawn core, the drawn buffer and the routed logic block (build/flow, `make flow`) into build/layout/taulis.gds and joins them with short drawn wires. The macro measures 125.13 x 136.00 um (17018 um2), with its origin at the lower left corner. The core lies along the south edge, which faces the SAR. The buffer sits on the axis north of the core, between two pairs of met3 supply bars, and the routed logic block fills the north-west corner. The sub-blocks' own labels are taken off, so only the macro's ports are labelled, each on a pin shape at the edge.

| Edge | Pins, west to east | Layer |
|---|---|---|
| south | botp6 to botp0, topp, inp, en, clk, inn, topn, botn0 to botn6 | met1 for the bottom plates, clk and en, met2 for the inputs, met4 for the held nodes |
| north | rst_n, test_en, start, side, hold_exp2 to hold_exp0, busy, cal, ibias, atest | met2 |
| supplies | vss and vdd straps at the west and east ends, and one met4 stripe of each in the logic block | met4, nothing on met5 |

inp and inn are mirror images about the axis, and so are the two held nodes and the bottom-plate groups, which leave on the arrays' own met1 collectors at a 0.4 um pitch. The exact pin shapes are in the LEF (Views). The vdd and vss pins are vertical met4 straps, so that the met5 stripes of the integrator's grid cross them. The east straps run the whole height from the bars north of the core to the north edge. The core takes vss from both arrays' buses along its top edge through ten met2 taps and vdd from the driver's rail through two met1 columns 2.35 um wide in the gaps beside the driver. The met3 bars are 2 um wide north of the core and 1.6 um wide north of the buffer, and the straps 2 um, for the 0.23 mA that the core and buffer draw from vdd at 200 MS/s (0.419 mW at tt, the supply power row under Results), to which the logic block adds its own, and for the buffer's pre-charge, which charges the tester's 5 pF in one cycle in test mode.

en, clk_seq, track_en and zero leave the driver on met1 under its south rail, climb the gap between the P switch and the driver on met2, between the met4 columns of the driver's phases, and turn west above the switch to reach the logic block beside the buffer. zero climbs nearest the driver and turns highest, under the core's shield, so that it climbs furthest from the P side's held-node wire. The held-node wires to the buffer rise from each array's spine, run east over the vss bar and enter the buffer's sides. Where the inner wires cross the P wire, the vss bar lies between them, a vss met3 patch closes the gap between the core's shield and the bar, and a vss met4 strip runs along the north side of each held-node wire over the bar. No input wire runs near them, because the inputs leave on the south edge. cal comes straight from the logic block's north edge, so it passes nowhere near the core.

The macro's own wiring changes the input-to-top-plate coupling that the cancellation balances. tools/coupling.py sums it from an extracted netlist, and `make coupling` prints it for the core and the macro:

| Coupling, fF | own (inp to topp) | cross (inn to topp) | own less cross |
|---|---|---|---|
| core alone (build/extracted/taulis_core.spice) | 2.3967 | 2.3952 | 0.0014 |
| macro, first drawing (5eff95b) | 2.4219 | 2.4543 | -0.0325 |
| macro | 2.4208 | 2.4243 | -0.0035 |

The N side mirrors the P side to the last digit. In the first drawing the held node's south pin ran 0.8 um from the met3 plate that carries the other input under the cancellation, which added 0.059 fF of cross coupling. The pin now leaves 0.16 um further west, as far as the nearest dummy's met4 allows, and a vss met3 strip lies between it and the plate (design notes, Held-node pins beside the cancellation plate). The remaining 0.0035 fF is 6 ppm of the 580 fF held node at tt (c_hold_ff under Results), under the 0.1% that the feedthrough row allows. The first drawing's figures are from a Magic extraction of commit 5eff95b, and the others from `make coupling` on commit 8739bc2.

The script also prints each top plate's coupling to every net that both halves share, because an edge on such a net that reaches one top plate more than the other is an offset in every sample. In the core with the top-plate short drawn, only the short's gate (0.4632 fF) and stage4 (0.0011 fF) couple to the top plates, each equally to both, and vdd differs by 0.0009 fF. The input couplings are those in the table's first row. In the macro, the inner wires reach topp alone: zero by 0.0072 fF and track_en by 0.0096 fF, which change together in opposite directions, so their net edge on topp is about 0.0024 fF, under 0.01 mV, and en and clk_seq by 0.002 fF or less (`make coupling` on commit a5f092d, design notes, Request wire beside the P side's held-node wire).

signoff/taulis_macro.toml judges the drawn macro: DRC in both decks, LVS against ip/taulis.spice with the flow's netlist of the logic block (build/flow/taulis_logic.spice) in place of the co-simulation view, capacitance extraction, the LEF (build/views/taulis.lef), and the row macro_wake, the wake bench on the whole extracted macro with the logic block running as its extracted standard cells. `make zero-window` runs the same macro outside CI (tb/zero_window.toml): it steps cal across its setup and hold window at ss_cold and ff_hot and counts the periods that are neither a whole track nor a whole zero-input sample. On commit 04c10ec it found none at either corner, with seven zero-input samples for the six requests at ss_cold and six at ff_hot, because at ss_cold the register read the request at the clock pin's edge as high at both edges of its pulse.

## Testbenches

Every testbench is a plain ngspice deck under tb/ with the comparator pair on the held nodes and the DAC driver stand-ins on the bottom plates. signoff supplies the models, corner and cells. The command benches fill their decks' fields (sign-off's header and cells, a level or a side) and run them in the run folder. The decks of the whole macro, except the bias deck with its clock bursts, include tb/fixture.spice, which holds the supplies, the 200 MHz clock, the tester's 5 pF on atest, the macro and its next stages, and each deck keeps its own inputs, enable and tester pins and its control block. The fixture also gives the measures the clock period and the read instant, 0.2 ns before the next track, as the vectors period and read_instant.

| Bench | Deck or command | What it runs |
|---|---|---|
| tb | tb/tb.sp, measure/tb_post.py | the whole macro, 136 periods of a full-scale tone at 61/128 fs, SFDR, SNDR and supply power |
| pedestal | tb/pedestal.sp | mid-scale input, 30 mismatch samples at tt and one run with no mismatch at each corner |
| wake | tb/wake.sp | en rising while the clock runs, the error of each sampling edge |
| droop | tb/droop.sp | a 32-cycle test-mode hold with the input moved across the range |
| feedthrough | tb/feedthrough.sp | the core and its next stages in a hold with no tracking, the input moved across the full range both ways, the held difference's change against the input's |
| pdn | tb/pdn.sp | power-down entered in the middle of a read, with cal held high |
| sar | tb/sar.sp | the core and its next stages with switching DAC drivers, bottom plates moved from the earliest instant of the hold to the edge of the top-plate range and back, the held difference's change and the stress margin |
| buffer_dc | tb/buffer_dc.sp | DC transfer of one follower |
| stress | tb/stress.sp, measure/stress_post.py | gate-source and gate-drain voltages of every switch and driver device and of the short device, the phase order and the sampling edge, with two zero-input periods |
| testmode | tb/testmode.py with tb/read.sp, tb/capacitance.sp and tb/ibias.sp | ten test-pin reads, a start-up read and a full-scale read with cal held high, the held-node and buffer capacitance, and the bias applied before test mode |
| zero | tb/zero.sp | the core and its next stages, a zero-input period after full-scale samples of each sign, and the samples just before and after it |
| zero_mismatch | tb/zero_mismatch.sp | a short form of the zero bench, 30 mismatch samples at tt |
| zero_wake | tb/zero_wake.sp | en rising with cal high and the top plates discharged, the held difference and common mode of each sampling edge |
| model | model/bench.py with tb/model_levels.sp, tb/model_leak.sp, tb/model_noise.sp and tb/capacitance.sp | the model's block decks, fit and SFDR |
| logic | tb/logic.py with tb/sequencer_tb.sv and tb/sequencer_reset_tb.sv | the logic block's testbench and reset test in Icarus |
| flow | flow/run.py | the logic block through the stock OpenROAD flow |
| core_wake | tb/core_wake.sp | the wake-up row on the extracted core alone (signoff/taulis_core.toml) |
| buffer_read | tb/buffer_read.sp | the DC read from each held node through its follower and transmission gate to atest, 0.15 to 0.75 V, on the extracted buffer alone (signoff/taulis_buffer.toml) |
| zero_window | tb/zero_window.sp | outside CI (`make zero-window`): six cal requests on the whole extracted macro, from 1 ns before to 0.6 ns after the clock pin's falling edge, each period judged a whole track or a whole zero-input sample within 0.94 mV |

The stress bench runs 21 clock periods. Periods 16 and 19 are zero-input periods, in which track_en is low and zero is high from 2 ns of the period before, as the logic drives them, so the short device and its gate see a whole zero-input period after a full-scale sample of each sign. Beside the stress margin the bench prints these figures at every corner, each the worst over both sides and the 19 periods that have a track. The post script fails if off or a switch gate rises in a period with track_en low, or if the short's gate does not pulse in a zero-input period. A phase crosses at vdd/2, a switch gate starts to rise at 10% of vdd, and it falls from 90% to 10% of its level at the clock pin's falling edge. A margin is the time by which an order that protects the switch holds, and a negative margin means that the order broke.

| Figure | Definition |
|---|---|
| boost_bottom_min_mv | lowest voltage of either boost capacitor's bottom plate |
| on_fall_margin_ps | from on falling to the gate starting to fall, so that the turn-on device is off first |
| on_rise_margin_ps | from off rising to on rising, so that on never rises ahead of off |
| follow_rise_margin_ps | from follow rising to the gate starting to rise, so that the charge gate follows the boost node first |
| late_fall_margin_ps | from late falling to the gate starting to rise, so that the input is never shorted to vss through the tie and ground devices |
| late_rise_margin_ps | from the gate at 10% of its level to late rising, for the same short |
| gate_fall_ps | the gate's fall from 90% to 10% of its level at the sampling edge |
| aperture_delay_ps | from the clock pin falling through vdd/2 to the later gate falling through its input plus 0.45 V |
| off_delay_ps | from the clock pin falling through vdd/2 to the later gate falling through its top plate's voltage, after which the switch does not conduct |

## Model

model/ is a Python model of the sampled differential output, held to the transistors by the model bench. For each side it integrates the tracking network during the last nanosecond before the switch opens, with the 50 ohm source, the switch's on-resistance as a function of the top-plate voltage, the held node's capacitance beside the array, and the array returned to ground through the DAC driver stand-ins:

```
i = (v_source - v_top) / (R_source + r_on(v_top))
C_other(v_top) dv_top/dt = i - v_bottom / R_return
dv_bottom/dt = dv_top/dt - v_bottom / (R_return C_array)
```

The switch opens at the clock's falling edge plus a delay that depends on the input level, because the falling gate reaches the input plus the threshold at a level-dependent instant. From then on the held node keeps its charge, so the value read 0.2 ns before the next track is

```
v_held = v_top - share(v) v_bottom + pedestal(v) + coupling(v) (v_source(read) - v_source(open))
         + cross(v) (v_other(read) - v_other(open)) + leak(v, v_source) (t_read - t_open) / C_total(v)
```

where share is the top plate's step for a bottom-plate step (the bottom plates relax to vss once the switch is open), pedestal is the charge injection and clock feedthrough together, coupling is the off switch's input-to-top coupling, cross is the coupling from the other side's input (the feedthrough cancellation's plates), and leak is the off-state leakage. Each function is a polynomial in the held level of the lowest degree that follows the block runs to within 1 uV of held voltage at the fastest slope of a full-scale tone.

The parameters come from block decks that the model bench (`python3 -m model.bench`, a command bench of signoff/taulis.toml) runs at the corner under check on the extracted core with its next stages, through sign-off's header and cells. No parameter is carried over from an earlier run.

| Deck | What it measures |
|---|---|
| tb/model_levels.sp | at each of 13 held levels from 0.15 to 0.75 V, one run of eight clock periods: the held value at DC (pedestal), 100 mV steps of each input on its own in the hold (own and cross coupling), 100 uA into the tracking top plate (on-resistance), a 10 mV step of the bottom-plate return and 10 fC into the held node (share and capacitance), and 0.15 V/ns ramps up and down through the level (opening delay) |
| tb/model_leak.sp | the current that each held node loses in hold at held levels and inputs of 0.15, 0.45 and 0.75 V, with the other side mirrored about the common mode, and the stand-in's return resistance |
| tb/model_noise.sp | .noise of the tracking network at mid-scale, integrated to 1 THz, with the sampling device at its drawn size, its gate at the input plus vdd and the measured capacitances |

The opening delay is what remains once the model with no delay is matched to each ramp's held value. The bench prints the model's SFDR at the tb's condition (fin = 61/128 fs, full scale) as model.sfdr_db, the fitted parameters at mid-scale and their spread as figures, the model's droop for the droop bench's condition, and the kT/C noise as noise_estimate_uv and noise_estimate_diff_uv. ngspice has no periodic noise analysis, so the noise figures are estimates from .noise and are named so.

`make model CORNER=tt` runs the model bench and the tb at one corner and prints the model's figures beside the transistors' SFDR. `make sweep CORNER=tt` runs the model bench, then 4096-sample coherent spectra from the model over input frequency (0.8 to 99.6 MHz at full scale) and over amplitude (-40 to 0 dBFS at 95.26 MHz), and writes every point, failures too, to doc/model_sweep.csv, whose first lines name the generator and the run.

## Logic block verification and flow

The logic block (taulis_logic, with the sequencer and the zero-input request) has its own testbenches in Icarus and its own pass through the kit's stock OpenROAD flow, which `make logic` runs and signoff/taulis.toml runs as the command benches logic and flow.

| File | Contents |
|---|---|
| tb/sequencer_tb.sv | self-checking testbench of the whole logic block with a cycle-based reference model of its own. Directed cases for k = 0, 1, 2, 6 and 7 on both sides, start while busy, test_en falling in a hold, en falling in a hold and in the pre-charge cycle and rst_n, then cal high before and while en rises, cal pulsed for one period, cal held high for six periods, cal across en falling and cal high through a test-mode read, then 20,000 constrained-random cycles from a fixed seed, in which cal draws from a seed of its own. Every half cycle it compares busy, track_en, buf_en, pre, sel_p, sel_n and zero with the model, checks that the selects are never high together or high without busy, that track_en is low while zero is high and that no zero-input period begins with test_en high, and that each hold lasts 2^k cycles. The cal cases also count their zero-input periods and the edge of the first one after en rises. It prints bench_failures |
| tb/sequencer_reset_tb.sv | holds rst_n low with cal high, then lets one request through, then holds en low and rst_n low again, with the clock running, and counts every output bit that is x or z, zero included (reset_unknown_bits) |
| tb/sequencer_dut.svh | the logic block's signals and instance, included by both testbenches |
| tb/logic.py | compiles and runs both testbenches and prints both figures |
| flow/run.py, flow/config.mk, flow/constraint.sdc | the stock flow on sky130hd, clocked on the falling edge of clk_seq at 200 MHz, repaired and timed at the slow (ss, 100 C, 1.60 V) and fast (ff, -40 C, 1.95 V) Liberty corners with a 5% derate, then setup_slack_ns and hold_slack_ns (worst of both corners) and route_violations |
| flow/pdn.tcl | the block's supply grid, met1 rails and met4 stripes |
| flow/pins.tcl | the pins on the south and north edges, clear of the stripes |
| flow/lvs_netlist.tcl, flow/lvs_netlist.py | the routed cells as the logic block's LVS netlist, build/flow/taulis_logic.spice |

The tester's inputs and cal are constrained to arrive 1 ns after the falling edge, because they are static during a read, pass a synchroniser or are registered on that edge, and the outputs must settle 1 ns before the next rising edge, because track_en and zero must reach the driver's gates before clk rises.

### The routed block

The routed block is the logic block, taulis_logic, with the sequencer (rtl/taulis_sequencer.sv) and the zero-input request (rtl/taulis_zero.sv) synthesised and placed together. It is placed inside the drawn macro, so its die, pins and supplies are fixed for the top level. The die is 60 x 60 um with its cell rows from (5.06, 5.44) to (54.74, 54.40) um, which the cells fill to about 81% after routing, so a smaller die leaves the repair no room. Yosys merges the request's count of sampling edges with the sequencer's reset synchroniser, which counts the same edges, so the block has 18 flip-flops. The outputs to the core and the test buffer leave on the south edge, and the tester's inputs and cal leave on the north edge, next to the macro's own north edge, each edge in the order of the table from west to east, so that the wires of the top level do not cross. Every pin is a met2 rectangle of 0.28 x 1.0 um at the die edge, on a met2 track and at least 1 um clear of each supply stripe. The flow puts a buffer on every port, so the pin buffers that the co-simulation view models with two unit inverters belong to the routed block. Coordinates are in um from the die's lower left corner, and the cells are the kit's sky130_fd_sc_hd cells.

| Port | Edge | Pin (x1, y1, x2, y2) | Buffer cell on the pin |
|---|---|---|---|
| clk_seq | south | 7.91, 0.00, 8.19, 1.00 | clkbuf_8 |
| en | south | 14.35, 0.00, 14.63, 1.00 | clkdlybuf4s25_1 |
| track_en | south | 20.33, 0.00, 20.61, 1.00 | buf_2 |
| zero | south | 26.77, 0.00, 27.05, 1.00 | clkdlybuf4s25_1 |
| buf_en | south | 32.75, 0.00, 33.03, 1.00 | clkdlybuf4s25_1 |
| pre | south | 39.19, 0.00, 39.47, 1.00 | clkdlybuf4s25_1 |
| sel_p | south | 45.17, 0.00, 45.45, 1.00 | clkdlybuf4s25_1 |
| sel_n | south | 52.99, 0.00, 53.27, 1.00 | clkdlybuf4s25_1 |
| rst_n | north | 7.45, 59.00, 7.73, 60.00 | clkdlybuf4s25_1 |
| test_en | north | 12.97, 59.00, 13.25, 60.00 | clkdlybuf4s25_1 |
| start | north | 18.49, 59.00, 18.77, 60.00 | clkdlybuf4s25_1 |
| side | north | 25.85, 59.00, 26.13, 60.00 | clkdlybuf4s25_1 |
| hold_exp[2] | north | 29.53, 59.00, 29.81, 60.00 | buf_6 |
| hold_exp[1] | north | 35.05, 59.00, 35.33, 60.00 | buf_6 |
| hold_exp[0] | north | 40.57, 59.00, 40.85, 60.00 | buf_2 |
| busy | north | 46.09, 59.00, 46.37, 60.00 | buf_2 |
| cal | north | 52.99, 59.00, 53.27, 60.00 | clkdlybuf4s25_1 |

The supplies are met1 rails along the rows and four met4 stripes, 1.6 um wide, which run over the whole die height so that the top level can join them at either edge. They are the block's supply pins. Nothing of the block is on met5, because the macro leaves met5 to the integrator's power grid, and signals are routed on met1 to met4 only.

| Net | Stripe x (um) | Stripe y (um) |
|---|---|---|
| VSS | 9.26 to 10.86 | 0 to 60 |
| VDD | 22.83 to 24.43 | 0 to 60 |
| VSS | 36.40 to 38.00 | 0 to 60 |
| VDD | 49.97 to 51.57 | 0 to 60 |

The pins are placed by flow/pins.tcl once the grid exists, because it reads the stripes from the database and keeps each pin clear of them, so that no signal wire of the top level runs under the met4 that joins a stripe. The flow leaves out six kit cells (DONT_USE_CELLS in flow/config.mk) whose layouts in the flow's platform differ from the kit's. The delay buffers among them break Magic's licon.8a, and the other four are left out so that every cell in the GDS equals the kit's.

6_final.gds has one top cell, taulis_logic. Its pin rectangles lie on datatype 16 (69/16 for met2, 71/16 for met4) and their labels on datatype 5 (69/5 and 71/5), with one label for each supply. The routed met2 on the drawing layer (69/20) covers only part of each signal pin, from 0.34 um inside the south edge and only the middle of a north pin. Datatype 16 is no mask layer, and sign-off drops it before DRC and extraction, so the top level must draw met2 on 69/20 over the whole pin rectangle where its wire lands. A label that lies off the drawn metal is lost in extraction, and its port is left unconnected. The labels keep the flow's names (VDD, VSS, hold_exp[2] to hold_exp[0]), which differ from the macro's (vdd, vss, hold_exp2 to hold_exp0).

### The logic block's LVS netlist

Kind analog has no key for a routed block, so the drawn macro's schematic takes the logic block as flat standard cells. `make flow` runs the flow into build/flow and then flow/lvs_netlist.py, which has OpenROAD write every placed cell of 6_final.odb as CDL in the pin order of the kit's own cell netlists (flow/lvs_netlist.tcl), and converts that into build/flow/taulis_logic.spice. The result is one subcircuit taulis_logic with exactly the ports and port order of the Xlogic instance in ip/taulis.spice, one X line for each placed cell that holds devices (decaps and antenna diodes included), and VPWR and VPB on vdd and VGND and VNB on vss. Bus bits lose their brackets (hold_exp[2] becomes hold_exp2), and so do Yosys's names. Fill and tap cells hold no devices in the kit's netlists and are left out, and the netlist's header lists them. The script fails on a netlist that it can't read: a cut or garbled line, a cell that is not in the kit, a pin count that differs from the kit's, a supply pin on the wrong net, ports that differ from the macro's, or two nets that would share a name.

The netlist includes no kit cells, because sign-off takes each cell's subcircuit from the kit. A scratch stand-alone check of the routed block on commit ba2fb8d, not kept in CI (a configuration of kind analog with the GDS as one cell and this netlist as its schematic) found no DRC error in the kit's KLayout deck or Magic's full rules and matched 2229 devices and 17 ports in LVS. It needed a copy of the GDS with its top cell, then taulis_sequencer, renamed taulis_logic and the labels hold_exp[2] to hold_exp[0] renamed hold_exp2 to hold_exp0. The labels VDD and VSS matched vdd and vss as they were. Every label of this layout lies on routed met2, so the check passed with the pin rectangles on datatype 16 alone and also with them copied onto the drawing layers, as the top level must do.

## Views

An integrator takes the macro as four views, which `make views` writes into build/views. None of them is committed.

| View | Contents | Written by |
|---|---|---|
| taulis.gds | the macro's layout, a copy of build/layout/taulis.gds | the macro's layout script |
| taulis.lef | the abstract for placement and routing | Magic, from taulis.gds (layout/lef.py with layout/lef.tcl) |
| taulis.spice | the netlist for LVS: ip/taulis.spice with its included blocks inlined, and the flow's netlist of the logic block (build/flow/taulis_logic.spice) in place of the co-simulation view | tools/views.py |
| taulis.v | the Verilog view for the SAR's digital simulation: rtl/taulis.sv followed by the logic block's RTL (rtl/taulis_sequencer.sv, rtl/taulis_zero.sv and rtl/taulis_logic.sv) | `make views`, which compiles it with Icarus and with Yosys's read_slang first |

`make views` fails while build/layout/taulis.gds or build/flow/taulis_logic.spice is missing, and so does `make check`, which builds the views before pytest. To try the writers on other files, name them with `make views MACRO_GDS=... LOGIC_NETLIST=...` after removing build/views, because make compares file times only.

### Verilog view

rtl/taulis.sv has the ports of ip/taulis.spice in the same order and direction, all scalar wires. It contains the logic block as its real RTL, clocked by clk AND en as the driver's enable NAND and buffer make clk_seq, and nothing else. The view has no delays. In the macro, busy follows the falling edge of clk through the driver and the routed logic block, and the flow holds every output to settle 1 ns before the next rising edge. A SAR's simulation sees:

| Port | In the Verilog view |
|---|---|
| vdd, vss | inout wires, never driven |
| inp, inn, ibias | inputs, ignored |
| topp, topn, atest | outputs, never driven, so they read z |
| botp6 to botp0, botn6 to botn0 | inout wires, never driven by the view, so they carry what the SAR's DAC drivers drive |
| clk, en | the logic block's clock, clk AND en, and en as its enable |
| test_en, start, side, hold_exp2 to hold_exp0, rst_n | the sequencer's inputs |
| busy | the sequencer's busy, changing on the falling edge of clk with no delay |
| cal | the zero-input request's input. The request (zero inside the view) reaches no port |

The logic block's reset acts on a falling edge of rst_n or en. A testbench that holds either low from time zero makes no such edge, and busy stays x until one comes. Drive rst_n or en high at time zero and low a moment later. tests/cases/views/view_tb.sv does so, and checks these levels, a 4-cycle hold, a request taken on the third sampling edge after en rises and none taken in test mode.

### LEF

layout/lef.py runs Magic with the kit's technology on the GDS. Magic makes every label of the top cell a port, takes each port's direction from the PININFO lines of ip/taulis.spice, marks vdd as power, vss as ground and every other pin as signal, and writes the abstract with `lef write -hide`. There each pin is the largest rectangle of its label's metal that contains the label (or its pin shape), and every other shape of a routing layer lies under one obstruction for that layer, cut back by the layer's spacing around each pin. The writer then reads the abstract back and keeps it only if all of the following hold. Otherwise it prints each fault, leaves the abstract as taulis.lef.rejected and fails.

| Check | Why |
|---|---|
| every port of ip/taulis.spice has a pin, and every label is a port | the views agree |
| each pin has its PININFO direction and its use | the flow connects vdd and vss as supplies |
| each signal pin has a shape on the macro's edge, with no obstruction of its layer over it or over its outer side | the router reaches it from outside |
| vdd and vss have pins on met4 alone that cover the whole met4 shape under their labels | the flow's macro grid reaches the straps from its met5 stripes |
| nothing lies on met5 | met5 belongs to the flow's grid |

Draw every port as a pin shape on its metal's pin purpose (datatype 16) with its label on it, at the macro's edge, and make the pin shapes of vdd and vss the whole met4 straps. Magic gives a label with no area a pin of the largest rectangle of its metal around the label, and that rectangle stops at the first via. A strap labelled by a point therefore comes out as a pin on part of the strap, with the rest under the met4 obstruction.

### Netlist for LVS

tools/views.py inlines every .include of ip/taulis.spice and appends the flow's netlist of taulis_logic. It refuses XSPICE instances, a subcircuit defined twice, an instance of a subcircuit that is neither defined there nor a device or standard cell of the kit, and an instance with the wrong number of nodes. The standard cells themselves are not inlined, so your LVS reads them from the kit.

### Checks of the views

`python3 -m tools.views check build/views`, the last step of `make views`, and tests/test_views.py check that the Verilog view, the SPICE netlist (ports from its .subckt line, directions from PININFO) and the LEF (PIN and DIRECTION) carry the same ports in the same directions, and that the Verilog view lists them in the netlist's order. The test runs the readers on the small sets in tests/cases/views, which include a port missing from each view and a swapped direction, and on build/views, where missing views fail the test.

## Make targets

| Target | What it does |
|---|---|
| `make all` | Python environment in build/venv, build/rtl/taulis_logic.vvp and the layout |
| `make layout` | the drawn core and buffer in build/layout/taulis_core.gds and build/layout/taulis_buffer.gds, and the macro in build/layout/taulis.gds, after the flow has routed the logic block |
| `make coupling` | the input-to-top-plate coupling of the extracted core and macro, and the top plates' coupling to the nets that both halves share |
| `make layout-png` | the layout pictures of the core and the macro in doc/ |
| `make views` | the macro's GDS, LEF, netlist for LVS and Verilog view in build/views, checked against each other |
| `make tb CORNER=ss VDD=1.62 TEMP=-40` | the whole macro at one condition, through `signoff sim`. CORNER is tt, ss or ff, and takes the passives of the locked corner of that process |
| `make wake` | enable while the clock runs, at every corner, with the held value of each edge and the first settled edge |
| `make testmode` | the test-mode reads at every corner, with each read and the fit of each side |
| `make crossings` | the shortest bench of each block, the stress bench and the tb at the crossings of the ranges, and the stress bench alone at the skewed crossings, from tb/crossings.toml, which CI does not run (results in doc/crossings.rst) |
| `make crossings-stress` | the stress bench alone at every locked corner and every crossing, skewed ones included |
| `make phase-mismatch` | the stress bench on 30 mismatch samples at ff_hot with high passives, and the table of on's rise after off's in doc/phase_mismatch.csv. `SCHEMATIC=1` simulates the core's schematic |
| `make zero-window` | the request-window bench on the whole extracted macro at ss_cold and ff_hot, which CI does not run |
| `make model CORNER=tt` | the model bench and the tb at one corner, with the model's figures beside the transistors' SFDR |
| `make sweep CORNER=tt` | the model bench, then the model's 4096-sample spectra over input frequency and amplitude into doc/model_sweep.csv |
| `make logic` | the logic block's testbench, its reset test and its OpenROAD flow in build/flow |
| `make flow` | the logic block's OpenROAD flow in build/flow and its LVS netlist, build/flow/taulis_logic.spice |
| `make datasheet RUN=build/signoff` | the datasheet's table of characteristics and its plots, from the sign-off run in RUN |
| `make stress-deck` | regenerates tb/stress.sp from the driver and switch netlists, which you must do after changing a device there |
| `make check` | the routed block, the layouts and the views, pytest, and the whole sign-off of the four configurations |

## Results

Every figure below is from the sign-off run that `.ci/run` made on a clean clone of commit a389386 on 8 cores, whose circuits, layouts, benches and model this revision keeps (the later commits change documents only). In that run every bench of signoff/taulis.toml simulates the core and the test buffer on the netlists that Magic extracted from their layouts, with wiring capacitance, and the logic block in co-simulation. signoff labels these rows "configured", the netlists that the configuration gives, while the rows of the three drawn configurations are labelled "layout". Every bench returns the bottom plates through the DAC driver stand-ins, except the sar bench, whose drivers switch. The pedestal and zero_mismatch rows draw 30 fixed-seed mismatch samples at tt. The corners are tt (1.8 V, 27 C), ss_cold (1.62 V, -40 C), ss_hot (1.62 V, 85 C) and ff_hot (1.98 V, 85 C), with high passives at ss and low at ff.

| Row | Limit | tt | ss_cold | ss_hot | ff_hot | Bench | Netlist |
|---|---|---|---|---|---|---|---|
| SFDR, fin = 61/128 fs, full scale | at least 50 dB (stretch 56) | 85.80 | 88.08 | 86.10 | 81.22 | tb | configured |
| Differential pedestal, mean and 3 sigma | within 4.7 mV | -0.33 to 0.34 |  |  |  | pedestal | configured |
| Pedestal with no mismatch (project row) | within 4.7 mV | -0.005 | -0.003 | -0.003 | -0.009 | pedestal | configured |
| Droop over a 32-cycle hold | at most 5 mV |  |  |  | 2.56 | droop | configured |
| Hold feedthrough rejection (project row) | at least 60 dB | 106.8 | 115.6 | 98.4 | 89.3 | feedthrough | configured |
| Third edge after enable | at most 4.7 mV | 0.2074 | 0.0041 | 0.0015 | 0.0838 | wake | configured |
| Third edge after enable, core alone | at most 4.7 mV | 0.0036 | 0.0004 | 0.0018 | 0.0035 | core_wake | layout |
| Third edge after enable, whole drawn macro | at most 4.7 mV | 0.0006 | 0.0001 | 0.0024 | 0.0006 | macro_wake | layout |
| Test-pin residual, two-point fit | at most 3 mV | 0.23 | 0.18 | 0.20 | 0.71 | testmode | configured |
| Test-pin DC residual, buffer alone | at most 3 mV | 0.34 | 0.32 | 0.16 | 0.64 | buffer_read | layout |
| Supply power of the core and buffer, test path off (logic block not included) | at most 2.2 mW | 0.419 |  |  |  | tb | configured |
| Power-down current, cal high | at most 1 uA | 0.016 |  |  |  | pdn | configured |
| Held change after SAR moves (project row) | at most 0.94 mV | 0.44 | 0.21 | 0.42 | 0.29 | sar | configured |
| Stress margin during SAR moves (project row) | at least 0 mV | 211 | 177 | 143 | 272 | sar | configured |
| Zero-input sample after full scale of either sign (project row) | within 0.94 mV | -0.0003 | -0.0001 | -0.0018 | -0.0011 | zero | configured |
| Zero-input sample, mean and 3 sigma (project row) | within 0.94 mV | -0.020 to 0.029 |  |  |  | zero_mismatch | configured |
| Sample after a zero-input sample (project row) | at most 0.94 mV | 0.515 | 0.279 | 0.307 | 0.914 | zero | configured |
| Sample in whose hold the request arrives (project row) | at most 0.94 mV | 0.087 | 0.031 | 0.004 | 0.171 | zero | configured |
| First zero-input sample after a wake, cal high (project row) | at most 0.94 mV | 0.0001 | 0.0001 | 0.0009 | 0.0004 | zero_wake | configured |
| Test-mode read with cal high against cal low (project row) | at most 0.94 mV | 0.000 | 0.000 | 0.000 | 0.000 | testmode | configured |
| Model SFDR at the tb's condition | within 3 dB of the tb | 83.64 (2.17 dB from the tb) | | | | model | model |
| Model on-resistance, quadratic part at full scale (project row) | at most 3 ohm | 0.10 | | | | model | model |
| kT/C noise of the held difference, an estimate from .noise | no limit | 111 uV | | | | model | model |
| Logic bench mismatches | 0 | 0 | | | | logic | RTL |
| Unknown output bits after reset | 0 | 0 | | | | logic | RTL |
| Setup and hold slack, slow and fast corners | at least 0 ns | 0.0561 and 0.1086 | | | | flow | routed block |
| Detailed-route violations | 0 | 0 | | | | flow | routed block |
| Stress margin below vdd (project row) | at least 0 mV | | | | -76.9 (unmet) | stress | configured |
| Stress margin at 1.98 V (project row) | at least 0 mV | | -102.0 (unmet) | | | stress | configured |
| Buffer DC residual (project row) | at most 3 mV | 0.34 | 0.32 | 0.16 | 0.64 | buffer_dc | configured |
| Buffer headroom (project row) | at least 0 mV | 465 | 101 | 281 | 812 | buffer_dc | configured |
| Read 100 ns after bias (project row) | at most 3 mV | 0.001 | 0.000 | 0.007 | 0.003 | testmode | configured |

The SFDR row at ss_cold alone (sfdr_ss_cold, a project row) judges the tb's run at that corner. signoff/taulis_core.toml, signoff/taulis_buffer.toml and signoff/taulis_macro.toml found zero DRC errors in the kit's KLayout deck and in Magic's full rules and an LVS match in the same run, and sign-off accepted the macro's LEF. The core measures 4512 um2, the buffer 489 um2 and the macro 17018 um2. The testmode bench also prints the held-node capacitance in hold, which sets every budget of its corner:

| Figure | tt | ss_cold | ss_hot | ff_hot |
|---|---|---|---|---|
| c_hold_ff, buffer off | 598 | 718 | 714 | 496 |
| c_hold_on_ff, buffer on | 581 | 696 | 697 | 481 |
| c_buffer_ff, the buffer's input in its worse state | 26.2 | 36.7 | 25.6 | 21.0 |

The short and its wiring add about 18 fF to each held node against the core without it (580 fF at tt in the CI run of commit 8739bc2). The zero-input sample's common mode stood within 0.2 mV of the normal sample's before it at tt (zero_common_pos_v and normal_common_pos_v of the zero bench). The first sample after a zero-input sample has the least margin, 0.914 mV at ff_hot, which is the switch's own memory of its previous held level for a half-scale step (design notes, Sample after a zero-input sample). The third edge after enable reads 0.21 mV at tt, where it read 0.001 mV before the zero-input sample was drawn: the edges from the third to the twelfth scatter by 0.3 mV at the wake deck's default tolerance, and the third edge is judged against the twelfth.

The droop row stays at 2.56 mV with the buffer extracted. Both held nodes move down together, because the drawn transmission gates couple atest to each follower's source through 5.8 fF of wiring, so the pre-charge's swing of atest at the start of the hold lifts both sources, and through their followers' gates both held nodes, at the instant that the bench reads as the start of the hold (design notes, Droop from the pre-charge through the extracted buffer).

The sar bench's switches stopped conducting 763, 1173, 1064 and 593 ps after the clock pin's falling edge at tt, ss_cold, ss_hot and ff_hot, and its first move came 1502 ps after it. The stress bench at ff_hot gave an aperture delay of 572 ps, a gate fall of 40 ps, a lowest boost-capacitor bottom plate of -100 mV, and phase-order margins of at least 13.7 ps (on rising after off). At ss_cold with 1.98 V the same figures were 747 ps, 38 ps, -103 mV and 17.8 ps. Over 30 mismatch samples at ff_hot with high passives on the same core, on rose 11.55 ps after off on average with 1.25 ps at 3 sigma (doc/phase_mismatch.csv, `make phase-mismatch` on commit d98041f).

The model bench at tt fitted an own hold coupling of 0.402% and a cross coupling of 0.402% from the other input, so that the model's droop for the droop bench's condition is 6.0 uV. It holds the transistors within 2.17 dB at tt, where the tb reads 85.80 dB at reltol = 3e-5 (design notes, SFDR at tt under the simulator's floor). A scratch run of the model bench at ff_hot on an earlier core gave 90.1 dB against the tb's 81.05 dB, a gap still unexplained (design notes, Model away from the typical corner), so the model is held to the transistors at tt only.

The tb runs at reltol = 3e-5. The seven planted faults were caught in the same run. The boost capacitor at a tenth of its value gives 18.0 dB on the SFDR row at ss_cold and a quadratic on-resistance part of 106.1 ohm in the model, the N-side sampling device two fingers short gives a pedestal with no mismatch of -6.7 to -13.0 mV over the four corners, an array unit without its top-plate via fails the core's LVS, a follower whose gate is left open fails the buffer's LVS, a sequencer that closes both transmission gates gives 18212 mismatches in the logic bench, and a request register that test_en does not clear gives 20646.

### Run time

The same CI run took 19 min 28 s as `time` reports it, with 88.5 CPU-minutes of user and 2.5 of system time, 91.0 CPU-minutes in all, against 76.8 for commit 8739bc2 before the zero-input sample. The increase is the new benches (zero, zero_mismatch, zero_wake and the test-mode read with cal, about 7 CPU-minutes), the tb at reltol = 3e-5, which takes a third longer than at 1e-4, and the stress bench's five more periods, less what the test-mode reads' 100 ps step cap saves (design notes, SFDR at tt under the simulator's floor). The request-window bench runs outside CI, because at the tolerance it needs it takes about 4 CPU-minutes a corner on the routed cells. The sum of each bench's run times, from its run folders, is:

| Bench | Runs | Longest run, s | Sum of runs, s |
|---|---|---|---|
| tb | 4 | 488 | 1808 |
| testmode | 4 | 391 | 1511 |
| pedestal | 34 | 8 | 212 |
| wake | 4 | 12 | 36 |
| droop | 1 | 42 | 42 |
| feedthrough | 4 | 15 | 49 |
| sar | 4 | 8 | 31 |
| pdn | 1 | 66 | 66 |
| stress | 2 | 52 | 103 |
| buffer_dc | 4 | 1 | 4 |
| model | 1 | 69 | 69 |
| logic | 1 | 2 | 2 |
| flow | 1 | 163 | 163 |
| zero | 4 | 14 | 49 |
| zero_mismatch | 30 | 7 | 168 |
| zero_wake | 4 | 5 | 18 |
| core_wake | 4 | 16 | 60 |
| buffer_read | 4 | 1 | 3 |
| macro_wake | 4 | 94 | 359 |

The planted faults of the macro's benches took 270 s, and the core's and the buffer's LVS faults 3 s each. The wake bench caps its step at 100 ps and the macro's configuration uses KLU, because with the default solver and a 10 ps cap every macro_wake run hit its 30-minute time-out (design notes, Wake bench on the routed cells). A clean clone of commit 597e7d0 (the cal timing in the documents, the cal cases of the logic bench folded into one task, and the macro's script taking the core's shield edge from the core's script, with a GDS compared shape by shape and unchanged) passed `CI=true bash .ci/run` with the same verdicts in 19 min 20 s and 85.4 CPU-minutes, where sign-off also found the locked limits unchanged; it was not rerun on two cores. A clean clone of commit a389386 also passed `taskset -c 0,1 bash .ci/run` with an empty HOME and the same verdicts, in 42 min 1 s with 77.2 CPU-minutes of user and 1.9 of system time. Runs on a shared machine move by up to 25% between repeats: an earlier CI run of this design with the tb at 1e-5 took 118.2 CPU-minutes, and one with the tb at 1e-4 and the request-window bench in CI 99.7. Commits f8d3114 and 156219e change documents only. Clean clones of both passed `CI=true bash .ci/run` with an empty HOME and the same verdicts (table below); the clone of f8d3114 lay where the locked limits could not be read, so sign-off's lock check did not apply, and the clone of 156219e passed it. CI is held under 100 CPU-minutes.

| CI run | Wall time | CPU time, user plus sys |
|---|---|---|
| commit 156219e, 2 cores (`CI=true`, `taskset -c 0,1`, clone beside the project) | 28 min 58 s | 54.6 min |
| commit f8d3114, 8 cores (`CI=true`) | 12 min 41 s | 56.3 min |
| commit 597e7d0, 8 cores (`CI=true`, clone beside the project) | 19 min 20 s | 85.4 min |
| commit a389386, 8 cores | 19 min 28 s | 91.0 min |
| commit a389386, 2 cores (`taskset -c 0,1`) | 42 min 1 s | 79.1 min |
| commit 8739bc2, 8 cores | 18 min 3 s | 76.8 min |
| commit 18324db, 2 cores (`taskset -c 0,1`) | 43 min 1 s | 81.8 min |
| commit 5193638, 8 cores | 11 min 42 s | 59.3 min |
| commit 5193638, 2 cores (`taskset -c 0,1`) | 30 min 17 s | 58.6 min |

## Open items

`signoff/pending` holds everything that is not met, and `make check` prints it. The project's stress rows are unmet. The static boosted levels keep about 175 mV below vdd, but Miller and coupling overshoots of tens of ps on the driver's inner nodes cross the supply by 77 mV at ff_hot and by 102 mV at ss with -40 C and 1.98 V after six recorded attempts (design notes, Short overshoots across the supply). The zero-input gate's NAND output is now the worst node at the high supply, 5 to 6 mV past the enable NAND's output, which was the worst before (design notes, Overshoots of the zero-input gate). At 1.62 V the kicks are as large and the limit lower. The worst case of every corner and crossing is the ss_cold corner at its own 1.62 V (-125.1 mV), which no row runs, and the worst skewed crossing (fs, -40 C, 1.62 V, -104.8 mV) cannot be a row. Both stand in the list with their figures (Crossings of the ranges). The SAR's duty to hold the bottom plates at vss and not to convert in test mode is a contract on later work. The limits files of the drawn buffer and the drawn macro (signoff/taulis_buffer.limits.toml and signoff/taulis_macro.limits.toml) are new and not yet in the locked set. Sign-off reads each as its configuration's own limits, with a note, and refuses a pending row for a lock, so they stand here and not in `signoff/pending` until they are locked.

## Documents

- `doc/datasheet.rst` is the macro's datasheet, with its electrical characteristics over the corners (`doc/characteristics.rst`, generated by `make datasheet`) and its typical curves in `doc/plots/`.
- `doc/design_review.rst` lists the cases found by reviewing the architecture, with the test or run that covers each.
- `doc/design_notes.rst` keeps each design failure met so far, with its cause and fix.
- `doc/crossings.rst` records the runs at the crossings of the supply, temperature and process ranges.
- `doc/phase_mismatch.csv` holds the phase order over 30 mismatch samples at ff_hot with high passives, written by `make phase-mismatch`.
