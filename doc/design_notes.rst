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
   below vdd. The first three attempts were each recorded with a scratch run
   of the stress bench at ff_hot.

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

   The sign-off run left the row at -91.2 mV on the extracted core, and the
   crossings added a second row at ss_cold with 1.98 V (-124.6 mV). Scratch
   runs of the stress bench that printed every device's peak then showed that
   each inner node of the driver crosses its rail when its input switches, by
   the charge that the input's edge couples through the overlap of the node's
   own inverter and through drawn wiring. At ss_cold with 1.98 V the worst
   were off_n (2.105 V), off (2.080 V), clock_n (2.076 V) and the gate-drain
   voltage of each switch's charge_on device (2.067 V), so removing one
   overshoot gains only the step to the next. The next three attempts were
   drawn into the core, extracted, matched and checked clean, and each was
   kept.

   4. A 3.2 x 3.2 um MIM capacitor (about 20 fF) from off_n to vdd, above the
      driver's top rail. The extraction showed 1.5 fF of wiring from off to
      off_n beside the delay inverter's own overlap, so off_n followed most of
      off's edges. off_n left the list of worst devices, and late now rises 80
      to 245 ps later in the hold.
   5. The late wire kept apart from the on wire: the driver's late stub 1.7 um
      from the on stub instead of 0.8 um, and the off jog column placed between
      the on and late columns. The coupling from late to on fell from 4.3 fF to
      2.3 fF, most of the rest being inside the switches. At ff_hot late's
      falling edge had pulled on 50 mV below vss while stage4 overshot, the
      worst pair after attempt 4.
   6. A 3.55 x 3.55 um MIM capacitor (about 25 fF) from off to vdd, beside the
      first one. The rising stage4 couples into off through the 40 um of the
      last stage just before off falls. The gate's fall time is unchanged, the
      aperture delay grows by 5 ps at tt, and on now rises 11 to 37 ps after
      off instead of 20 to 58 ps.

   Two other cures were tried only as scratch edits of the extracted netlist.
   Driving the delay inverter from stage3 instead of off made stage3's own
   overshoot the worst (-104 mV at ss_cold with 1.98 V). Deriving on from
   off_n, so that on cannot rise ahead of off, left the margin at -91 mV at
   ff_hot, because on's dip below vss came from the late wire, and delayed on
   by 110 to 140 ps.

   The table gives both rows, the worst skewed crossing (fs, -40 C, 1.98 V,
   low passives, from Crossings of the ranges) and the SFDR of the tb. Every
   figure is from a scratch run of the stress bench or the tb on the extracted
   core, made on the design before the attempts (commit 7cc1b91) and after
   each attempt.

   .. list-table::
      :header-rows: 1

      * - Design
        - stress at ff_hot, mV
        - stress_cold, mV
        - fs_cold_hv, mV
        - SFDR at tt, dB
        - SFDR at ff_hot, dB
      * - Before attempt 4
        - -91.2
        - -124.6
        - -126.2
        - 87.54
        - 81.05
      * - Attempt 4
        - -86.5
        - -100.4
        - -98.6
        - 86.07
        - 80.52
      * - Attempt 5
        - -77.5
        - -100.1
        - -98.3
        - 84.34
        - 80.38
      * - Attempt 6
        - -72.2
        - -96.3
        - -91.3
        - 84.92
        - 80.78

   The SFDR at tt is near the simulator's floor (Simulator accuracy floor of
   the SFDR), and every figure keeps more than 30 dB over the 50 dB rows. The
   stress bench's timing figures at the locked corners, from the same runs,
   show that no phase order broke and that the turn-off edge kept its slope
   (the driver's budget is a 60 ps gate fall at tt):

   .. list-table::
      :header-rows: 1

      * - Design, corner
        - boost_bottom_min_mv
        - on_fall_margin_ps
        - on_rise_margin_ps
        - follow_rise_margin_ps
        - late_fall_margin_ps
        - late_rise_margin_ps
        - gate_fall_ps
        - aperture_delay_ps
      * - Before, tt
        - -82.4
        - 219.9
        - 36.8
        - 60.0
        - 156.4
        - 144.3
        - 42.7
        - 710.6
      * - Before, ss_cold
        - -69.4
        - 338.1
        - 71.2
        - 70.5
        - 242.8
        - 242.4
        - 53.5
        - 1108.6
      * - Before, ss_hot
        - -71.4
        - 304.8
        - 51.9
        - 84.3
        - 216.4
        - 197.9
        - 59.2
        - 989.7
      * - Before, ff_hot
        - -91.6
        - 171.4
        - 25.1
        - 52.4
        - 121.0
        - 105.1
        - 39.3
        - 548.4
      * - 4, tt
        - -82.4
        - 220.0
        - 36.9
        - 60.0
        - 156.0
        - 265.9
        - 42.7
        - 710.7
      * - 4, ss_cold
        - -69.5
        - 338.2
        - 70.9
        - 70.5
        - 242.4
        - 485.8
        - 53.4
        - 1108.7
      * - 4, ss_hot
        - -70.2
        - 304.9
        - 52.0
        - 84.4
        - 215.9
        - 391.0
        - 59.1
        - 989.9
      * - 4, ff_hot
        - -90.7
        - 171.4
        - 25.2
        - 52.4
        - 120.6
        - 185.4
        - 39.2
        - 548.5
      * - 5, tt
        - -82.4
        - 222.7
        - 30.1
        - 62.1
        - 156.7
        - 264.9
        - 42.6
        - 710.9
      * - 5, ss_cold
        - -69.5
        - 341.7
        - 58.4
        - 74.0
        - 243.3
        - 484.1
        - 53.4
        - 1109.2
      * - 5, ss_hot
        - -70.1
        - 308.5
        - 42.6
        - 87.1
        - 216.9
        - 389.8
        - 59.1
        - 990.1
      * - 5, ff_hot
        - -90.7
        - 173.7
        - 20.4
        - 53.9
        - 121.2
        - 184.8
        - 39.2
        - 548.7
      * - 6, tt
        - -84.0
        - 227.6
        - 19.2
        - 64.8
        - 159.2
        - 265.1
        - 42.4
        - 716.2
      * - 6, ss_cold
        - -71.1
        - 348.8
        - 37.4
        - 78.2
        - 247.3
        - 484.4
        - 52.0
        - 1116.5
      * - 6, ss_hot
        - -71.2
        - 316.0
        - 25.9
        - 91.1
        - 220.7
        - 389.9
        - 58.9
        - 998.8
      * - 6, ff_hot
        - -91.6
        - 176.6
        - 13.6
        - 55.9
        - 123.1
        - 184.6
        - 39.5
        - 552.3

   After attempt 6 the worst device at both rows is the enable NAND's output
   clock_n (2.052 V at ff_hot, 2.076 V at ss_cold with 1.98 V), which the
   clock pin's 100 ps edge kicks through the NAND's overlap. Behind it come
   the switches' charge_on devices (2.041 V and 2.067 V), which the follow and
   late edges set. A capacitor on clock_n has no place in the lower tier, and
   the met4 climbs and feeds leave it no route to the space above the driver,
   so both rows stay in ``signoff/pending`` with -72.2 mV and -96.3 mV.

Overshoots at the low supply (open)
   Both stress rows run at 1.98 V, where the boosted levels are highest. The
   stress bench at every locked corner and crossing at its own supply (Crossings
   of the ranges) found the worst case at the ss_cold corner, 1.62 V and
   -40 C, with -109.8 mV, where stage2 falls 110 mV below vss, and the worst
   skewed case at fs, -40 C and 1.62 V with -100.0 mV, where clock_n reaches
   1.720 V. Both are worse than either row (-72.2 mV and -96.3 mV). The
   driver's inner nodes are kicked 72 to 110 mV past their rails by coupled
   edges at either supply, while the limit falls with the supply, so the low
   supply brings no relief. No row runs the stress bench at 1.62 V, and both
   cases stand in ``signoff/pending`` beside the rows. Nothing in the driver
   was changed for them. These figures are from the extracted core of commit
   7fc6414, and the core with the zero-input sample drawn gives -125.1 and
   -104.8 mV (Overshoots of the zero-input gate).

Overshoots of the zero-input gate (open)
   With the zero-input gate and short drawn, ``make crossings-stress`` on
   commit a66d9c2 gave every stress figure 5 to 15 mV worse than on commit
   7fc6414: -76.9 mV at ff_hot (was -72.2), -102.0 mV at ss_cold with 1.98 V
   (was -96.3), -104.8 mV at fs_cold_lv (was -100.0) and -125.1 mV at ss_cold
   with 1.62 V (was -109.8). At the high supply the worst node is now the
   gate's NAND output short_n, which stands high in every normal period, held
   by one 0.65 um pull-up, while the clock's edge couples into it through the
   NAND's clock-gated devices, as it does into the enable NAND's output
   clock_n. short_n reaches 2.082 V at ss_cold with 1.98 V. At 1.62 V the worst
   node is still stage2, now 125 mV below vss. The new gate does not drive
   stage2, and the cause of its larger undershoot was not isolated. The
   gate's input and the wire that reaches it load the clock node, and the
   sampling edge moved 26 ps later at tt and 34 ps at ss_cold. The stress rows
   were already out of reach, and the gate was not changed for them.


Phase order set by the wiring (open)
   On the schematic, on rises about 12 ps ahead of off at every corner
   (on_rise_margin_ps of -11.75 ps at tt and -12.09 ps at ff_hot with high
   passives), and the boost capacitor's bottom plate falls to -147 mV there,
   while on the extracted core on rises 11.5 ps after off and the plate stays
   above -94 mV. Both phases rise from stage4's fall through one pull-up each,
   off through Xoff_pu (16/0.15) and on through Xon_pu2 in series with Xon_pu1
   (3/0.15 each), so their order is a race between two loads on one edge. The
   schematic holds no wiring once the core is drawn, and the extraction gives
   on 13.5 fF of wire, about three times the gates of the four pass devices
   that it drives, and off 25.2 fF. In scratch runs of the first two periods
   of the stress bench at ff_hot with high passives on the schematic, 13.5 fF
   on on alone moved the margin from -11.6 to 26.0 ps, 25.2 fF on off alone to
   -18.6 ps, and both to 19.1 ps.

   Mismatch hardly moves the order. Over 30 samples at ff_hot with high
   passives (``make phase-mismatch``) the margin's sigma was 0.40 ps on the
   extracted core of commit 7fc6414 (mean 11.43 ps, mean less 3 sigma
   10.22 ps) and 0.36 ps on the schematic with the zero-input gates (mean
   -12.12 ps, mean less 3 sigma -13.19 ps). On the drawn driver with the
   zero-input gates (commit d98041f, doc/phase_mismatch.csv) the mean is
   11.55 ps and 3 sigma 1.25 ps, so the mean less 3 sigma is 10.30 ps, and the
   lowest boost bottom plate over the samples is -104.8 mV. In scratch runs with a 10 mV
   offset on one gate at a time, Xon_pu2 gave 0.31 ps of that sigma and
   Xoff_pu 0.18 ps, the kit's threshold mismatch of the 17 driver and switch
   devices around the two phases together 0.36 ps, and every stage ahead of
   stage4 nothing, because it delays both phases alike.

   The order therefore rests on the drawn wire of on, and a redrawn driver can
   lose it. Deriving on from off makes it hold by construction: a small
   inverter on off whose output takes stage4's place at Xon_pu2 and Xon_pd2.
   In the same scratch runs, a 0.42/0.84 inverter gave 87.8 ps on the
   schematic and 130.3 ps with both wire loads, and a 1.0/1.5 inverter 67.4 ps
   and 109.2 ps, while on rose 77 to 98 ps later than now. The inverter's
   output is a new inner node that off's edges kick, so the stress rows must
   be rerun with it. The driver's netlist is unchanged.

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

Hold feedthrough
   In hold the off switch coupled its input to its top plate through 2.29 fF of
   drawn wiring in the extraction, most of it the met1 on the sampling device's
   stripes. The held difference followed a differential input move by 0.40% at
   tt and 0.48% at ff_hot, a rejection of 48.0 and 46.4 dB against the project's
   60 dB row, and that coupling was most of the droop row's figure. With the
   held node's 575 fF at tt, the feedthrough bench's 0.397% is 2.28 fF, so the
   sampling device adds nothing measurable beside its wiring.

   Each input's coupling is now copied onto the other side's top plate, so that
   the differential part cancels. In the strip under the switches and the
   driver, a met4 plate of each top plate lies over a met3 plate of the other
   side's input, and the two inputs cross on the axis. Wiring was chosen over an
   off dummy device, because a dummy adds a junction capacitance that varies
   with the held level and an off-state leakage to each held node, while a plate
   is linear and leaks nothing. The plate's length sets its coupling at 0.29 fF
   an um. The extraction gives 2.395 fF from inn to topp against 2.397 fF from
   inp to topp, which the new wiring beside the switch raised from 2.287 fF.
   The cancellation is in no schematic, so a redrawn switch needs the plate
   resized from a new extraction. The crossover on the axis is the one place
   where the halves are not mirror images (inp crosses on met2 and met3, inn on
   met4), and it lies 16 um from either top plate.

   The figures below are from scratch runs of each bench on the extracted core,
   before the change (the core of commit 7cc1b91) and after it (commit 43dbbdd),
   with mismatch off in the pedestal bench. The SFDR before the change is from
   the sign-off run of commit b42cd61, whose core is the same, and a scratch run
   of the tb at tt gave the same 87.54 dB.

   .. list-table::
      :header-rows: 1

      * - Figure
        - tt, before
        - tt, after
        - ff_hot, before
        - ff_hot, after
      * - Feedthrough rejection, dB
        - 48.03
        - 106.47
        - 46.40
        - 88.98
      * - SFDR, dB
        - 87.54
        - 86.10
        - 81.05
        - 81.72
      * - Differential pedestal, mV
        - -0.0048
        - -0.0080
        - -0.0057
        - -0.0102
      * - Droop over a 32-cycle hold, mV
        - 2.61
        - 0.147
        - 3.19
        - 0.185

   The feedthrough bench gave 49.6 dB at ss_cold and ss_hot before the change,
   and 115.1 and 98.1 dB after it. What remains at ff_hot is 43 uV for a 1.2 V
   move. The SFDR at tt fell by 1.4 dB at the tb's tolerance, with the third
   harmonic setting it both times. Scratch runs of the tb at tt with
   reltol = 1e-5, abstol = 1e-13, vntol = 1e-7 and a 5 ps step gave 84.55 dB
   before the change and 84.53 dB after it, so the move is the simulator's
   floor and not the cancellation.

Top-plate short taller than the room on the axis
   The short is one 10 um finger, so that topp's diffusion west of its gate
   and topn's east are mirror images, and a finger on the axis must run
   north-south. North of the driver it can start 0.34 um from the top n-well
   (difftap.9), and the arrays' north edge is 9.61 um further on, against the
   10.54 um that the finger and its gate bar take. The damp capacitors over
   its south end hold no diffusion, so the finger passes under them, and its
   gate bar stands 0.93 um north of the arrays. Its implant was first drawn
   0.27 um from that of the driver's top tap row, which broke nsdm.1
   (0.38 um), and is now filled down to it.

Held-node wires beside the damp capacitors' wires
   The first drawing of the short gave 0.0623 fF between xdriver_off_n and
   topn and 0.0065 fF between off and topp, and neither net coupled to the
   other top plate. Magic adds a sidewall capacitance between met4 edges that
   face each other up to 8 um apart (sidehalo), whatever lies beneath them,
   and each held node's met4 run to the short faced a damp capacitor's met4
   wire 4.3 to 5.9 um to its south: off_n's to the east, off's to the west.
   The met3 shield lay under the runs from the start, and a grounded met2
   roof over the stripes changed neither figure. A grounded met4 strip south
   of each run, tied to the shield, took both to zero.

Gate wire beside one stripe
   The short's gate wire comes from the gap east of the driver and first
   ended 1.5 um west of the axis. The extraction gave 0.4742 fF from it to
   topn and 0.4631 fF to topp, because Magic fringes each stripe's side onto
   met2 up to 8 um away, and on the east that met2 was the wire itself. A
   tail that runs on to the driver's west edge gives 0.4632 fF to each.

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

Scratch reruns of a bench's run folder
   A run folder's deck rerun with plain ngspice aborted its transient on the
   kit's parameter check (a negative Drout in a DAC driver stand-in at fs and
   -40 C) and left every measure empty, while the same deck ran under
   signoff. ngspice had started without the kit's compatibility mode. A
   ``.spiceinit`` beside the copied deck with ``set ngbehavior=hsa`` and
   ``set skywaterpdk`` gives the same run as signoff.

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

