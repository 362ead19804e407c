Crossings of the ranges
=======================

The locked corners pair slow devices with a low supply and fast devices with a
high one. The specification's ranges allow the other pairings too, so the
shortest bench of each block, the stress bench and the tb are run once at the
first four crossings below, outside CI, with ``make crossings``. The same
target runs the stress bench alone at the eight skewed crossings, where one
device type is fast and the other slow, at either supply.
``make crossings-stress`` runs the stress bench at all twelve and at the four
locked corners.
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
   * - sf_cold_lv
     - sf
     - 1.62 V
     - -40 C
     - low
   * - sf_hot_lv
     - sf
     - 1.62 V
     - 85 C
     - low
   * - fs_cold_lv
     - fs
     - 1.62 V
     - -40 C
     - low
   * - fs_hot_lv
     - fs
     - 1.62 V
     - 85 C
     - low

The skewed crossings take low passives. The core holds no resistor, and the
worst device there is a short overshoot, which the smaller capacitors make a
little larger. In scratch runs of the stress bench at the four skewed
crossings at 1.98 V with both sets, the passives moved the margin by at most
0.2 mV. The skewed crossings at 1.62 V were added because the overshoot that
sets the stress margin is about as large in millivolts at the low supply as at
the high one.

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

Stress at every corner and crossing
-----------------------------------

One run of ``make crossings-stress`` on commit a66d9c2 measured the stress
bench at the four locked corners and all twelve crossings on the extracted
core with the zero-input sample's gate and short drawn. The bench holds two
zero-input periods. The stress_cold row sets the supply to 1.98 V, so every
corner and crossing below 1.98 V also ran at 1.98 V. The tables give each at
its own supply, and the worst node is the driver node whose overshoot sets the
margin.

.. list-table::
   :header-rows: 1

   * - Corner or crossing
     - Supply
     - stress_margin_mv
     - Worst node
   * - tt
     - 1.80 V
     - -88.4
     - short_n at 1.888 V
   * - ss_cold
     - 1.62 V
     - -125.1
     - stage2 at -0.125 V
   * - ss_hot
     - 1.62 V
     - -92.8
     - clock_n at 1.713 V
   * - ff_hot
     - 1.98 V
     - -76.9
     - short_n at 2.057 V
   * - ss_cold_hv
     - 1.98 V
     - -102.0
     - short_n at 2.082 V
   * - ff_hot_lv
     - 1.62 V
     - -76.4
     - clock_n at 1.696 V
   * - ss_hot_low_passives
     - 1.62 V
     - -92.8
     - clock_n at 1.713 V
   * - ff_hot_high_passives
     - 1.98 V
     - -76.9
     - short_n at 2.057 V
   * - sf_cold_hv
     - 1.98 V
     - -91.0
     - short_n at 2.071 V
   * - sf_hot_hv
     - 1.98 V
     - -78.8
     - short_n at 2.059 V
   * - fs_cold_hv
     - 1.98 V
     - -101.4
     - short_n at 2.081 V
   * - fs_hot_hv
     - 1.98 V
     - -87.0
     - short_n at 2.067 V
   * - sf_cold_lv
     - 1.62 V
     - -108.1
     - stage2 at -0.108 V
   * - sf_hot_lv
     - 1.62 V
     - -79.7
     - clock_n at 1.700 V
   * - fs_cold_lv
     - 1.62 V
     - -104.8
     - short_n at 1.725 V
   * - fs_hot_lv
     - 1.62 V
     - -89.3
     - clock_n at 1.709 V

The locked slow, cold corner at its own supply (ss_cold, 1.62 V) is the worst
of all (-125.1 mV), where stage2 falls 125 mV below vss. No row runs the
stress bench there, because the stress row runs at ff_hot and the stress_cold
row at 1.98 V. Of the skewed crossings, the fast-n, slow-p crossing at -40 C
and 1.62 V (fs_cold_lv) is the worst (-104.8 mV), and it is worse than both
stress rows too (-76.9 mV at ff_hot and -102.0 mV at ss_cold with 1.98 V). At
the high supply the zero-input gate's NAND output short_n is now the worst
node, lifted by the clock's edge as the enable NAND's output clock_n is. The
same run on commit 7fc6414, before the zero-input sample was drawn, gave
-109.8 mV at ss_cold, -72.2 mV at ff_hot, -96.3 mV at ss_cold with 1.98 V and
-100.0 mV at fs_cold_lv (design notes, Overshoots of the zero-input gate).

