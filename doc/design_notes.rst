Design notes
============

Each entry is a design failure met while building the first cut, with its
cause and its fix. Figures are from scratch runs of single blocks or benches
on the schematic, at the corner named, made while each block was designed.
They are not rerun in CI. The figures that CI makes are in the README.

Switch and driver
-----------------

Turn-on device held on at the start of hold
   When the turn-on PMOS's gate was switched by the turn-off node, the falling
   switch gate coupled it down, so the device stayed on, dumped boost charge
   and pulled the bottom plate and the input down at the sampling edge (about
   45 mV of held error). The driver now has its own ``on`` phase, which falls
   four stages ahead of the turn-off edge.

Charge device overstressed while the bottom plate waits for ground
   With the charge PMOS gated by the switch gate, the boost node at vin + vdd
   faced a grounded gate between the sampling edge and the late phase. The
   charge device now has a gate of its own, pulled towards the bottom plate
   only in the late hold phase.

Slow recharge of the boost capacitor
   A 2 um charge device left a recharge time constant of about 0.9 ns. It is
   now 6 um (about 0.3 ns, ten of them in the hold).

Kit model refuses some multi-finger devices at ff and 85 C
   nfet_01v8 at w = 6, l = 0.15 with nf = 2 or 3 fails the model's parameter
   check ("u0 not positive") and aborts the transient. Those devices use one
   finger, and every size was run at all four corners.

Delay node kicked below vss
   The ``off_late`` node, a small inverter driving large NOR gates, went
   277 mV below vss at ff_hot. The second delay stage is larger now.

Charge gate lagging at the start of track
   The protection device pre-charges the switch gates, which lifted the bottom
   plate before the charge gate could follow, so the charge device saw 2.14 V
   and leaked boost charge into vdd. A ``follow`` phase and two more chain
   stages fix the order.

Bottom plate pulled below vss
   With ``on`` rising ahead of the turn-off node, the gate was charged from the
   boost capacitor alone and dragged the floating bottom plate to -0.26 V.
   ``on`` now rises with the turn-off node.

Short overshoots across the supply (open)
   Coupling and Miller overshoots of 40 to 110 mV lasting tens of ps cross the
   stress row at ff_hot, while the static boosted levels keep about 175 mV
   below vdd. Three attempts were recorded, each a scratch run of the stress
   bench at ff_hot.

   1. Four small switch and driver devices shrunk from 1 um to 0.42 um moved
      the margin from -157 mV to -111 mV on the schematic. This is kept.
   2. The follow edge kicked the switches' follower gates up through the
      overlap of their gates while the late edge kicked the charge gates down
      (2.09 V gate-drain on the charge_on device). Follow pull-ups of 1 um
      and a 1.5 um track-side late pull-down gave -89 mV on the schematic,
      with SFDR within 1 dB at tt and ss_hot. On the extracted core the margin
      went from -91.1 mV to -92.5 mV, because the wiring capacitance already
      damps those two edges and the worst device is then the delay inverter
      after the turn-off node (off_n at 2.07 V). It was not kept.
   3. Attempt 2 with the clock buffer's pull-up cut from 1.26 um to 0.42 um, to
      slow the edge behind the Miller bump of track_n, gave -90 mV on the
      schematic, with the bump on the turn-off node taking its place. It was
      not kept.

   The remaining overshoots come from fast edges on nodes that hold the
   sampling edge's timing, so the row stays in ``signoff/pending`` with
   -91.2 mV on the extracted core in the sign-off run.

Boost-capacitor fault too mild at the typical corner
   The design's margin means that a boost capacitor at a tenth of its value
   still gives 51.3 dB at tt, above the 50 dB row, while ss_cold drops to
   19.3 dB. The planted fault is therefore aimed at the project row
   ``sfdr_ss_cold``, the SFDR at the slow, cold corner alone, so that it
   reruns one tb and not four. Nothing in the design was weakened to catch
   it.

Layout
------

Multi-finger devices in LVS
   Magic extracts one device a finger and netgen adds the widths of parallel
   devices without comparing nf, so a drawn 8 x 3 um nfet matches w = 24 with
   any nf and fails w = 3 with nf = 8. The schematic's w is the total width,
   and the finger count of each device is drawn as the schematic gives it,
   which LVS cannot confirm.