SAR moves planned too early
   The first cut of the SAR-activity bench moved the bottom plates 1.0 ns
   after the clock pin's falling edge, inside the 0.5 to 0.7 ns that the
   switches were thought to need. At ss_cold the switch gates fell through
   their top plates only 1.13 ns after the edge, so the first move overlapped
   the gate's fall (scratch run of the sar bench at ss_cold on the extracted
   core). The bench now prints the off delay and the margin of the first move
   beyond it, and the first move is 1.5 ns after the edge.

Bench drivers kicking the plates above vdd
   The bench's first DAC drivers had pull-ups 2.5 times as wide as the
   pull-downs, driven with 50 ps edges. As a lifted group returned, the rising
   gate coupled its plate about 0.17 V above vdd before the pull-down took
   over, and the top plate followed to 1.88 V at tt, 82 mV above vdd, which
   the row counts against the macro. The pull-ups now have the pull-downs'
   size, the edges are 100 ps through 50 ohm, and the N side lifts 60 of its
   64 units (scratch runs of the sar bench at tt).

Held change under SAR activity from the comparator's tail
   After the plates return, the held difference is 0.2 to 0.5 mV off its quiet
   value (scratch runs of the sar bench at the four corners). With the
   comparator pair removed the change is 0.6 uV at tt, and the charge that
   leaves the pair's gates over the active period is 0.86 fC on topp and
   0.50 fC on topn. Lifting both gates drags the pair's tail from 0.14 V to
   about 1 V, and its current source, in triode at the quiet tail level,
   brings it back only slowly, so the gates still hold a different charge at
   the read. The macro itself keeps the held charge. The figure comes from the
   comparator stand-in, which has no reset of its own, and stays under the
   0.94 mV row.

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