The timing figures of the same run:

.. list-table::
   :header-rows: 1

   * - Corner or crossing
     - boost_bottom_min_mv
     - on_fall_margin_ps
     - on_rise_margin_ps
     - follow_rise_margin_ps
     - late_fall_margin_ps
     - late_rise_margin_ps
     - gate_fall_ps
     - aperture_delay_ps
     - off_delay_ps
   * - tt
     - -87.7
     - 228.8
     - 19.5
     - 64.3
     - 161.0
     - 265.1
     - 42.5
     - 741.9
     - 761.8
   * - ss_cold
     - -68.6
     - 350.6
     - 37.9
     - 77.3
     - 250.1
     - 484.5
     - 52.3
     - 1150.8
     - 1172.2
   * - ss_hot
     - -69.2
     - 317.7
     - 26.1
     - 90.6
     - 223.1
     - 389.9
     - 59.2
     - 1035.0
     - 1063.0
   * - ff_hot
     - -100.0
     - 177.6
     - 13.7
     - 55.5
     - 124.4
     - 184.5
     - 39.5
     - 571.9
     - 592.2
   * - ss_cold_hv
     - -103.0
     - 221.4
     - 17.8
     - 57.3
     - 158.7
     - 288.0
     - 37.6
     - 747.1
     - 763.7
   * - ff_hot_lv
     - -69.5
     - 237.9
     - 21.4
     - 72.8
     - 166.2
     - 250.9
     - 47.9
     - 752.2
     - 776.0
   * - ss_hot_low_passives
     - -65.8
     - 315.2
     - 29.6
     - 89.5
     - 222.0
     - 342.5
     - 58.4
     - 1031.5
     - 1060.9
   * - ff_hot_high_passives
     - -102.6
     - 178.9
     - 11.6
     - 56.3
     - 125.1
     - 210.9
     - 40.0
     - 573.9
     - 593.1
   * - sf_cold_hv
     - -103.9
     - 202.0
     - 19.8
     - 44.3
     - 144.2
     - 239.2
     - 36.4
     - 680.4
     - 696.4
   * - sf_hot_hv
     - -105.3
     - 201.8
     - 17.2
     - 56.1
     - 142.8
     - 218.1
     - 42.1
     - 667.7
     - 689.0
   * - fs_cold_hv
     - -95.3
     - 185.1
     - 15.0
     - 53.9
     - 129.8
     - 200.7
     - 33.8
     - 607.8
     - 624.5
   * - fs_hot_hv
     - -93.9
     - 194.0
     - 13.4
     - 64.0
     - 134.7
     - 193.1
     - 41.9
     - 633.5
     - 656.2
   * - sf_cold_lv
     - -70.3
     - 319.5
     - 42.0
     - 55.2
     - 226.3
     - 400.6
     - 50.3
     - 1048.2
     - 1069.2
   * - sf_hot_lv
     - -73.2
     - 281.5
     - 28.8
     - 73.3
     - 199.1
     - 313.9
     - 52.7
     - 910.9
     - 936.5
   * - fs_cold_lv
     - -60.7
     - 276.1
     - 28.3
     - 73.4
     - 191.8
     - 309.6
     - 44.5
     - 880.2
     - 900.4
   * - fs_hot_lv
     - -60.7
     - 265.5
     - 21.5
     - 86.0
     - 183.8
     - 268.5
     - 52.4
     - 851.7
     - 878.8

No phase order broke at any corner or crossing. The on phase rises 11.6 to
42.0 ps after off, and the switches stop conducting at most 1172 ps after the
clock pin's falling edge (ss_cold).

A skewed crossing cannot be a row, because no locked corner has the fs or sf
process and a row's ``at`` sets only the supply, the temperature and the
deck's parameters (a process there is refused as a deck parameter that the
deck never uses). Before the attempts 4 to 6 of the design notes (Short
overshoots across the supply), the worst skewed case was fs_cold_hv with
-126.2 mV (commit 7cc1b91), and the nearest rows that can be written, the
typical and the fast corner at -40 C and 1.98 V, gave -114.6 mV and -105.3 mV
in scratch runs of the stress bench on that design. The worst skewed case
therefore stands in ``signoff/pending`` as a plain item, now fs_cold_lv, and
the pending stress rows name the worst case of all, ss_cold at 1.62 V.
