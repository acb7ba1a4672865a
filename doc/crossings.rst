.. ==============================================================================
.. crossings.rst             block benches at the corner crossings
.. ==============================================================================

Corner crossings
================

1. Conditions
-------------

Each block's shortest bench was run once at the crossings that the
specification's ranges allow beyond the three locked corners, by
``make crossings`` (configuration ``benches/crossings/kazbo_crossings.toml``,
outside CI) on 2026-12-21, on the schematics. The detector rows come from a
second run of its bench after the reference sink was set to 4/5 of the
sense sink, and the other rows from the first run, whose blocks did not
change after it. The kick rail is the corner's supply.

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

2. Results
----------

The table gives each bench's main figures at the four crossings, in the
order of the table above. The detector and bias rows repeat the project's
own rows, and the comparator's two figures are design aims that print only.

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
     - 1382
     - 1731
     - 1356
     - 1615
     - met
   * - detector delay, ns
     - 2 to 7
     - 4.20
     - 3.72
     - 3.77
     - 4.09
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
     - 195.6
     - 111.6
     - 99.6
     - 172.4
     - missed, open (R6)
   * - comparator hysteresis at VOUT, mV
     - at most 10
     - 6.74
     - 5.77
     - 6.85
     - 5.97
     - met
   * - selector VDDC minimum, V
     - at least 1.0
     - 0.952
     - 0.931
     - 0.928
     - 0.952
     - missed, listed
   * - clock and burst gate pattern errors
     - 0
     - 0
     - 0
     - 0
     - 0
     - met

3. Open cases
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