Vias beside a capm plate
   Magic grows a via2 cut by 0.04 um and a via3 cut by 0.06 um before its capm
   spacing checks, so a cut 0.1 um from a capm edge failed. The array's cuts
   sit 0.14 um from the plate, which is why the pitch cannot shrink below
   3.6 um with side tabs.

Implant slivers between neighbours
   Devices drawn 0.28 to 0.63 um apart left slivers of nsdm or psdm that broke
   the 0.38 um implant spacing. The driver and the switch fill the implant
   between neighbours in a row.

Minimum-area pads on narrow tracks
   A via stack stretches its met3 pad to the 0.24 um2 minimum area, which on a
   0.3 um track left 0.015 um notches and hit nearby met3. Tracks that carry
   vias are 0.34 um wide, and isolated stacks use a wider-than-tall pad.

Droop on the extracted core
   The first sign-off run of the extracted core missed the droop row with
   6.58 mV at ff_hot, against 0.18 mV on the schematic. The droop bench moves
   the input by 0.6 V a side during the hold, and the extracted switch coupled
   4.9 fF from in to top, 4.4 fF of it between the met1 source and drain
   stripes that ran side by side, 0.17 um apart, along every finger of the
   24/0.15 sampling device. The held node followed the input by about 1.1%.
   The sampling device now carries met1 on its source stripes only over the
   input band and on its drain stripes only over the top-plate band, with li1
   along the rest of each stripe. The coupling fell to 2.3 fF and the droop to
   3.19 mV at ff_hot (a scratch run of the droop bench on the extracted core).
   The same coupling makes the held sample follow the input during hold by
   about 0.5%, which is linear and leaves the SFDR row unchanged.

Arrays, top level and benches
-----------------------------

Scratch capacitance decks
   Including only the capacitor models fails on an undefined ``sw_mm_cmim``.
   A deck that reads the MIM model needs the global models and the corner's
   parameter files too.

Measures in a control loop
   Every ``meas`` prints ``name = value``, and each printed name is a figure.
   The tb reads its held samples by index after ``linearize`` on the 10 ps
   grid, and the wake bench echoes each edge as a line of text.

Runt placement in the wake bench
   With en rising at 20.9 ns the runt track pulse settled fully, and the
   driver's changes moved the window. en now rises at 21.35 ns, the latest
   point that still gives a partial runt at tt and ff_hot.

Simulator accuracy floor of the SFDR
   In a scratch run of the tb at tt on an earlier revision of the driver, the
   same netlist gave 92.5 dB at the default reltol and 88.4 dB at
   reltol = 1e-4, so figures above about 85 dB are at the simulator's floor.
   Three scratch runs of the tb at tt with the DAC driver stand-ins then gave
   83.49 dB at the default tolerances (226 s), 86.36 dB at reltol = 1e-4
   (292 s) and 86.79 dB at reltol = 1e-5 with a 5 ps step and tighter abstol
   and vntol (574 s). The last step moved the figure by 0.43 dB, under the
   1 dB aimed for, so the tb now sets reltol = 1e-4 at its 10 ps step.

