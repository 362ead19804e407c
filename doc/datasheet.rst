Taulis datasheet
================

Taulis is the sampling front end of a 7-bit, 200 MS/s top-plate-sampled SAR
converter, built as a hard macro on SKY130. Two bootstrapped NMOS switches
sample the differential input onto the top plates of two binary MIM arrays of
64 units each, and the arrays later serve as the converter's DAC. One driver
sets the turn-off edge of both switches, so both sides sample at the same
instant. For a production tester, a PMOS source follower on each side and a
transmission-gate multiplexer read either held node to the analog test pin
atest, while a small sequencer stretches the hold phase. On request the macro
takes a zero-input sample, with which the converter measures its comparator's
offset. The macro measures 125.13 x 136.00 um, and its core 125.1 x 36.1 um.

.. figure:: taulis_layout.png
   :width: 70%

   Layout of the macro: the core along the south edge, the test buffer on the
   axis above it, and the logic block's routed cells in the north-west corner.

.. figure:: taulis_core_layout.png
   :width: 90%

   Layout of the core, with the driver on the axis of symmetry and each switch
   beside its array.

Pins
----

.. list-table::
   :header-rows: 1
   :widths: 25 12 63

   * - Pin
     - Direction
     - Function
   * - vdd, vss
     - supply
     - Supply and ground
   * - inp, inn
     - analog in
     - Differential input
   * - topp, topn
     - analog out
     - Held nodes, to the comparator's input pair
   * - botp6 to botp0, botn6 to botn0
     - analog
     - Bottom plates of the arrays, by group of 32, 16, 8, 4, 2, 1 and 1 units
   * - clk
     - in
     - Sample clock, high is track
   * - en
     - in
     - Asynchronous enable, low is power-down
   * - test_en
     - in
     - Test mode
   * - start
     - in
     - Starts one test-mode read, synchronised inside the macro
   * - side
     - in
     - Side to read, 0 reads topp
   * - hold_exp2 to hold_exp0
     - in
     - Hold exponent k of a read
   * - rst_n
     - in
     - Sequencer reset, active low
   * - busy
     - out
     - High while the hold is stretched
   * - cal
     - in
     - Requests a zero-input sample in the next period
   * - ibias
     - analog in
     - Bias of the test buffer, sunk by the tester
   * - atest
     - analog out
     - Test pin

Pin placement and views
-----------------------

The south edge faces the SAR. It carries the bottom plates (met1, at a 0.4 um
pitch), the held nodes (met4), the inputs (met2), clk and en (met1), with the
P side's pins the mirror image of the N side's about the macro's axis. The
north edge carries the tester's pins, rst_n, test_en, start, side, hold_exp2
to hold_exp0, busy, ibias and atest, and cal, all on met2. vdd and vss are vertical met4
straps at both ends of the macro and in the logic block, and the macro uses
nothing on met5, so that the met5 stripes of your power grid cross the straps.
The pin shapes are in the LEF.

`make views` writes the macro's GDS, its LEF (written by Magic from the
layout), its netlist for LVS and its Verilog view into build/views. In the
Verilog view the logic block (the sequencer and the zero-input request) is its
RTL, clocked by clk AND en, and every analog pin is a plain wire.

Operating conditions
--------------------

.. list-table::
   :header-rows: 1
   :widths: 45 55

   * - Condition
     - Range
   * - Supply vdd
     - 1.62 to 1.98 V
   * - Temperature
     - -40 to 85 C
   * - Clock
     - 200 MHz, high for 1.5 ns (track) and low for 3.5 ns (hold)
   * - Input
     - 1.2 Vpp differential full scale at 0.45 V common mode (0.15 to 0.75 V a side)
   * - ibias
     - About 5 uA sunk while en and test_en are high, 0 A otherwise
   * - Load on atest
     - 5 pF
   * - Bottom-plate driver on-resistance
     - At most 5 kohm divided by the group's unit count, at every corner
   * - start after en, test_en and ibias are valid
     - At least 100 ns
   * - Bottom-plate moves in the hold
     - From 1.5 ns after clk falls until clk rises, back at vss by then
   * - Top plates in the hold
     - Between vss and vdd, transients included
   * - cal about the clock pin's falling edge
     - Setup 0.75 ns, hold 0.3 ns

