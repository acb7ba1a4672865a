.. ==============================================================================
.. crossings.rst             block and converter benches at the corner crossings
.. ==============================================================================

Corner crossings
================

1. Conditions
-------------

Each block's shortest bench was run once at the crossings that the
specification's ranges allow beyond the three locked corners, by the block
part of ``make crossings`` (configuration
``benches/crossings/kazbo_crossings.toml``, outside CI) on commit 56b17d4,
on the schematics. The light, heavy and function benches of the converter
ran at ss_hot and ff_hot_low on the same commit, with the extracted core.
The x_hs_on receiver changed after that run (commit 47a58b4), and the
clock bench and the converter benches were not run at the crossings again.
The selector, the clock input and the hold-off latch were redrawn later,
and the switch drain's PNP joined the converter benches, so the selector,
clock and converter figures below describe the blocks of commit 56b17d4
and were not rerun on this release. The kick rail is the corner's supply.

.. list-table::
   :header-rows: 1

   * - Crossing
     - Transistors
     - Kick rail
     - Temperature
     - Resistors and capacitors
   * - ss_hot
     - ss
     - 1.1 V
     - 70 C
     - high
   * - ff_hot_low
     - ff
     - 1.1 V
     - 70 C
     - low
   * - ss_cold_rc_low
     - ss
     - 1.1 V
     - 0 C
     - low
   * - ff_hot_rc_high
     - ff
     - 1.95 V
     - 70 C
     - high

2. Block results
----------------

The table gives each block bench's main figures at the four crossings, in
the order of the table above. The detector, bias and hold-off rows repeat
the project's own rows, and the comparator's two figures are design aims
that print only.

.. list-table::
   :header-rows: 1

   * - Figure
     - Aim
     - ss_hot
     - ff_hot_low
     - ss_cold_rc_low
     - ff_hot_rc_high
     - Status
   * - detector trip, uA
     - 1000 to 2100
     - 1390
     - 1709
     - 1375
     - 1602
     - met
   * - detector delay, ns
     - 2 to 7
     - 3.76
     - 3.07
     - 3.29
     - 3.51
     - met
   * - bias settling, us
     - at most 20
     - 3.53
     - 2.27
     - 2.98
     - 2.23
     - met
   * - comparator decision at 3 mV, ns
     - at most 100
     - 165.7
     - 101.4
     - 91.8
     - 145.6
     - missed, open (R6)
   * - comparator hysteresis at VOUT, mV
     - at most 10
     - 6.74
     - 5.78
     - 6.83
     - 5.90
     - met
   * - high side held off below, V
     - 1.60 to 1.70
     - 1.648
     - 1.646
     - 1.646
     - 1.645
     - met
   * - high side allowed again above, V
     - 1.60 to 1.70
     - 1.674
     - 1.673
     - 1.672
     - 1.674
     - met
   * - selector VDDC minimum, V
     - at least 1.0
     - 0.935
     - 0.929
     - 0.905
     - 0.950
     - missed, listed
   * - clock and burst gate pattern errors
     - 0
     - 0
     - 0
     - 0
     - 0
     - met

3. Converter results
--------------------

The table gives the converter benches at the two hot crossings, which start
in regulation and passed the start check of every bench that claims it. No
node of their initial solutions stood above 1.95 V. The turn-off share is
read at the switch's channel.

.. list-table::
   :header-rows: 1

   * - Figure
     - Limit
     - ss_hot
     - ff_hot_low
     - Status
   * - light: VOUT mean, V
     - 1.74 to 1.86
     - 1.788
     - 1.776
     - met
   * - light: ripple, mV
     - at most 100
     - 25.3
     - 21.7
     - met
   * - light: turn-off current, %
     - -30 to +40
     - -11.6 to -9.6
     - -2.6 to -1.8
     - met
   * - light: share of cycles with a phase, %
     - none
     - 82
     - 100
     -
   * - heavy: VOUT mean, V
     - 1.74 to 1.86
     - 1.775
     - 1.771
     - met
   * - heavy: ripple, mV
     - at most 100
     - 72.4
     - 65.6
     - met
   * - heavy: turn-off current, %
     - -30 to +40
     - +1.4 to +2.1
     - +0.5 to +0.7
     - met
   * - heavy: efficiency, %
     - at least 40
     - 59.9
     - 53.1
     - met
   * - function: VOUT mean, V
     - 1.74 to 1.86
     - 1.781
     - 1.780
     - met
   * - function: VDDC minimum, V
     - at least 1.0
     - 1.712
     - 1.703
     - met

The heavy bench at ss_hot is the case that started from a false operating
point of the detector's former xhigh_po sink (design review R18). With the
res_high_po sink its start reads the regulated state.

4. Open cases
-------------

The comparator's decision time stays past its 100 ns aim, as at the locked
corners (design review R6). The ripple rows bound its effect at the locked
corners, and no ripple row was run at the crossings.

In the selector bench, cases a, c and f (kick rail at the corner's 1.1 V,
VOUT absent or below it) hold VDDC at 0.93 to 0.95 V, under the 1.0 V floor
of the plan. The bench loads VDDC with 5 uA and a 1 mA pulse in every clock
high phase, through the kick rail's 10 kohm. The converter's own start-up
bench, with the real control as the load, kept VDDC at or above 1.000 V at
tt, ss_cold and ff_hot in this commit's runs. The selector case is listed
here and was not mended.
