Crossings of the ranges
=======================

The locked corners pair slow devices with a low supply and fast devices with a
high one. The specification's ranges allow the other pairings too, so the
shortest bench of each block, the stress bench and the tb are run once at the
first four crossings below, outside CI, with ``make crossings``. The same
target runs the stress bench alone at the four skewed crossings, where one
device type is fast and the other slow, at the high supply because the stress
is largest there. ``make crossings-stress`` runs the stress bench at all eight.
Both targets run ``signoff sim`` on tb/crossings.toml, which adds these corners
to the macro's configuration, so every run simulates the extracted core and the
buffer's schematic with the DAC driver stand-ins.

.. list-table::
   :header-rows: 1

   * - Corner
     - Process
     - Supply
     - Temperature
     - Resistors and capacitors
   * - ss_cold_hv
     - ss
     - 1.98 V
     - -40 C
     - high
   * - ff_hot_lv
     - ff
     - 1.62 V
     - 85 C
     - low
   * - ss_hot_low_passives
     - ss
     - 1.62 V
     - 85 C
     - low
   * - ff_hot_high_passives
     - ff
     - 1.98 V
     - 85 C
     - high
   * - sf_cold_hv
     - sf
     - 1.98 V
     - -40 C
     - low
   * - sf_hot_hv
     - sf
     - 1.98 V
     - 85 C
     - low
   * - fs_cold_hv
     - fs
     - 1.98 V
     - -40 C
     - low
   * - fs_hot_hv
     - fs
     - 1.98 V
     - 85 C
     - low

The skewed crossings take low passives. The core holds no resistor, and the
worst device there is a short overshoot, which the smaller capacitors make a
little larger. In scratch runs of the stress bench at the four skewed
crossings with both sets, the passives moved the margin by at most 0.2 mV.

Results
-------

Every figure is from one run of ``make crossings`` on the netlists and layout
of commit 1294407, on the extracted core. Because the stress_cold row sets the
supply to 1.98 V, the stress bench also ran at 1.98 V at each crossing, and
the worst of those is the ss_cold_hv figure below.

.. list-table::
   :header-rows: 1

   * - Figure (bench)
     - Row
     - ss_cold_hv
     - ff_hot_lv
     - ss_hot_low_passives
     - ff_hot_high_passives
   * - sfdr_db (tb)
     - at least 50 dB
     - 86.97
     - 88.06
     - 83.66
     - 79.81
   * - sndr_db (tb)
     -
     - 85.59
     - 84.34
     - 81.27
     - 79.58
   * - power_mw (tb)
     - at most 2.2 mW at tt
     - 0.454
     - 0.315
     - 0.308
     - 0.492
   * - wake_error_mv (wake)
     - at most 4.7 mV
     - 0.00007
     - 0.0013
     - 0.0011
     - 0.0005
   * - first_settled_edge (wake)
     -
     - 2
     - 2
     - 2
     - 2
   * - dc_residual_mv (buffer_dc)
     - at most 3 mV
     - 0.35
     - 0.53
     - 0.17
     - 0.64
   * - headroom_mv (buffer_dc)
     - at least 0 mV
     - 456
     - 456
     - 282
     - 811
   * - stress_margin_mv (stress)
     - at least 0 mV
     - -124.6
     - -100.4
     - -120.7
     - -91.2

Every block keeps working at every crossing, and every row of the
specification that these benches measure is met there. The project's stress
row is missed at every crossing, as it is at the locked corners. In that run
its worst case was slow and cold at the high supply (-124.6 mV, the delay
inverter after the turn-off node), which is kept as the row stress_cold (the
ss_cold corner at 1.98 V) beside the stress row in ``signoff/pending``.

Stress at every crossing
------------------------

Two runs of ``make crossings-stress`` on the extracted core measured the
stress bench at all eight crossings: one with the netlists and layout of
commit 7cc1b91, before the attempts 4 to 6 of the design notes (Short
overshoots across the supply), and one with those of commit 938ee6b, after
them. The timing figures below are from the second run. Because of the
stress_cold row, both runs also ran each crossing at 1.98 V, a second run only
where the crossing's supply is 1.62 V. The table gives each crossing at its own
supply.

.. list-table::
   :header-rows: 1

   * - Figure
     - ss_cold_hv
     - ff_hot_lv
     - ss_hot_low_passives
     - ff_hot_high_passives
     - sf_cold_hv
     - sf_hot_hv
     - fs_cold_hv
     - fs_hot_hv
   * - stress_margin_mv, commit 7cc1b91
     - -124.6
     - -100.4
     - -120.7
     - -91.2
     - -105.6
     - -98.2
     - -126.2
     - -110.0
   * - stress_margin_mv, commit 938ee6b
     - -96.3
     - -76.4
     - -92.7
     - -72.2
     - -83.5
     - -75.8
     - -91.3
     - -84.1
   * - boost_bottom_min_mv
     - -99.8
     - -65.8
     - -67.8
     - -94.0
     - -99.0
     - -99.5
     - -88.2
     - -87.0
   * - on_fall_margin_ps
     - 220.2
     - 236.7
     - 313.7
     - 178.0
     - 200.9
     - 200.4
     - 184.2
     - 192.9
   * - on_rise_margin_ps
     - 17.6
     - 21.2
     - 29.4
     - 11.5
     - 19.5
     - 17.1
     - 14.8
     - 13.3
   * - follow_rise_margin_ps
     - 57.8
     - 73.2
     - 90.0
     - 56.6
     - 45.0
     - 56.6
     - 54.2
     - 64.3
   * - late_fall_margin_ps
     - 157.0
     - 164.3
     - 219.6
     - 123.8
     - 142.5
     - 141.2
     - 128.3
     - 133.3
   * - late_rise_margin_ps
     - 288.0
     - 250.8
     - 342.5
     - 211.1
     - 239.2
     - 218.2
     - 200.9
     - 193.0
   * - gate_fall_ps
     - 37.4
     - 47.8
     - 58.1
     - 39.8
     - 36.1
     - 42.1
     - 33.8
     - 41.7
   * - aperture_delay_ps
     - 721.8
     - 726.6
     - 995.3
     - 554.4
     - 658.0
     - 644.0
     - 586.4
     - 609.4
   * - off_delay_ps
     - 738.1
     - 750.2
     - 1024.7
     - 572.1
     - 673.8
     - 664.6
     - 602.1
     - 631.0

Before the attempts the fast-n, slow-p crossing at -40 C (fs_cold_hv) was worse
than both rows. It cannot be a row, because no locked corner has the fs or sf
process and a row's ``at`` sets only the supply, the temperature and the
deck's parameters (a process there is refused as a deck parameter that the
deck never uses). The nearest rows that can be written, the typical and the
fast corner at -40 C and 1.98 V, gave -114.6 mV and -105.3 mV in scratch runs
of the stress bench on that design, both less severe than stress_cold. The case
therefore stands in ``signoff/pending`` as a plain item. After attempt 6 it is
less severe than stress_cold, whose case is again the worst of all crossings.
