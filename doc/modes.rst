.. ==============================================================================
.. modes.rst                 droop, overload and recovery runs outside CI
.. ==============================================================================

Modes and recovery
==================

1. Operation
------------

Above the hand-over level (the VOUT power-on level) KAZBO keeps its control
on VOUT. Below it the selector compares the VKICK pin with VOUT and runs
the control from the higher rail, with the hysteresis on the give-back
side. A droop with the kick rail removed, the pin left open or a rail below
VOUT therefore leaves the VOUT hold on, and the control runs from VOUT down
to its floor of about 1.0 V. Below 1.646 V (1.673 V rising) a comparator
on the regulation divider holds the high side off, and its body diode ends
each phase. The converter then climbs back once the load or pause ends.
The charge that the output can lose from regulation at 1.8 V before the
floor is about 0.8 nC on 1 nF. The return was shown from 1.1 V, 0.7 nC
below regulation, and the floor itself was not searched.

The runs below are too long for CI. They simulate the extracted core and
the schematics of the other blocks, with the kick rail removed.

2. Overload and return
----------------------

The table gives the overload run at 50 mV: 20 uA from regulation until VOUT
falls to 1.1 V, then 1 uA (``make overload_long``, 250 us at a 1 ns step
limit). The runs were made on the IP of commit 6b99904, which the release
keeps unchanged, with the deck that is now ``benches/overload_long.sp``.
The CI's overload bench covers the same fall up to the release.

.. list-table::
   :header-rows: 1

   * - Figure
     - tt
     - ss_cold
     - ff_hot
   * - release at 1.1 V, us
     - 55.5
     - 55.5
     - 51.7
   * - return to 1.74 V after the release, us
     - 113.3
     - 112.3
     - 149.1
   * - turn-off share, least and greatest, %
     - -3.4 to +13.6
     - -21.3 to -0.8
     - -2.9 to +12.1
   * - phases with the gate held off
     - 144
     - 143
     - 164
   * - lowest VDDC, V
     - 1.071
     - 1.076
     - 1.068
   * - longest stay of LX above 1.95 V, ns
     - 10.3
     - 10.3
     - 10.3
   * - CPU time, s
     - 1539
     - 1534
     - 1501

The return is slowest at ff_hot, where the control's leakage leaves about
4.3 uA to charge the output. The row of ``benches/long/kazbo_long.toml``
allows 180 us. While the high side is held off, LX stands near VOUT plus
0.7 V for about 10 ns a cycle, three to five times as long as in
regulation (design review R4).

3. Recovery with the kick pin open
----------------------------------

The open-pin recovery bench leaves 2 pF on the VKICK pin, precharged to
1.79 V, with no rail. The test sink drains the pin below its sense
threshold about 16 us after the bias starts, and a 250 uA pulse from 25 to
28 us pulls VOUT to about 1.1 V at 75 mV and 10 uA. CI runs it at ff_hot,
where the off kick hold leaks most. ``make recover_open`` ran it at tt and
ss_cold on commit 56b17d4, with a 5 ns step limit and trtol 40.

.. list-table::
   :header-rows: 1

   * - Figure
     - tt
     - ss_cold
   * - lowest VOUT, V
     - 1.104
     - 1.123
   * - VDDC minimum, V
     - 1.075
     - 1.098
   * - return to 1.74 V after the release, us
     - 53.8
     - 54.8

Both meet the rows that CI holds at ff_hot (a return within 100 us and VDDC
at least 1.0 V).
