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

The runs below are too long for CI, or stand beside a CI bench as cases of
their own. They simulate the extracted core and the schematics of the other
blocks, with the high-side switch's drain modelled as the kit's vertical
PNP (design review R27).

2. Overload and return
----------------------

The table gives the overload run at 50 mV: 20 uA from regulation until VOUT
falls to 1.1 V, then 1 uA (``make overload_long``, 250 us at a 1 ns step
limit), on commit 3513984. The CI's overload bench covers the same fall up
to the release.

.. list-table::
   :header-rows: 1

   * - Figure
     - tt
     - ss_cold
     - ff_hot
   * - release at 1.1 V, us
     - 53.3
     - 51.6
     - 50.5
   * - return to 1.74 V after the release, us
     - 127.5
     - 134.1
     - 159.2
   * - turn-off share, least and greatest, %
     - -4.0 to +12.9
     - -21.9 to -0.7
     - -2.9 to +12.0
   * - phases with the gate held off
     - 155
     - 159
     - 174
   * - lowest VDDC, V
     - 1.066
     - 1.079
     - 1.066
   * - longest stay of LX above 1.95 V, ns
     - 10.3
     - 10.4
     - 10.3

The return is slowest at ff_hot, where the control's leakage leaves the
least current to charge the output. It is 14 to 22 us slower than on the
release before the PNP (113.3, 112.3 and 149.1 us on commit 6b99904),
because most of the body diode's current below the hold-off level now
goes to the substrate. The row of ``benches/long/kazbo_long.toml`` allows
180 us. While the high side is held off, LX stands near VOUT plus 0.7 V
for about 10 ns a cycle, three to five times as long as in regulation
(design review R4 and R28).

3. Recovery with the kick pin open
----------------------------------

The open-pin recovery bench leaves 2 pF on the VKICK pin, precharged to
1.79 V, with no rail, and a 250 uA pulse from 25 to 28 us pulls VOUT to
about 1.1 V at 75 mV and 10 uA. The selector takes the charged pin once
VOUT passes the hand-over level and gives it back as the control's load
drains it. CI runs the bench at ff_hot, where the off kick hold leaks
most. ``make recover_open`` ran it at tt and ss_cold on commit 3513984,
with a 5 ns step limit and trtol 40.

.. list-table::
   :header-rows: 1

   * - Figure
     - tt
     - ss_cold
   * - lowest VOUT, V
     - 1.078
     - 1.061
   * - VDDC minimum, V
     - 1.027
     - 1.023
   * - moves each way
     - 1
     - 1
   * - return to 1.74 V after the release, us
     - more than 100
     - more than 100

VDDC stays above 1.0 V, but neither run returns to 1.74 V within the
100 us that CI holds at ff_hot, for the reason of the recovery row's miss
at ss_cold: below the hold-off level the body diode ends every phase, and
with the PNP in most of its current goes to the substrate (design review
R28).

4. Kick-rail events
-------------------

CI runs two benches at every corner in which the kick rail moves while VOUT
is below the hand-over level. The kick-lost bench droops VOUT to about
1.13 V at 75 mV and 10 uA with a 1.8 V rail through 10 kohm, so the control
moves to the kick side, and removes the rail at 20 us, ramping to 0 V in
1 us. The interrupt bench pauses the TEG with the corner's rail present and
pulls VOUT to 0.8 V. Each must keep VDDC at or above 1.0 V, move the control
at most once each way, and end with the control back on VOUT. Their figures
are in the datasheet (section 6.4).

``make kick_cases`` runs two more droops of the same depth at every corner
(``benches/long/kazbo_long.toml``). The weak-kick case keeps a 0.9 V rail on
the pin. The early open-pin case leaves 2 pF on the pin, charged to 1.79 V
when its rail went, and starts the droop 2 us later. The table gives the
runs on commit 3513984, with a 5 ns step limit and trtol 40.

.. list-table::
   :header-rows: 1

   * - Figure
     - tt
     - ss_cold
     - ff_hot
   * - weak kick: VDDC minimum, V
     - 1.102
     - 1.104
     - 1.105
   * - weak kick: moves each way
     - 0
     - 0
     - 0
   * - weak kick: VOUT at 45 us, V
     - 1.400
     - 1.355
     - 1.446
   * - open pin: VDDC minimum, V
     - 1.094
     - 1.109
     - 1.122
   * - open pin: moves each way
     - 1
     - 1
     - 1
   * - open pin: VOUT at 45 us, V
     - 1.476
     - 1.422
     - 1.508

A 0.9 V rail never rises above the drooped VOUT, so the control stays on
VOUT throughout. The open pin still stood 0.28 to 0.53 V above VOUT when
VOUT passed the hand-over level. The selector took it 0.5 to 0.9 us later,
and gave the control back to VOUT 0.7 to 1.4 us after that, once the pin
had sagged below VOUT under the control's load.