Benches on a schematic ahead of its drawing
   The core's schematic gained the port zero and the short device before its
   drawing did, and sign-off then refuses to extract the core ("the port zero
   has no label on a drawn shape of the top cell"), so every bench of
   signoff/taulis.toml runs only with ``--schematic`` until the drawing
   catches up. The stress figures on the extracted core in Crossings of the
   ranges and the table of ``make phase-mismatch`` therefore came from the
   netlists and layout of commit 7fc6414, the last whose drawing matched its
   schematic.

Stress bench on a period with no track
   The stress bench's post script looked for off's rise after every rising
   edge of the clock pin. Once the bench drove zero-input periods, in which
   track_en holds the chain still, it stopped there with "off does not rise"
   (the earlier script on a wave of the new bench at ff_hot). The deck
   now writes track_en, zero and the short's gate beside the phases, and the
   script takes the timing figures only from periods in which track_en is
   high at the clock's rise. It fails if off or a switch gate rises in any
   other period or if the short's gate does not pulse in a zero-input period.
   The two zero-input periods follow the bench's 16 full-scale tracks, so no
   track was taken out of the figures. Against the bench without them, in
   scratch runs on the schematic at ff_hot, the stress margin, the lowest
   bottom plate, the on margins and the gate's fall kept their values. The
   added tracks moved the follow and late margins by 0.01 to 0.06 ps,
   aperture_delay_ps from 385.32 to 385.55 ps and off_delay_ps from 400.92 to
   403.05 ps, each towards the worse side.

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

Flow cells that differ from the kit
   The first stand-alone check of the routed sequencer found 22 of Magic's
   licon.8a errors, two in each of the eleven clkdlybuf4s15_1 delay buffers
   of the block. The flow's platform ships its own GDS of
   the standard cells, and six of its cells differ from the kit's (a2111o_1,
   a2111oi_0, and2_0, buf_16, clkdlybuf4s15_1 and clkdlybuf4s18_1). Magic finds
   licon.8a in the platform's two delay buffers and not in the kit's. The flow
   now leaves all six out, so every cell in the routed GDS equals the kit's.

