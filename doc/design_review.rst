Design review
=============

The plan was reviewed before design work by reviewers who had only the
specification and the plan, and who reported faults only with a failing case.
A second reading of the plan added rows 9 and 10. Rows 28 to 36 are from
the review of the plan for the zero-input sample mode and the phase order over
mismatch, and row 37 from a review of the documents. Each row gives the case,
its severity, the fix, and the test or run that covers it. A row whose part is
not built names the entry in ``signoff/pending`` that holds it open.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 30 28

   * - No.
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - 1
     - Test-buffer headroom at ss_cold. The pfet_01v8_lvt threshold is about
       0.70 V there, so a 0.75 V held level leaves 0.07 V for the current
       source at 1.62 V, and the read compresses by about 15 mV above 0.67 V.
     - serious
     - The follower runs at about 5 uA in moderate inversion, with overdrive
       plus the current source's saturation voltage under 0.15 V at ss_cold and
       a large mirror output device.
     - Bench buffer_dc at ss_cold (dc_residual_mv, headroom_mv), and the
       testpin row at ss_cold. The first sweep, with a 16/0.35 follower at
       5 uA, left a 1.56 mV residual. The final follower, 12/0.5 at 15 uA,
       leaves 0.32 mV with 102 mV of headroom.
   * - 2
     - The follower's gate loads each top plate. Sized for 50 uA it would add
       about 0.5 pF, and its off-state capacitance varies with the held voltage.
     - serious
     - The gate adds at most 80 fF in either state, its off state is defined
       (source and well at vss), and the held-node capacitance is budgeted per
       corner. Every bench loads the top plates with the buffer's input.
     - Bench testmode prints c_hold_ff, c_hold_on_ff and c_buffer_ff at every
       corner, and bench model prints them at tt.
   * - 3
     - en does not reach the sequencer or the buffer, so power-down in the
       middle of a read leaves the bias flowing and the counter frozen.
     - serious
     - en low resets the sequencer (asserted at once, released on clk_seq) and
       gates buf_en, pre and both selects at the buffer.
     - Bench pdn enters power-down in the middle of a read (pdn_current row),
       and bench logic drops en during a hold and during the pre-charge cycle
       (logic_bench row).
   * - 4
     - The testmode bench's CPU time was understated about five times.
     - serious
     - testmode is a command bench of ten short read decks, run two at a time
       and fitted afterwards.
     - The run time of every bench in the CI run, listed in the README.
   * - 5
     - Small hold exponents (k of 0 or 1) give no defined window and can leave
       a select closed after busy falls.
     - serious
     - Every k from 0 to 7 has a defined sequence, no gate closes for k below
       2, and no select stays closed once busy falls.
     - Bench logic runs k = 0, 1, 2, 6 and 7 on both sides and checks every
       cycle that no select is high once busy falls (logic_bench row).
   * - 6
     - Budgets used 0.57 pF at every corner, while the held node spans 0.47 pF
       (ff_hot) to 0.78 pF (ss corners).
     - minor
     - Each budget uses its own corner's capacitance.
     - c_hold_ff from bench testmode at every corner, and the droop row at
       ff_hot.
   * - 7
     - A first read from a discharged pin slews for 155 ns and kicks the held
       node about 0.3 V.
     - minor
     - A PMOS pre-charges atest to vdd in the first hold cycle, so the follower
       only pulls the pin down.
     - Bench testmode starts its first read from a discharged pin.
   * - 8
     - The tester may apply ibias before test_en or keep it after, which can
       pull ibias below vss or make a static path.
     - minor
     - The reference diode stays connected and only the output sources are
       switched off, at their gates. ibias is sunk only while en and test_en
       are high.
     - Bench testmode runs a case with ibias applied before test_en and removed
       after it.
   * - 9
     - In the finished converter the SAR could convert during a stretched hold
       and move the top plates by hundreds of millivolts, so the follower would
       read DAC activity. Every bench ties the bottom plates to vss.
     - serious
     - The port table requires the DAC drivers to hold botp and botn at vss
       whenever test_en is high, and the SAR must not convert then.
     - A rule of the port contract. The SAR is later work, so the case stands
       in ``signoff/pending`` under sar_frozen_in_test_mode.
   * - 10
     - The first read after test_en can sample before the buffer is biased,
       and the follower's source rising during the hold then kicks the held
       node.
     - serious
     - start must follow test_en, ibias and en by at least 100 ns. The
       follower's source settles within 1 mV 80 ns after buf_en at ss_hot, the
       slowest corner, and a read started 30 ns after the bias was 21.6 mV off
       (scratch transients of the buffer and of the whole macro at ss_hot,
       made while the delay was chosen and not rerun in CI).
     - Bench testmode runs one read that starts with the buffer off and waits
       exactly 100 ns (first_read_error_mv).

