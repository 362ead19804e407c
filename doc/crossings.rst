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

One run of ``make crossings-stress`` measured the stress bench at the four
locked corners and all twelve crossings on the extracted core, with the
netlists, layout and stress bench of commit 7fc6414. That is the last commit
whose drawing matches its schematic, before the zero-input sample's port and
devices, and at the eight crossings that an earlier run on commit 938ee6b also
held, its margins agree with that run to 0.1 mV. The stress_cold row sets the
supply to 1.98 V, so every corner and crossing below 1.98 V also ran at
1.98 V. The tables give each at its own supply, and the worst node is the
driver node whose overshoot sets the margin.

.. list-table::
   :header-rows: 1

   * - Corner or crossing
     - Supply
     - stress_margin_mv
     - Worst node
   * - tt
     - 1.80 V
     - -85.9
     - clock_n at 1.886 V
   * - ss_cold
     - 1.62 V
     - -109.8
     - stage2 at -0.110 V
   * - ss_hot
     - 1.62 V
     - -92.7
     - clock_n at 1.713 V
   * - ff_hot
     - 1.98 V
     - -72.2
     - clock_n at 2.052 V
   * - ss_cold_hv
     - 1.98 V
     - -96.3
     - clock_n at 2.076 V
   * - ff_hot_lv
     - 1.62 V
     - -76.4
     - clock_n at 1.696 V
   * - ss_hot_low_passives
     - 1.62 V
     - -92.7
     - clock_n at 1.713 V
   * - ff_hot_high_passives
     - 1.98 V
     - -72.2
     - clock_n at 2.052 V
   * - sf_cold_hv
     - 1.98 V
     - -83.5
     - clock_n at 2.063 V
   * - sf_hot_hv
     - 1.98 V
     - -75.8
     - clock_n at 2.056 V
   * - fs_cold_hv
     - 1.98 V
     - -91.3
     - clock_n at 2.071 V
   * - fs_hot_hv
     - 1.98 V
     - -84.1
     - clock_n at 2.064 V
   * - sf_cold_lv
     - 1.62 V
     - -95.5
     - clock_n at -0.095 V
   * - sf_hot_lv
     - 1.62 V
     - -79.7
     - clock_n at 1.700 V
   * - fs_cold_lv
     - 1.62 V
     - -100.0
     - clock_n at 1.720 V
   * - fs_hot_lv
     - 1.62 V
     - -89.2
     - clock_n at 1.709 V

The locked slow, cold corner at its own supply (ss_cold, 1.62 V) is the worst
of all (-109.8 mV), where stage2 falls 110 mV below vss. No row runs the
stress bench there, because the stress row runs at ff_hot and the stress_cold
row at 1.98 V. Of the skewed crossings, the fast-n, slow-p crossing at -40 C
and 1.62 V (fs_cold_lv) is the worst (-100.0 mV), and it is worse than both
stress rows too (-72.2 mV at ff_hot and -96.3 mV at ss_cold with 1.98 V). The
same crossing at 1.98 V gives -91.3 mV. The driver's inner nodes are kicked 72
to 110 mV past their rails at either supply, so the low supply brings no
relief.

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
     - -83.6
     - 227.6
     - 19.2
     - 65.1
     - 159.2
     - 265.1
     - 42.4
     - 716.3
     - 736.0
   * - ss_cold
     - -70.8
     - 348.8
     - 37.4
     - 78.7
     - 247.3
     - 484.4
     - 52.0
     - 1116.6
     - 1138.2
   * - ss_hot
     - -71.0
     - 316.1
     - 25.9
     - 91.5
     - 220.7
     - 389.9
     - 59.0
     - 998.8
     - 1026.7
   * - ff_hot
     - -91.2
     - 176.6
     - 13.6
     - 56.1
     - 123.1
     - 184.6
     - 39.5
     - 552.3
     - 571.5
   * - ss_cold_hv
     - -99.3
     - 220.2
     - 17.6
     - 58.1
     - 157.0
     - 288.0
     - 37.4
     - 721.9
     - 738.2
   * - ff_hot_lv
     - -65.5
     - 236.7
     - 21.1
     - 73.5
     - 164.3
     - 250.8
     - 47.8
     - 726.7
     - 750.2
   * - ss_hot_low_passives
     - -67.6
     - 313.7
     - 29.4
     - 90.4
     - 219.6
     - 342.5
     - 58.1
     - 995.4
     - 1024.8
   * - ff_hot_high_passives
     - -93.6
     - 178.0
     - 11.5
     - 56.9
     - 123.8
     - 211.0
     - 39.8
     - 554.5
     - 572.1
   * - sf_cold_hv
     - -98.5
     - 200.9
     - 19.5
     - 45.3
     - 142.6
     - 239.2
     - 36.1
     - 658.1
     - 673.7
   * - sf_hot_hv
     - -99.2
     - 200.4
     - 17.1
     - 56.9
     - 141.2
     - 218.2
     - 42.1
     - 644.1
     - 664.6
   * - fs_cold_hv
     - -87.7
     - 184.2
     - 14.8
     - 54.4
     - 128.3
     - 200.9
     - 33.8
     - 586.4
     - 602.1
   * - fs_hot_hv
     - -86.6
     - 192.9
     - 13.3
     - 64.5
     - 133.3
     - 193.0
     - 41.7
     - 609.5
     - 631.0
   * - sf_cold_lv
     - -72.4
     - 318.0
     - 41.4
     - 56.9
     - 223.7
     - 400.5
     - 50.2
     - 1018.6
     - 1039.6
   * - sf_hot_lv
     - -74.0
     - 280.2
     - 28.5
     - 74.3
     - 196.8
     - 313.9
     - 52.4
     - 880.9
     - 906.5
   * - fs_cold_lv
     - -60.8
     - 275.1
     - 28.0
     - 74.1
     - 189.6
     - 309.5
     - 43.9
     - 851.5
     - 871.6
   * - fs_hot_lv
     - -59.8
     - 264.3
     - 21.3
     - 86.5
     - 181.8
     - 268.4
     - 52.2
     - 820.4
     - 847.0

No phase order broke at any corner or crossing. The on phase rises 11.5 to
41.4 ps after off, and the switches stop conducting at most 1138 ps after the
clock pin's falling edge (ss_cold), the 1.14 ns that the sar bench also gives.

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