Pin labels off the routed metal
   In the same check pre and sel_n had no driver in LVS. The flow draws its pin
   rectangles on datatype 16 only, which sign-off drops, and the router had
   reached both pins from the side, 0.34 um inside the die edge, so their
   labels at the pins' centres lay on no drawn metal and became nets of their
   own. Both pins lay under a met4 stripe then. With the pins 1 um clear of the
   stripes every route ends at its pin's centre, where the label lies, but
   that is the router's choice, so the top level draws met2 over each whole
   pin rectangle on the drawing layer.

Step sources in the read deck
   When the test-mode read deck was moved out of Python, its en, test_en,
   start and bias steps were first written as equal pulse sources, and the
   residual at tt moved from 0.1098 to 0.1201 mV. Changing only those sources
   in the old deck moved one read by 18 uV, so the cause was the simulator's
   time steps and not the circuit. The steps are pwl sources again, with a
   comment in the deck that says so, and the figures equal the old ones.

Drawn buffer and macro
----------------------

Buffer read at the default tolerance
   The buffer_read bench's DC sweep stopped up to 0.3 uV short of a point at
   the default reltol, so the two mirror-image sides gave different residuals.
   The deck sets reltol = 1e-6.

Current-source probe in the extracted buffer
   The buffer_dc bench read the current source's vdsat through an ``@m``
   probe of the schematic's device, which the extracted netlist renumbers. A
   bench-side replica of the same size, with its gate and drain on the
   extracted device's nodes, gives the same headroom to the printed digit on
   the schematic (464.73, 101.81, 281.75 and 811.49 mV over the corners).

