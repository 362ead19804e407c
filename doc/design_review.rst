Design review
=============

The plan was reviewed before design work by reviewers who had only the
specification and the plan, and who reported faults only with a failing case.
A second reading of the plan added the last two cases. Each row gives the case,
its severity, the fix, and the test or run that covers it. A row whose part is
not built yet names the entry in ``signoff/pending`` that holds it open.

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
       corner.
   * - 3
     - en does not reach the sequencer or the buffer, so power-down in the
       middle of a read leaves the bias flowing and the counter frozen.
     - serious
     - en low resets the sequencer (asserted at once, released on clk_seq) and
       gates buf_en, pre and both selects at the buffer.
     - Bench pdn enters power-down in the middle of a read (pdn_current row).
       The logic bench case that drops en during a hold is pending with the
       logic bench.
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
     - The sequencer's sequence is built. The logic bench cases for k = 0, 1, 6
       and 7 are pending with the logic bench.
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
       switched off, at their gates. ibias is sunk only while test_en is high.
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