Review of the first landing and of the layout plan
--------------------------------------------------

The first landing on the schematic was reviewed against the specification, and
the layout plan, the port contract of the bottom plates and the benches that
run on the extracted core were reviewed before the core was drawn. Rows 11 to
13 come from the first review and rows 14 to 19 from the second.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 30 28

   * - No.
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - 11
     - Every bench held the bottom plates on an ideal vss, while in the
       converter they return through the DAC drivers. A plain nfet per group
       lowered SFDR from 93 to 72 dB at ss_hot and the held amplitude by up to
       2.5%.
     - serious
     - The port table bounds each group's driver at 5 kohm divided by its unit
       count, and every bench, the decks that testmode fills included,
       returns the bottom plates through taulis_dac_load at exactly that bound
       with its gates on vdd. The mechanism is in the design notes.
     - Every row of the sign-off runs with the stand-in. Scratch runs of the tb
       at ss_hot gave 89.5 dB on an ideal ground and 84.5 dB with the stand-in.
   * - 12
     - SFDR figures of 84 to 93 dB sat at the simulator's floor and moved by
       4 dB between two reltol settings, so they showed neither margin nor
       trend.
     - minor
     - The tb sets reltol = 1e-4, which is within 0.5 dB of reltol = 1e-5 with
       half the time step.
     - Scratch runs of the tb at tt at three tolerance settings, recorded in
       the design notes.
   * - 13
     - The project's stress row missed by 111 mV at ff_hot on glitches of tens
       of ps.
     - minor
     - Three recorded attempts, the last two on the follow and late phases and
       on the clock buffer. The row stays in ``signoff/pending`` with its best
       figure.
     - Bench stress at ff_hot in CI, and at the crossings (``doc/crossings.rst``).
   * - 14
     - Both circuit faults escape once the core runs from its layout, because
       the patches edited only the schematic and the faulted copy simulated the
       unchanged GDS.
     - serious
     - Each circuit fault inside the core patches the schematic and the layout
       script together and rebuilds with ``make layout``.
     - The boost_cap_tenth and switch_width_mismatch faults, rerun by sign-off
       on the extracted core in CI.
   * - 15
     - Array units packed at the capm spacing break capm.2b and Magic's
       capm-to-met3 spacing, over 100 violations an array.
     - serious
     - One uniform spacing of 1.75 um between capm edges for every unit and
       dummy (a 3.6 um pitch), bottom plates out through via2 tabs to met2, no
       met3 between units, top plates on narrow met4 straps.
     - Zero DRC errors in both decks in ``signoff/taulis_core.toml``.
   * - 16
     - The stress deck probed nested nets of the macro that the flat extracted
       core names differently, and testmode inlined the schematic core unless
       sign-off gave it taulis_core.
     - serious
     - The stress deck instantiates taulis_core itself, so that sign-off
       renames its probes. testmode lists taulis_core among its cells and
       stops with an error when sign-off does not give it.
     - The stress run folder's deck probes the extracted core's nets (for
       example ``v(xcore.xdriver_clock)``), and a pytest case checks that
       testmode refuses a netlist without taulis_core.
   * - 17
     - Magic counts met4 over a unit's own plate as capacitance beside the MIM
       model, up to 52 fF a side with full pads.
     - minor
     - Narrow met4 straps between the rows and one 0.33 um stub a unit.
     - c_hold_ff from bench testmode on the extracted core.
   * - 18
     - testmode's own decks held the bottom plates on node 0, and a stand-in
       whose gate sits at a fixed 1.8 V is stronger than its bound at 1.62 V.
     - minor
     - Every deck, those that the command benches fill included, uses
       taulis_dac_load with its gates on vdd.
     - The stand-in in every bench.
   * - 19
     - An 8 x 8 grid has no centre unit, so the single-unit groups cannot be
       common-centroid.
     - minor
     - b1 and b0 take the two units beside the centre on one diagonal. Every
       other group is placed in point-symmetric pairs, which the layout script
       checks when it loads.
     - The layout picture in the README, and the pedestal row on the extracted
       core.

Review of the plan beyond the specification
-------------------------------------------