Buffer rails found through merged metal
   The first LVS of the macro found both followers' sources on vss and one
   device of each kind missing. The macro's script found the buffer's vdd and
   vss rails as the merged met1 under their labels, whose bounding boxes
   reached halfway into the buffer, and drew its rail extensions over the
   followers' met1. It now takes the largest single shape under a label.

Droop from the pre-charge through the extracted buffer
   With the buffer extracted, the droop row at ff_hot rose from 0.19 to
   2.65 mV, and both held nodes moved down together (2.58 and 2.65 mV). In a
   scratch rerun of the CI run's droop deck, the followers' sources stood at
   1068 and 503 mV at the bench's first read, 1 ns into the hold, and at 1018
   and 454 mV at its last, because the pre-charge lifts atest at the start of
   the hold and the drawn transmission gates couple atest to each source
   through 5.8 fF of wiring. The sources carry the held nodes with them through
   the followers' gate capacitance. The same netlist without the buffer's
   wiring capacitors gave 0.18 mV, and with only the couplings of atest to the
   two sources kept it gave 2.50 mV. The coupling is the gates' interleaved
   source and drain stripes, which the schematic does not hold. The row stays
   met, and no change was made.

Held-node pins beside the cancellation plate
   The first drawing of the macro took each held node south from its array's
   spine, 0.8 um from the met3 plate that carries the other input under the
   feedthrough cancellation. The macro's extraction gave 0.059 fF more cross
   coupling and 0.025 fF more own coupling than the core's, so own less cross
   went from 0.0014 to -0.0325 fF, about 85 dB of rejection at tt against the
   core's 106.6 dB. Scratch extractions without the south pins or without the
   input pins put the cross coupling on the held node's pin. Moving the pin
   0.16 um west alone gave -0.0221 fF, a grounded met3 strip between pin and
   plate alone gave -0.0092 fF, and both together give -0.0035 fF. The strip
   first lay 0.3 um from the plate, which both DRC decks refused, because a
   met3 shape wider than 3 um needs 0.4 um (m3.3cd), and it now keeps 0.4 um
   with the same coupling.