Bottom plates on an ideal ground
   Every testbench held the bottom plates on node 0, while in the converter
   they return through the DAC drivers, whose on-resistance carries the
   array's tracking current. The port table now bounds each group's driver at
   5 kohm divided by its unit count (40 ps with the group's capacitance), and
   every testbench returns the bottom plates through taulis_dac_load at
   exactly that bound at ss, 85 C and 1.62 V. Scratch runs of the tb at
   ss_hot with reltol = 1e-4 gave 89.5 dB on an ideal ground, 84.5 dB with
   the stand-in and 84.6 dB with plain resistors of the same value, so the
   driver's own nonlinearity does not matter and the return resistance does.
   Without the comparator pair on the top plates the stand-in run gave
   101.9 dB. The cause is charge sharing at the sampling edge. The tracking
   current holds each bottom plate about 7 mV off vss, which relaxes to vss
   once the switch has opened, and the array's charge is then shared with the
   top plate's nonlinear load, mostly the comparator's gate. The macro's own
   top-plate loads are already small (the switch's drain and a buffer gate of
   at most 35 fF), and the figure keeps more than 30 dB of margin over the
   50 dB row, so nothing in the macro was changed for it. A SAR whose
   comparator input capacitance varies more must keep its drivers well below
   the bound.

Run times counted from the sequencer's build
   The run-time table of the first clean-clone CI run gave a pedestal sample
   137 s and the power-down bench 643 s, while the same runs take 5 s and
   40 s of CPU time. Every run folder of a bench that co-simulates the
   sequencer holds a link to build/rtl/taulis_sequencer.vvp, and
   tools/bench_times.py read the time of the link's target, so each run's
   span began when the sequencer was built. The tool now leaves links out.
   In a scratch run of the pedestal bench at tt with six samples, two at a
   time, the old count gave 51 s for the longest sample and the new one 7 s.

Clock period as a parameter
   When the fixture first gave its clock the period ``{period}``, the
   power-down current at tt moved from 0.01541 to 0.01571 uA, and the other
   benches kept their figures (scratch runs of the pdn bench at tt before and
   after). ngspice writes a parameter back into the line with 16 digits, so
   the period became 4.99999999999999928e-09 s instead of
   5.0000000000000001e-09 s, and the shifted breakpoints moved the time
   steps. The clock keeps its period as a number, and the measures read it
   from a ``.csparam`` vector. For the same reason the test-mode bench fills
   the supply into its copy of the fixture, because 1.98 through a parameter
   differs from the number in its last bit.

Hand-run copies of a deck
   A copy of a run folder's deck, run by hand, aborts in the BSIM4 parameter
   check (``Drout = -0.54814 is negative``), with or without mismatch.
   sign-off runs each deck with the .spiceinit of the run's spice/ folder,
   which sets ``ng_nomodcheck`` and ``ngbehavior=hsa``. Copy that file into
   the folder before you run a deck by hand. With it, sample 1 of the
   pedestal bench at tt, run by hand with ``rusage all``, took 4.8 s, of
   which 1.0 s went to loading and expanding the netlist, over the same 2050
   time points as the run with no mismatch.

Test-mode reads at a longer time step
   The eleven reads of the testmode bench take about half of the CI's CPU
   time, and each read spends most of its 13700 time points at the 50 ps
   limit that its ``tran 50p`` sets. In scratch runs of the testmode bench at
   tt, a 100 ps limit cut the bench from 480 to 339 s of CPU time, but moved
   single reads by up to 71 uV and the residual from 0.1098 to 0.0963 mV.
   The period rounded by two ulp (Clock period as a parameter) moved two
   reads by 18 and 5 uV and the residual to 0.1201 mV, so the longer step
   moves the reads well beyond the simulator's own spread. The reads keep
   their 50 ps limit.

Parallel runs on a small machine
   At ``-j 8`` on two processors, eight simulations shared two cores and
   every tb and testmode run passed its 30-minute time-out. ``make check``
   now starts as many runs as ``nproc`` gives (the processors that the
   process may use), the testmode bench runs two decks at once only where
   two processors are free, and the flow takes two threads or one.

Test buffer and sequencer
-------------------------

Follower too slow at 5 uA
   Under the 80 fF gate limit a follower at 5 uA has a gm of 57 to 75 uS, a
   pin time constant of 67 to 88 ns and only 3.5 to 4.6 time constants in the
   window. A 3:1 mirror gives 15 uA a follower and a gm of at least 137 uS.

Curved first DC sweep
   The first follower, 16/0.35, gave a 1.56 mV residual at ss_cold from
   short-channel effects in the lvt device. At 12/0.5 the residual is 0.32 mV.

Transmission gate dead band at ss_cold
   A gate of pfet_01v8 and nfet_01v8 reaches 250 kohm between 0.8 and 1.0 V.
   An lvt PMOS of 40/0.35, with the higher source level that 15 uA gives,
   keeps the gate under 954 ohm.

Pre-charge leakage at ff_hot
   A 40/0.15 pre-charge PMOS leaked 0.2 to 0.7 uA into the selected follower
   and pushed the residual to 1.08 mV. At 80/0.35 with a stronger NAND the
   residual is 0.73 mV, and a discharged pin still reaches 1.60 V in one cycle
   at ss_cold.

Sequencer outputs frozen in co-simulation
   Without a ``timescale`` the Icarus outputs never changed in d_cosim. The
   RTL now sets ``timescale 10ps/10ps``. A 1 ps tick made Icarus report a time
   reversal whenever ngspice rejected a step, and a 1 ns tick delays the
   outputs by about 0.45 ns.

Double clocking in co-simulation
   The adc_bridge reports an unknown level between its thresholds, so a slow
   clk_seq edge read as 1, x, 0 counted as two falling edges and a k = 6 hold
   lasted 33 cycles. The co-simulation wrapper reads an unknown input as low.

Default bridge delay
   d_cosim and the bridges default to 1 ns delays. They are set to 10 ps.

Start held high across a reset
   The sequencer's testbench found that a start still high when en or rst_n
   was released began a read three to five clock edges later, with no rising
   edge of start, because the synchroniser reset to zero. Its three stages
   now reset high, so only a rising start begins a read, as after test_en.
   The original RTL gave 371 mismatches in the testbench.

Sequencer inputs too late for the slow corner
   The first flow run constrained the tester's inputs to arrive 2.5 ns after
   the falling edge of clk_seq and gave -0.68 ns of setup slack at the slow
   corner on the path from hold_exp to sel_n. The inputs are static during a
   read or pass a synchroniser, so they are now constrained at 1.0 ns, which
   gives 0.235 ns of setup slack.

Step sources in the read deck
   When the test-mode read deck was moved out of Python, its en, test_en,
   start and bias steps were first written as equal pulse sources, and the
   residual at tt moved from 0.1098 to 0.1201 mV. Changing only those sources
   in the old deck moved one read by 18 uV, so the cause was the simulator's
   time steps and not the circuit. The steps are pwl sources again, with a
   comment in the deck that says so, and the figures equal the old ones.

Model
-----

Model fitted too smoothly
   The first fit of the model gave every measured function of the held level
   a fourth-degree polynomial and predicted 91.57 dB at tt on the extracted
   core, 4.0 dB above the transistors' 87.54 dB (scratch run of the model
   bench against the tb of the sign-off run of commit 39ceaa9). The harmonics
   that set the SFDR are 10 to 30 uV on each side, and the fourth-degree fit
   left 8 uV of smooth structure out of the pedestal and 0.13 ps out of the
   sampling delay, which at 0.19 V/ns is 25 uV. The same data gave 98.8 dB at
   the second degree and 87.1 to 87.4 dB from the sixth degree up. Each
   function now takes the lowest degree that follows its block runs to within
   1 uV of held voltage at the fastest slope of a full-scale tone, and the
   model gives 87.30 dB, 0.24 dB from the transistors.