Once every row of the specification was met, the plan for the work beyond it
(hold feedthrough, device stress, the SAR's use of the held nodes, CI time) was
reviewed against the netlists, the benches and the design notes. Rows 20 to 24
cover its findings on the core and the benches, and rows 25 to 27 its findings
on the drawn macro and its views. Its finding on the model away from its tuned
point belongs to later work.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 30 28

   * - No.
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - 20
     - A cross-coupled dummy whose gate follows the sampling gate's path sits
       near vdd less a threshold in track, so it conducts beside the switch
       and each top plate tracks a mix of both inputs. The model's level deck
       stepped both inputs together, so with cross-coupling it would read own
       and cross coupling as one figure and apply it to each side's own input.
     - serious
     - The cancellation is drawn wiring with no device at all: a met4 plate of
       each top plate over a met3 plate of the other side's input. The level
       deck steps each input on its own, and the model carries an own and a
       cross coupling.
     - The feedthrough row at every corner, the droop row, the model bench's
       hold_coupling_pct and cross_coupling_pct, and the model goal at tt.
   * - 21
     - Slowing the driver's edges to cure the stress rows breaks the phase
       order that protects the switch: on ahead of off drags the boost
       capacitor's bottom plate below vss, a late follow phase overstresses
       the charge device, a late fall of late shorts the input to vss, and
       moving a phase gate changes the turn-off slope.
     - serious
     - No edge was slowed. The three new attempts damp off_n and off where
       they are, with MIM capacitors to vdd, and keep the late wire away from
       the on wire. The stress bench prints, beside its margin, the lowest
       boost-capacitor bottom plate, the margin of every phase order, the
       gate's fall time and the aperture and off delays.
     - The stress bench's figures at every locked corner and crossing
       (``doc/crossings.rst``), with the SFDR at tt and ff_hot for each
       attempt in the design notes. Both stress rows stay in
       ``signoff/pending``.
   * - 22
     - The bottom-plate contract gave no time. A SAR that lifts the 32-unit
       group while the switch still conducts is pulled back by the input and
       lands a full-scale step below it when the group returns.
     - serious
     - The port table gives the earliest move, 1.5 ns after the clock pin
       falls, against a latest switch opening of 1.14 ns at ss_cold, the
       SAR's 2.0 ns window and the top-plate range of vss to vdd.
     - The sar bench's rows sar_held and sar_stress at every corner, which
       make the first move at that instant and print the off delay and the
       first move's margin beyond it.
   * - 23
     - Extending the model to more corners, frequencies and amplitudes inside
       CI would add six tb runs to a CI that already exceeded its 100
       CPU-minute budget, and the planted width fault reran all 30 pedestal
       samples.
     - serious
     - The width fault is aimed at a pedestal row with no mismatch at every
       corner, which runs four short decks, and the boost-capacitor fault at
       the SFDR row at ss_cold, which reruns one tb. The model's checks away
       from its tuned point are later work and add nothing to CI yet.
     - The CI run's user and system time in the README's run-time table.
   * - 24
     - The plan's shares of CI time were wall times that added up to more
       than the CPU total.
     - minor
     - The budget is stated in user plus system CPU time, as ``time bash
       .ci/run`` reports it.
     - The README's run-time table.
   * - 25
     - Sign-off's analog kind has no logic check, so nothing checks the
       macro's Verilog view.
     - minor
     - tests/test_views.py checks that the Verilog view, the netlist for LVS
       and the LEF carry the same ports in the same directions, and runs a
       short testbench on the Verilog view.
     - The views test on build/views, which ``make check`` builds first.
   * - 26
     - Sign-off could not serve the macro's LVS as first planned.
       ip/taulis.spice included the co-simulation view, whose d_cosim
       instance and bridges LVS refuses and whose 24 pin-buffer transistors
       the routed block lacks, while every deck of signoff/taulis.toml needs
       the co-simulation. Kind analog has no key for a routed block, so the
       sequencer can enter only as flat cells, whose schematic must list
       buffers, antenna diodes and decaps with power pins.
     - serious
     - ip/taulis.spice instantiates taulis_logic without including it. The
       decks of signoff/taulis.toml include the co-simulation view, whose two
       inverters an output stand for the routed block's own output buffers.
       signoff/taulis_macro.toml takes build/flow/taulis_logic.spice, which
       the flow writes from the routed design with power pins and every placed
       cell that holds devices (flow/lvs_netlist.tcl and flow/lvs_netlist.py).
       The new rows stand in their own limits files, which sign-off reads as
       the configuration's own limits until they are locked.
     - LVS of signoff/taulis_macro.toml, and the run folders of
       signoff/taulis.toml, whose decks run the sequencer in co-simulation
       with the extracted core and buffer.
   * - 27
     - A buffer on the axis needs top-plate wires that can run beside the
       input wires and add hold feedthrough that the core's cancellation does
       not see.
     - minor
     - The inputs leave the macro on its south edge, and the held-node wires
       to the buffer run north over the vss bar, away from them. The
       extraction found the held node's own south pin coupling to the
       cancellation's plate, which was fixed by moving the pin and shielding
       it.
     - ``make coupling``, with the core's and the macro's figures in the
       README (Layout, The macro).
   * - 28
     - The short's settling left out the bottom-plate return. At ss_hot with
       high passives and the stand-ins at their bound, 250 ohm of short and
       78 ohm of return give a 222 ps loop, and 1.3 ns of track leaves 1.7 to
       2.9 mV of a 0.6 V difference.
     - serious
     - The short is one 10/0.15 finger, about 150 ohm at ss and 85 C, for a
       loop time constant of about 100 ps with the stand-ins at their bound.
       Its junction, charge and leakage are in every bench that holds the
       core.
     - Row zero_offset at every corner, after a full-scale sample of each
       sign (bench zero), and zero_mismatch over 30 mismatch samples at tt.
   * - 29
     - A latch that is transparent while clk is low lets a cal edge just
       before the clock rises reach the track gate after the clock, a runt
       track and a late short, and a bench that changes cal only while clk is
       high cannot fail.
     - serious
     - rtl/taulis_zero.sv registers cal on the falling edge of clk_seq, 3.5 ns
       ahead of the track that it controls. cal is constrained in the flow like
       the tester's inputs, and its setup and hold about the clock pin's
       falling edge are in the port table.
     - ``make zero-window`` runs the bench zero_window on the drawn macro,
       with the register and the driver as extracted transistors, outside CI.
       It steps cal from 1 ns before to 0.6 ns after the clock pin's falling
       edge at ss_cold and ff_hot (row zero_window of tb/zero_window.toml).
       On commit 04c10ec every period was a whole track or a whole
       zero-input sample at both corners.
   * - 30
     - With cal gated by en only, a zero-input period during a test-mode hold
       averages the held nodes, every read collapses to mid-scale and the
       two-point fit still passes.
     - serious
     - test_en clears the request at every edge, so test mode overrides cal.
     - Row zero_testmode compares a full-scale read with cal held high
       directly with the same read with cal low at every corner. The planted
       fault zero_not_cleared_by_test_en is caught by the logic bench.
   * - 31
     - After a long power-down the top plates sit near 0 V, a runt first track
       charges them only partly, and a zero-input sample taken next measures
       the comparator 0.15 to 0.3 V below its working common mode.
     - serious
     - The request register is cleared while en or rst_n is low and released
       from the third sampling edge after en rises.
     - Row zero_wake at every corner (bench zero_wake, discharged top plates,
       cal high from the start, common mode printed beside a normal
       sample's), and the logic bench's directed case of cal at wake.
   * - 32
     - A zero-input period has no track, so the short cannot be timed by the
       switches' chain.
     - minor
     - The short has its own gate in the driver, zero AND the gated clock,
       which opens at the clock's fall, before the SAR's earliest move.
     - The sar rows at every corner with the short drawn, and the stress
       bench, which watches the short and its gate through two zero-input
       periods.
   * - 33
     - A clock-gating latch on the clock pin ahead of the enable NAND would add
       about 1.4 uA of switching in power-down.
     - minor
     - The request is registered on clk_seq, behind the enable NAND.
     - Row pdn_current, with cal held high in the pdn bench.
   * - 34
     - The short's leakage was given for 1.2 V across it in a hold, where the
       held difference is at most 0.6 V, while during a conversion the plates
       differ by nearly vdd.
     - minor
     - The droop and SAR-activity rows each carry the short's leakage at their
       own condition.
     - Row droop at ff_hot and the sar rows at every corner, with the short
       drawn.
   * - 35
     - A mean of 11.5 ps for the phase order with a 3-sigma low of 10 ps
       allows a sigma of only 0.5 ps.
     - minor
     - The order's margin is shown over 30 mismatch samples, with the mean
       less 3 sigma at least 0.
     - ``make phase-mismatch`` at ff_hot with high passives
       (doc/phase_mismatch.csv): mean 11.55 ps, 3 sigma 1.25 ps, mean less
       3 sigma 10.30 ps.
   * - 36
     - A phase-order run made before the zero-input gates were added would be
       stale.
     - minor
     - The run is made on the drawn driver with those gates.
     - The same run, on commit d98041f, whose core is the one signed off.
   * - 37
     - A tester sinking ibias with en low draws it from vdd through the
       reference diode, which en does not switch.
     - minor
     - ibias is 0 A unless en and test_en are high.
     - Row pdn_current, whose bench drops ibias with en.