The falling edge of clk is the sampling edge. The switch gates fall through
their inputs plus 0.45 V about 0.74 ns after the clock pin at tt, 0.57 ns at
ff_hot and 1.15 ns at ss_cold, and through their top plates, after which the
switches no longer conduct, at most 1.17 ns after it, at ss_cold (the stress
bench's aperture_delay_ps and off_delay_ps at the four corners and at the
crossings of ``doc/crossings.rst``, and the sar bench's off_delay_ps in the
|run|).

The SAR converts in the hold. It may move a bottom plate between vss and vdd
from 1.5 ns after the clock pin's falling edge, which leaves 0.33 ns beyond
the latest opening, and must have every plate back at vss before the clock pin
rises, so at 200 MHz it has 2.0 ns. A plate moved while its switch still
conducts is pulled back by the input and lands a full step below it when it
returns. While the plates move, each top plate must stay between vss and vdd.
In that range the off switch stays off, no device of the switch or the
buffer's input sees more than vdd, and the held charge returns with the plates.
Lifting n units raises a top plate by about n/64 x 0.91 x vdd, so a trial of
the top bit with its reference at vdd stays inside the range from any held
level. The sar rows below check this at every corner with a conversion that
starts at the earliest instant and takes one top plate near vdd.

The DAC drivers of the SAR must hold every bottom plate at vss during tracking
and whenever test_en is high, and the SAR must not convert while test_en is
high. Each group's driver carries that group's share of the tracking current.
A driver at the resistance bound gives a time constant of 40 ps with its group,
and every figure below was simulated with the bottom plates returned through
stand-ins at exactly that bound and with a comparator input pair on topp and
topn. A comparator whose input capacitance varies more with voltage needs
drivers well below the bound to keep the SFDR.

Electrical characteristics
--------------------------

Every bench of the macro simulates the core and the test buffer on the
netlists extracted from their layouts, with wiring capacitance, and the
logic block in co-simulation. The core-alone and buffer-alone rows run each
extracted block by itself, and the macro_wake row runs the whole drawn macro,
with the logic block as its extracted standard cells. The co-simulated logic
block draws no supply current, so the supply power row is that of the core
and test buffer, without the logic block's own draw. The pedestal and
zero_mismatch rows draw 30 fixed-seed mismatch samples at tt. The corners are listed below, with high
resistor and capacitor values at ss and low ones at ff.

.. list-table::
   :header-rows: 1

   * - Corner
     - Process
     - Supply
     - Temperature
   * - tt
     - tt
     - 1.8 V
     - 27 C
   * - ss_cold
     - ss
     - 1.62 V
     - -40 C
   * - ss_hot
     - ss
     - 1.62 V
     - 85 C
   * - ff_hot
     - ff
     - 1.98 V
     - 85 C

.. include:: characteristics.rst

The model rows come from the model bench at tt, which fits the Python model
to block decks of the extracted core and buffer and computes the SFDR of the
same tone as the tb. In the |run| the model's SFDR was 2.17 dB from the
transistors' at tt, where 3 dB is allowed. The noise row is the kT/C noise of
the held difference, an estimate from .noise of the tracking network, because
ngspice has no periodic noise analysis. The logic block's rows come from its
testbench, its reset test in Icarus and its pass through the stock OpenROAD
flow on sky130hd, with the slack taken at the slow and fast corners with a 5%
derate. The zero-input rows come from short benches on the extracted core
(zero, zero_mismatch) and on the macro with the logic block in co-simulation
(zero_wake, and the test-mode read with cal held high). The two project
rows on the gate-voltage margin are missed, because overshoots of tens of ps on
the driver's inner nodes cross the supply, while the static boosted levels
stay about 175 mV below vdd.

Test mode
---------

In test mode the sequencer lets one sample through after start, then holds the
switches open for 2^k clock cycles, where k is set by hold_exp. busy is high
for that hold. During the first hold cycle atest is pre-charged to vdd, so the
follower only pulls the pin down. The transmission gate of the requested side
then connects its follower to atest, and it opens again one clock period
before the hold ends. The buffer is biased for the whole of test mode.

To make a read:

#. Raise en and test_en and sink ibias.
#. Set side and hold_exp2 to hold_exp0, and keep them static for the read.
#. Raise start at least 100 ns after en, test_en and ibias are valid.
#. Read atest just before the gate opens, which is one clock period before busy
   falls, or (2^k - 1) clock periods after busy rises. The benches read it 1 ns
   earlier still.

.. list-table::
   :header-rows: 1
   :widths: 40 60

   * - hold_exp (k)
     - Result
   * - 6 or 7
     - Valid read
   * - 2 to 5
     - Hold stretched and a gate closes, but the read is not valid
   * - 0 or 1
     - Hold stretched, no transmission gate closes

The transfer to atest has a gain a little below 1 and an offset of several
hundred millivolts that moves with the corner, as the test-pin curves below
show. You must therefore fit each part with reads at two known input levels,
0.15 and 0.75 V a side, and judge the other reads by their residual from that
line.

.. figure:: plots/testmode_timing.png

   A read of topp with 0.75 V on inp at tt. The shaded span is the stretched hold and
   the red line is the read instant. Made by tools/datasheet_plots.py from the
   |run|.

Zero-input sample
-----------------

A zero-input sample lets the SAR measure its comparator's offset without
silencing the input. Raise cal at least 0.75 ns before a falling edge of clk and
hold it 0.3 ns after (static timing of the routed logic block, README, Ports). In the next period the switches stay open, and a short
device between topp and topn conducts while clk is high and opens with its
falling edge. The held difference is then zero apart from the short's own
charge injection, which splits equally between the arrays, and its mismatch.
The SAR converts it as usual, and the result is its comparator's offset. The
common mode is the mean of the previous sample's two held levels, and the next
period samples the input again. The input is neither loaded nor disturbed.
With cal held high every period is a zero-input sample.

cal is ignored while en or rst_n is low, until the third sampling edge after en
rises, so that at least one whole track comes first, and while test_en is high,
so that a test-mode read is never averaged. A cal edge inside its setup and
hold window is taken at that edge or at the next one, and each period is then
still a whole track or a whole zero-input sample.

A zero-input sample does not contain the sampling switches' own differential
pedestal, because the switches do not open in that period. That pedestal is
under 0.05 LSB (row pedestal below). The first sample after a zero-input
sample differs from one after a normal sample of the same level by up to
0.9 mV at ff_hot (row zero_recovery), which is the switch's normal memory of
its previous held level for a half-scale step.

Power-down and wake-up
----------------------

With en low the clock stops at the enable NAND, the switches are open, the
boost capacitors stay charged, the sequencer is held in reset and the buffer
is off, whatever test_en says. The clock may keep running in power-down.
The power-down current holds with ibias at 0 A. Current sunk from ibias
flows from vdd through the reference diode, whatever en says.

en is asynchronous, so the first track pulse after it rises can be a runt. The
third sampling edge after enable is the first one that the specification holds
to its limit, so you must discard the first two conversions.

No feedback amplifier and no self-biased block
----------------------------------------------

The macro contains no feedback amplifier and no self-biased block. The
switches are driven by logic, and the test buffer consists of source followers
biased from the tester's ibias. No stability or start-up row therefore applies.

Typical curves
--------------

.. figure:: plots/spectrum_tt.png

   Spectrum of 128 held samples at tt with a full-scale input at 61/128 of the
   sample rate, harmonics marked. Made by tools/datasheet_plots.py from the
   |run|.

.. figure:: plots/sfdr_frequency.png

   SFDR against input frequency from the model's sweep table, with the
   transistor-level SFDR of each corner at 95.3125 MHz. Failed model points are
   marked on the lower edge. Made by tools/datasheet_plots.py from the model's
   sweep table (doc/model_sweep.csv, from the model bench at tt on commit
   5193638 with documents changed in the working tree) and the |run|.

.. figure:: plots/testpin.png

   Test-pin transfer of both sides at every corner, and its residual from the
   line through the end reads against the held node. This residual covers the
   follower and multiplexer alone. The testpin row fits the reads against the
   input level instead. Made by tools/datasheet_plots.py from the |run|.

.. figure:: plots/wake.png

   Held error of each sampling edge after en rises, against the last of 12
   edges, at every corner. Hollow markers on the lower edge equal the last edge
   at the bench's 1 uV print resolution. Made by tools/datasheet_plots.py from
   the |run|.
