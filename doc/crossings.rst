Crossings of the ranges
=======================

The locked corners pair slow devices with a low supply and fast devices with a
high one. The specification's ranges allow the other pairings too, so the
shortest bench of each block, the stress bench and the tb are run once at the
crossings below, outside CI, with ``make crossings``. That target runs
``signoff sim`` on tb/crossings.toml, which adds these corners to the macro's
configuration, so every run simulates the extracted core and the buffer's
schematic with the DAC driver stand-ins.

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
specification that these benches measure is met there. The project's stress row is missed at every
crossing, as it is at the locked corners, and its worst case is slow and cold
at the high supply (-124.6 mV, the delay inverter after the turn-off node).
That case is kept as the row stress_cold (the ss_cold corner at 1.98 V), which
stands in ``signoff/pending`` beside the stress row.