Ramp asymmetry
   The openings found from rising and falling ramps differ by 0.6 to 1.5 ps
   at every level, so the held error has a part that is even in the slope. In
   scratch runs of the level deck at 0.15, 0.45 and 0.75 V that part was 43 to
   66 uV at the deck's 0.15 V/ns and 2 to 14 uV at half that slope, closer to
   the square of the slope than to its magnitude, while the odd part halved
   exactly. What the difference of the two sides keeps of it is under 6 uV, a
   spur under -100 dBc, so the model takes the mean of the two openings.

Model away from the typical corner (open)
   The model is held to the transistors at tt only. A scratch run of the model
   bench at ff_hot gave 90.08 dB against the tb's 81.05 dB in the sign-off run
   of commit b42cd61. There the tb's third harmonic is -81.1 dBc while the
   model's is -90.1 dBc, and the model's second harmonic on each side is 6 dB
   above the tb's. The hold coupling was suspected first, because it is
   measured with 100 mV steps beside the held level and applied as a constant
   ratio, while the input crosses the whole range between the opening and the
   read. A scratch run that swept the input across the range in the hold found
   up to 32 uV of departure from the constant ratio at ff_hot. A scratch model
   that fitted the hold shift as a surface of held level and input gave 85.8 to
   94.1 dB at ff_hot and 85.3 to 87.5 dB at tt, depending only on the degree
   of the surface, because the staircase readings carry about 10 uV of
   simulator noise. That leaves the gap unexplained, so the model was kept as
   it was. Use the model's sweep for the shape of the SFDR at tt, and the tb
   for the other corners.