Supply pins cut at the first via
   Magic gives a label with no area a pin of the largest rectangle of its metal
   around it, which stops at the first via. On a stand-in layout, a point label
   on a met4 supply strap came out as a pin on part of the strap, with the rest
   under the obstruction. Every pin of the macro is a pin shape under its
   label, and each supply pin covers its whole strap.

Wake bench on the routed cells
   The wake bench on the drawn macro, with the sequencer's 2229 devices as
   extracted transistors, ran at 0.19 s a time point with the default solver,
   at the 10 ps step cap of the deck, and the run at every corner hit
   sign-off's 30-minute time-out. KLU cut the factor time 13 times, and a
   100 ps cap cut the time points from 1029 to 133 in the first 10 ns, where en
   is low, so a corner takes about 2 minutes (7.8 CPU-minutes for the four
   corners, with the extraction, in a scratch run of the bench). The reads keep their 10 ps grid, which comes
   from the step of tran through linearize. On the co-simulated macro at tt the
   third edge's error moved from 0.00091 to 0.00098 mV and the first settled
   edge stayed the second. The macro's configuration sets KLU, and the deck
   caps the step at 100 ps for both configurations.

Zero-input sample
-----------------

Input turned before the switches opened
   The zero bench first turned its input from positive to negative full scale
   2 ns into a period, where the logic changes track_en and zero. The switches
   open 0.55 to 1.12 ns after the clock pin's falling edge at 1.55 ns, so at
   ss_hot they still conducted and the sample after the zero-input period came
   out 866 mV short. The input now turns 3.5 ns into the period.

