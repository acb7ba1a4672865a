.. ==============================================================================
.. mismatch.rst              converter runs with mismatch seeds outside CI
.. ==============================================================================

Mismatch runs
=============

1. Heavy load at ss_cold
------------------------

The heavy bench (100 mV, 20 uA) ran at ss_cold without mismatch and with 20
fixed mismatch seeds, on commit 3513984 (``signoff sim signoff/kazbo.toml
heavy --corner ss_cold --samples 20``). The turn-off share is read at the
high-side switch's channel, in every phase of the window from 3 to 16 us,
and the table gives its least and greatest value in each run. A runt
low-side phase would show as a share far below -30 % (design review R30).
No run had a phase ended by the body diode.

.. list-table::
   :header-rows: 1

   * - Run
     - VOUT mean, V
     - ripple, mV
     - turn-off share, %
     - efficiency, %
   * - no mismatch
     - 1.773
     - 70.3
     - -1.0 to +1.5
     - 58.7
   * - seed 1
     - 1.774
     - 74.1
     - -1.1 to -0.2
     - 58.6
   * - seed 2
     - 1.757
     - 62.1
     - -2.1 to -1.5
     - 57.5
   * - seed 3
     - 1.788
     - 60.6
     - -0.8 to +0.7
     - 56.8
   * - seed 4
     - 1.753
     - 84.6
     - +1.5 to +4.2
     - 60.2
   * - seed 5
     - 1.804
     - 66.3
     - +2.7 to +3.4
     - 58.3
   * - seed 6
     - 1.767
     - 78.6
     - +2.7 to +3.7
     - 59.3
   * - seed 7
     - 1.805
     - 60.6
     - +3.3 to +3.8
     - 57.7
   * - seed 8
     - 1.758
     - 62.0
     - +2.1 to +4.1
     - 56.5
   * - seed 9
     - 1.786
     - 70.4
     - +2.2 to +3.5
     - 57.6
   * - seed 10
     - 1.769
     - 81.8
     - -4.4 to -3.4
     - 59.0
   * - seed 11
     - 1.776
     - 70.7
     - +0.2 to +3.3
     - 59.6
   * - seed 12
     - 1.757
     - 83.4
     - -0.7 to +0.4
     - 59.1
   * - seed 13
     - 1.761
     - 66.2
     - +2.6 to +3.2
     - 57.5
   * - seed 14
     - 1.771
     - 69.0
     - -1.4 to -0.1
     - 58.9
   * - seed 15
     - 1.774
     - 73.6
     - -3.8 to -0.8
     - 58.7
   * - seed 16
     - 1.777
     - 69.7
     - +0.7 to +2.9
     - 59.9
   * - seed 17
     - 1.755
     - 83.1
     - +0.6 to +3.1
     - 59.4
   * - seed 18
     - 1.761
     - 69.2
     - -1.6 to +0.1
     - 58.4
   * - seed 19
     - 1.796
     - 60.7
     - +1.9 to +2.2
     - 57.0
   * - seed 20
     - 1.778
     - 61.2
     - -2.3 to -0.4
     - 56.5

Over the 20 seeds the turn-off share spans -4.4 to +4.2 %, inside the
-30 to +40 % window, and VOUT's mean spans 1.753 to 1.805 V, inside 1.74 to
1.86 V. Seed 11, which started a runt phase on the release before the
clock input was changed, read +0.2 to +3.3 %, and seed 8, whose VOUT
then averaged 1.7275 V and was still falling, averaged 1.758 V. The light
bench with seeds at ss_cold and both benches with seeds at ff_hot were not
run.

2. Clock input at ss_cold
-------------------------

``make clkin_seeds`` runs the clock input's runt bench (16 release points
of the stop line across the clock period) with 20 seeds at ss_cold. It ran
on the clock input of commit c1d86ec, before the first-phase delay was
added, and found no runt low-side phase in any seed. Over those runs and
one each at tt and ff_hot, the low side's command came 0.29 to 0.65 ns
after the clock's rising edge. It was not rerun on
this release, whose CI runs the same bench without mismatch at ss_cold and
ff_hot.