Sample after a zero-input sample
   The zero_recovery row has the least margin of the zero-input rows: the
   extracted core at ff_hot gives 0.914 mV against 0.94 mV, and tt 0.43 mV.
   The zero-input period does not cause it. A scratch run of the same deck
   with no zero-input period, the input held at mid-scale for four periods
   and then stepped to positive full scale, gave a first full-scale sample
   0.911 mV below the settled one. The switch remembers its previous held
   level: in a schematic run at ff_hot the gate stood 11 mV higher through the
   track that followed a mid-scale level than through one that followed full
   scale, with the bottom plate of the boost capacitor at the same voltage, so
   the gate took more channel charge at turn-off. The effect is linear in the
   step, so it costs no SFDR, and it is 0.15% of the step. No change was made.

Request wire beside the P side's held-node wire
   The first drawing of the macro took zero from the driver up the gap beside
   the other inner wires, west of them, and turned it west below them. The
   macro's extraction gave 0.0361 fF from zero to topp and none to topn, where
   track_en, en and clk_seq gave 0.012 to 0.014 fF each. A scratch extraction
   with zero's vias cut put the coupling on its climb past the P array's
   held-node wire, where the core's shield ends 1 um short of the vss bar and
   the held-node run over the bar is open on its north side. A vss met3 patch
   between the shield and the bar and a vss met4 strip north of the run took
   track_en and clk_seq below 0.01 fF. zero now climbs beside the driver and
   turns under the core's shield, above the other wires, to climb furthest
   from the held-node wire, which gives 0.0072 fF. zero and track_en change
   together in opposite directions, so their net edge on topp is about
   0.0024 fF, under 0.01 mV.

Request-window bench at the default tolerance
   The first run of the zero_window bench on the drawn macro at ff_hot found
   one period that was neither whole: the track after the request at the
   clock pin's edge came out 1.2 mV below the other tracks that follow a
   zero-input sample. Moving that request 0.1 ns earlier or 0.05 ns later gave
   a whole track, and so did the same run at reltol = 1e-4, where every track
   that follows a zero-input sample lay within 0.08 mV of the others and the
   settled level itself moved by 0.75 mV. The default tolerance, 1e-3 of a
   0.6 V level, is coarser than the 0.94 mV that judges a period, so the deck
   sets 1e-4. A scratch run of the final deck at ss_cold gave no partial
   period and seven zero-input samples for six requests, because the register
   read the pulse that rose and fell at the clock pin's edge as high at both
   of those edges. At 1e-4 the bench takes about 4 CPU-minutes a corner on
   the routed cells, so it runs outside CI, with ``make zero-window``.

SFDR at tt under the simulator's floor
   The first CI run with the zero-input sample drawn (commit 503f46d) gave
   87.69 dB at tt, set by a fifth harmonic at bin 49, against the model's
   83.64 dB, which broke the model's 3 dB goal. Scratch runs of the tb at tt
   gave 85.92 dB at reltol = 1e-5 with the 10 ps step, 88.94 dB at 1e-4 with
   a 5 ps step, and 85.83 dB at 1e-5 with a 5 ps step, each set by the third
   harmonic but the second. The fifth harmonic is the simulator's, and at
   1e-4 the third harmonic read 2 dB low. At 1e-5 the CI run took twice the
   tb's time and 118 CPU-minutes in all, over the budget of 100. Scratch runs
   side by side at tt gave 87.69 dB in 240 s at 1e-4, 86.88 dB in 284 s at
   5e-5 and 85.80 dB in 317 s at 3e-5, so the tb runs at 3e-5. The test-mode
   reads, the largest bench, take back the time: a 100 ps step cap cut a
   read's time points from 13447 to 9676 and moved the reads at tt by at most
   36 uV, within the default tolerance's own error, and the residual from
   0.13 to 0.23 mV.

First zero-input sample after a swallowed runt
   The zero_wake bench first required the zero-input samples to start at the
   fourth edge after en. In the first CI run it stopped at ss_hot, where the
   runt track was swallowed by the switches and by the logic alike: the first
   read edge held nothing, three whole tracks followed, and the first
   zero-input sample came at the fifth edge. The bench now finds the first
   zero-input sample, requires two whole tracks before it, none before the
   fourth edge and only zero-input samples after it, and prints its edge.

Bias deck without the cal pin
   The test-mode bench's bias deck instantiates the macro itself, not through
   the fixture, and was left with the old port list when cal was added. Its
   run at ff_hot failed on too few ports for the macro, which stopped the
   whole bench. The deck now ties cal low.

cal's timing taken from an earlier routing
   The port table first gave cal 0.6 ns of setup, from the routed block's
   static timing while cal was still a south-edge pin. Moving it to the north
   edge lengthened its path, and the same report on the final routing gives
   0.863 ns of setup at the slow corner against 0.727 ns, so 0.71 ns at the
   clock pin in the worst pairing. The table now says 0.75 ns. The
   request-window run, whose first request lies 1 ns before the edge, is
   unchanged.

Rows before and after the zero-input sample
   The rows that the short and its gate could move, from the CI run of commit
   8739bc2 before them and of commit a389386 after them. The tb ran at
   reltol = 1e-4 in the first and 3e-5 in the second, so the SFDR is also
   given at 1e-4 on the new design (CI run of commit 503f46d), where its tt
   figure is the simulator's floor (SFDR at tt under the simulator's floor).

   .. list-table::
      :header-rows: 1

      * - Row
        - Before, tt
        - After, tt
        - Before, ff_hot
        - After, ff_hot
      * - SFDR, dB
        - 84.10
        - 85.80 (87.69 at 1e-4)
        - 80.62
        - 81.22 (80.55 at 1e-4)
      * - Pedestal with no mismatch, mV
        - -0.014
        - -0.005
        - -0.017
        - -0.009
      * - Pedestal, mean and 3 sigma at tt, mV
        - -0.42 to 0.36
        - -0.33 to 0.34
        -
        -
      * - Hold feedthrough rejection, dB
        - 106.5
        - 106.8
        - 89.0
        - 89.3
      * - Droop, mV
        -
        -
        - 2.65
        - 2.56

   Every row stays met. The short's junctions and wiring add about 18 fF to
   each held node, the sampling edge comes 26 ps later at tt, and the stress
   rows, already unmet, lost 5 to 15 mV (Overshoots of the zero-input gate).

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

Fault model with no value
   In the first CI run of the merged core the planted boost-capacitor fault
   gave the model bench no value, so the fault aimed at
   model_ron_quadratic counted as not caught. With a tenth of the boost
   capacitor the on-resistance rises from 67 to 432 ohm over the range, its
   lowest-degree fit within tolerance is of degree 10, and that fit gives
   -64 ohm at 0.0 V, where the level deck's ramp from the 0.15 V level
   starts. The model then tracked to a negative held value and no opening
   matched the ramp. Every fitted function now holds its end values outside
   the fitted levels. The fault's parameters from that run now give a
   quadratic part of 107.6 ohm and 43.4 dB, and the model at tt moved from
   84.71 to 84.69 dB on the same parameters.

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
