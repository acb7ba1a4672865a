.. ==============================================================================
.. datasheet.rst             KAZBO boost converter datasheet
.. ==============================================================================

KAZBO thermoelectric boost converter
====================================

1. Description
--------------

KAZBO is a boost converter IP in SKY130 that lifts a 50 to 100 mV
thermoelectric generator (TEG) to a regulated 1.8 V rail in discontinuous
conduction. The low side is on for the high phase of a 1 MHz clock. The
high-side PMOS is turned off by a zero-current detector instead of an
open-loop one-shot, so the inductor current where the high side stops stays
near zero at every corner and input. Regulation is by burst. A kick rail of
1.1 to 1.95 V powers the control until VOUT is up, and VOUT powers it from
then on.

The figures in this datasheet come from runs that are named beside them.
Every converter figure is a transistor-level ngspice run in which the core
(detector, set-reset gate and high-side driver) is the netlist extracted
from its layout, capacitance only, and the other blocks are schematics with
junction areas and estimated wire loads. Figures marked "model" come from
the real-number model, whose parameters are measured on the blocks at the
same corner.

2. Block diagram
----------------

.. code-block:: text

            TEG  2 ohm, 100 nF           10 uH, 3.14 ohm
     VTEG --/\/\--+--------------------------UUUU---------+ LX
                  |                                        |
                100nF      +-------------------------------+--------------+
                           |  ls_stage       hs_switch     |   core       |
                           |  nfet_01v8_lvt  pfet_01v8 ----+-- zcd        |
                           |  600 um         40 ohm        |   phase      |
                           |     ^  ls_in       ^ hs_gate  |   hs_driver  |
                           |     |              +----------+--------------+
                           |  clkin <-- x_stop -- regcmp <-- VOUT, VREF   |
      CLK -----------------+--> (burst gate) -- x_burst --> phase        |
     VKICK ----------------+--> selector --> VDDC --> bias (vbn, vbp)     |
                           +---------------------------------------------+
                                                           VOUT --+-- 1 nF

The blocks are listed in the table below.

.. list-table::
   :header-rows: 1

   * - Block
     - Supply
     - Function
   * - ls_stage
     - VDDC
     - nfet_01v8_lvt low-side switch (120 fingers of 5 um) and its tapered driver
   * - hs_switch
     - VOUT
     - pfet_01v8 high-side switch (16 fingers of 5 um) and the replica that
       tells the low side whether the high side can conduct
   * - zcd
     - VOUT
     - zero-current detector, a common-gate comparator on a sense slice and
       a reference slice of the high-side switch, powered only while the
       high side is on
   * - phase
     - VOUT
     - reset-dominant set-reset gate with arming, blanking and a 100 ns backstop
   * - hs_driver
     - VOUT
     - three-stage driver of the high-side gate
   * - regcmp
     - VOUT
     - regulation comparator, PMOS input pair with cross-coupled hysteresis
       behind a res_xhigh_po divider, and the comparator on a second tap that
       holds the high side off below 1.646 V
   * - vok
     - VOUT
     - VOUT power-on detector
   * - clkin
     - VDDC
     - clock buffer, stop and high-side line receivers, and burst gate, which
       holds the low side off until the second rising edge after the bias
       starts
   * - bias
     - VDDC
     - beta-multiplier bias with start-up
   * - selector
     - VDDC
     - hold switches of the control rail, and a comparison of the kick pin
       with VOUT that picks the higher rail below the hand-over level

3. Pins
-------

The IP has six pins.

.. list-table::
   :header-rows: 1

   * - Pin
     - Type
     - Description
   * - LX
     - power
     - switch node, to the 10 uH inductor from the TEG
   * - VOUT
     - power out
     - regulated 1.8 V, 1 nF external capacitor
   * - VKICK
     - supply
     - kick rail, 1.1 to 1.95 V through 10 kohm, may be removed
   * - VREF
     - analog in
     - 0.6 V reference through 10 kohm, drives gates only
   * - CLK
     - digital in
     - 1 MHz, 50 % duty, 0 to 1.8 V through 1 kohm, drives gates only
   * - VSS
     - ground
     - single ground, power and analog, substrate tie

4. Operating conditions
-----------------------

The converter is specified over the conditions below. The testbench
provides each external part with the source impedance given.

.. list-table::
   :header-rows: 1

   * - Condition
     - Range
   * - TEG open-circuit voltage, behind 2 ohm with 100 nF at its terminals
     - 50 to 100 mV
   * - kick rail, through 10 kohm
     - 1.1 to 1.95 V, or removed once VOUT is up
   * - temperature
     - 0 to 70 C
   * - inductor
     - 10 uH, Q of 20 at 1 MHz (3.14 ohm in series)
   * - output capacitor
     - 1 nF
   * - load from VOUT
     - 1 to 20 uA
   * - clock
     - 1 MHz, 50 % duty, 0 to 1.8 V through 1 kohm
   * - reference
     - 0.6 V through 10 kohm

The three corners of every row are tt (tt models, 1.8 V kick rail, 27 C),
ss_cold (ss models, 1.1 V kick rail, 0 C, resistors and capacitors high) and
ff_hot (ff models, 1.95 V kick rail, 70 C, resistors and capacitors low).
The corner's kick rail applies where a bench has one. The mismatch rows run
20 fixed seeds at tt.

5. Electrical characteristics
-----------------------------

The table gives every row of the specification and the rows of the
project's own, marked "own", from the CI run of commit 8ff8c1d (``.ci/run``
on a clean clone with an empty HOME), which runs ``signoff run`` on
``signoff/kazbo.toml`` and ``signoff/kazbo_core.toml`` and ended SIGNOFF
PASS for both. The source column says what was simulated. "Extracted core"
is a transistor run of the whole converter with the core extracted from its
layout and the other blocks as schematics. "Schematic" is a block bench on
schematics. A range gives the least and greatest value that the bench
printed, and the mismatch rows are 20 fixed seeds at tt. The current where
the high side stops is read at the switch's channel. No figure is trimmed.

.. list-table::
   :header-rows: 1
   :widths: 30 13 12 12 12 21

   * - Parameter, conditions
     - Limit
     - tt
     - ss_cold
     - ff_hot
     - Source
   * - VOUT mean, 50 mV, 1 uA
     - 1.74 to 1.86 V
     - 1.790
     - 1.788
     - 1.777
     - extracted core
   * - VOUT mean, 100 mV, 20 uA
     - 1.74 to 1.86 V
     - 1.770
     - 1.773
     - 1.767
     - extracted core
   * - ripple, 50 mV, 1 uA, mV
     - at most 100
     - 15.9
     - 26.7
     - 22.6
     - extracted core
   * - ripple, 100 mV, 20 uA, mV
     - at most 100
     - 75.4
     - 70.3
     - 67.5
     - extracted core
   * - turn-off current, 50 mV, %
     - -30 to +40
     - +8.2 to +10.2
     - -5.0 to -4.1
     - -2.5 to -1.8
     - extracted core
   * - turn-off current, 100 mV, %
     - -30 to +40
     - +6.5 to +8.1
     - -1.0 to +1.5
     - +0.4 to +0.7
     - extracted core
   * - turn-off current, 50 mV, 20 seeds, %
     - -30 to +40
     - +4.1 to +13.4
     - -
     - -
     - extracted core
   * - turn-off current, 100 mV, 20 seeds, %
     - -30 to +40
     - +0.3 to +8.0
     - -
     - -
     - extracted core
   * - start-up from a 1.1 V kick rail, us
     - at most 100
     - 50.8
     - 61.8
     - 42.8
     - extracted core
   * - VOUT minimum after the kick rail goes, V
     - at least 1.70
     - 1.778
     - 1.783
     - 1.784
     - extracted core
   * - control current, switching off, uA
     - at most 4
     - 1.81
     - -
     - -
     - extracted core
   * - efficiency, 100 mV, 20 uA, %
     - at least 40
     - 57.4
     - 58.7
     - 52.2
     - extracted core
   * - stretch: efficiency, 100 mV, 20 uA, %
     - at least 55
     - 57.4
     - 58.7
     - 52.2
     - extracted core
   * - VOUT mean, 75 mV, 10 uA, tt alone
     - 1.74 to 1.86 V
     - 1.780
     - -
     - -
     - extracted core
   * - VOUT mean, 75 mV, 10 uA
     - 1.74 to 1.86 V
     - 1.780
     - 1.781
     - 1.778
     - extracted core
   * - bias settling after a rail ramp, us
     - at most 20
     - 0.00 to 2.12
     - 0.00 to 3.88
     - 0.00 to 1.57
     - schematic
   * - stretch: VOUT minimum at 35 mV, no load
     - at least 1.70 V
     - 1.769
     - -
     - -
     - extracted core
   * - detector input noise, .noise estimate, uV rms
     - none (stretch)
     - 689
     - 659
     - 734
     - schematic
   * - model against transistors, efficiency, points
     - at most 5
     - 2.69
     - 2.84
     - 1.02
     - model and extracted core
   * - phase logic, self-checking bench failures
     - 0
     - 0
     - -
     - -
     - logic, Icarus
   * - phase logic, outputs unknown after reset
     - 0
     - 0
     - -
     - -
     - logic, Icarus
   * - phase logic, worst setup slack, slow corner, 5 % derate, ns
     - at least 0
     - 0.111
     - -
     - -
     - logic, OpenROAD
   * - phase logic, worst hold slack, fast corner, 5 % derate, ns
     - at least 0
     - 996.88
     - -
     - -
     - logic, OpenROAD
   * - phase logic, detailed-route violations
     - 0
     - 0
     - -
     - -
     - logic, OpenROAD
   * - own: detector trip, uA
     - 1000 to 2100
     - 1460
     - 1273
     - 1709
     - schematic
   * - own: LX - VOUT at the trip, mV
     - 40 to 85
     - 58.7
     - 55.4
     - 63.4
     - schematic
   * - own: detector delay, ns
     - 2 to 7
     - 3.37
     - 3.66
     - 3.07
     - schematic
   * - own: detector trip, 20 seeds, uA
     - 1000 to 2100
     - 1172 to 1613
     - -
     - -
     - schematic
   * - own: high side held off below, V
     - 1.60 to 1.70
     - 1.647
     - 1.647
     - 1.647
     - schematic
   * - own: high side allowed again above, V
     - 1.60 to 1.70
     - 1.673
     - 1.673
     - 1.673
     - schematic
   * - own: turn-off current, overload at 50 mV down to 1.1 V, %
     - -30 to +40
     - -4.0 to +8.3
     - -21.9 to -0.7
     - -2.7 to +11.2
     - extracted core
   * - own: lowest VOUT of the overload run, V
     - at most 1.15
     - 1.099
     - 1.100
     - 1.099
     - extracted core
   * - own: VDDC minimum in the overload run, V
     - at least 1.0
     - 1.066
     - 1.079
     - 1.065
     - extracted core
   * - own: return to 1.74 V after a droop to 1.1 V, no kick rail, us
     - at most 100
     - more than 100
     - more than 100
     - 91.8
     - extracted core
   * - own: VDDC minimum in that droop, V
     - at least 1.0
     - 1.054
     - 1.060
     - 1.060
     - extracted core
   * - own: the same return with the kick pin open, us
     - at most 100
     - -
     - -
     - 91.8
     - extracted core
   * - own: VDDC minimum with the kick pin open, V
     - at least 1.0
     - -
     - -
     - 1.038
     - extracted core
   * - own: VDDC minimum, TEG paused with a kick rail, V
     - at least 1.0
     - 1.135
     - 1.023
     - 1.047
     - extracted core
   * - own: VOUT at the interrupt run's end, control back on VOUT, V
     - at least 1.0
     - 1.534
     - 1.429
     - 1.597
     - extracted core
   * - own: VDDC minimum, 1.8 V kick rail removed mid-droop, V
     - at least 1.0
     - 1.069
     - 1.032
     - 1.115
     - extracted core
   * - own: VOUT at the kick-lost run's end, control back on VOUT, V
     - at least 1.0
     - 1.560
     - 1.494
     - 1.605
     - extracted core
   * - own: VDDC minimum over the start-up, V
     - at least 1.0
     - 1.001
     - 1.000
     - 1.000
     - extracted core
   * - own: selector moves each way, kick-lost / interrupt / start-up
     - at most 1
     - 1 / 1 / 1
     - 1 / 1 / 1
     - 1 / 1 / 1
     - extracted core
   * - own: selector moves each way, recovery / open pin / hold-up / overload
     - at most 1
     - 0 / - / 0 / 0
     - 0 / - / 0 / 0
     - 0 / 1 / 0 / 0
     - extracted core
   * - own: runt low-side phases, clock input, 16 release points
     - 0
     - -
     - 0
     - 0
     - schematic
   * - own: clock's rising edge to the low side's command, ns
     - at most 20
     - -
     - 0.59
     - 0.37
     - schematic
   * - drawn core alone: turn-off current, 50 mV (% of peak)
     - -30 to +40
     - +8.2 to +10.2
     - -5.0 to -4.1
     - -2.5 to -1.8
     - extracted core

Every row is met but one. The return after a droop to 1.1 V takes more
than 100 us at tt and ss_cold and stands in the pending list (section 12). The
efficiency goal is a stretch that is missed at ff_hot, and the 35 mV
stretch row is not met, since VOUT is not held at 35 mV (section 6.1), and
its 1.769 V comes from a bench that cannot fail (section 12). The same runs
printed a light-load duty (the share of clock cycles with a phase) of 64,
73 and 100 % at tt, ss_cold and ff_hot. VDDC's start-up figure reads from
its first reaching 1.0 V on the kick rail's ramp, and the lowest dip after
the ramp, read by hand on the start-up runs of commit dccdea4, was 1.044
to 1.056 V. VDDC stayed at or above
1.704 V in the function bench. The flow rows of the phase logic are given
in section 10.

6. Typical characteristics
--------------------------

6.1 Efficiency over input and load
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

The plot gives the efficiency (load power over power at the TEG terminals)
of the real-number model over input and load at the three corners, from
``make sweep`` on commit 2f4273f. Its parameters were measured on the
blocks at each corner, and ``doc/model_sweep.rst`` lists them with the full
table. The model reads the efficiency by the window rule of the transistor
benches. At 35 mV VOUT is not held at any load or corner, and at 50 mV it is
held up to 5 uA at tt and ss_cold and at 1 uA only at ff_hot. Points where
VOUT is not held carry no efficiency.

.. image:: model_efficiency.png

6.2 Turn-off current against a one-shot
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

The usual converter times its high side with an open-loop one-shot. The
reference one-shot of ``benches/reference/`` was set at tt so that the
high-side gate stays on from its turn-on until the inductor current reaches
zero at 75 mV. Its transistor deck gives a delay of 16.03 ns at tt,
17.64 ns at ss_cold and 15.47 ns at ff_hot. The table compares the current
at the high-side gate's turn-off, as a share of the cycle's peak, of KAZBO's
detector and of that one-shot in the same model at 1 uA of load (``make
sweep`` on commit 2f4273f), and the plot draws them with the window
shaded. A negative share drains VOUT and a positive one
is cut early into the body diode.

.. list-table::
   :header-rows: 1

   * - Input
     - tt, KAZBO
     - tt, one-shot
     - ss_cold, KAZBO
     - ss_cold, one-shot
     - ff_hot, KAZBO
     - ff_hot, one-shot
   * - 50 mV
     - +3 to +4 %
     - -49 %
     - -10 to -9 %
     - -65 to -63 %
     - +13 to +14 %
     - -41 to -39 %
   * - 75 mV
     - +6 %
     - -1 %
     - -5 %
     - -13 %
     - +19 %
     - +4 to +5 %
   * - 100 mV
     - +4 to +5 %
     - +23 %
     - -3 %
     - +14 %
     - +14 %
     - +27 %

The one-shot is right only where it was set. At 50 mV it leaves the
current reversed by 40 to 65 % of the peak at every corner, outside the
specification's window of -30 to +40 %, and at 100 mV it cuts 14 to 27 %
early. KAZBO's detector holds the current at the gate's edge within -10 to
+19 % over the same inputs and corners. In the transistor runs the share
where conduction ends is given in section 5.

.. image:: model_turn_off.png

6.3 Waveforms
~~~~~~~~~~~~~

The three plots come from ``make plots`` on commit ccfde1a, transistor runs
at tt with the extracted core (``doc/plots.rst``), made before the start-up
bench took its 2 ns step. Start-up from a 1.1 V kick rail at 100 mV and
1 uA reaches 1.74 V at 31.8 us, with the body diode carrying every phase
until the VOUT domain wakes near 1.39 V. The plots were not drawn again
after the hold-off. The body diode now carries every phase up to 1.673 V,
and start-up took 33.8 us at tt in the CI run of section 5.

.. image:: startup_tt.png

At 50 mV and 1 uA, bursts hold VOUT between 1.775 and 1.800 V (mean
1.790 V, ripple 24.8 mV).

.. image:: light_tt.png

At 100 mV and 20 uA the mean is 1.771 V, the ripple 67.1 mV and the
efficiency 59.7 %.

.. image:: heavy_tt.png

6.4 Droop, overload and recovery
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

Without a kick rail the control stays on VOUT through any droop, down to its
floor of about 1.0 V, and the converter climbs back when the droop ends.
The output can therefore lose about 0.8 nC from regulation on its 1 nF and
still return. The return was shown from 1.1 V (0.7 nC), and the floor itself
was not searched. A load beyond what the input carries has no resting point
above the floor (at 50 mV the IP carries about 5 uA at tt), so an overload
must end before VOUT reaches it. Below 1.646 V (1.673 V rising) the high
side is held off and its body diode ends each phase, so an overload never
returns charge to the TEG. The hold-off changes only while the clock is
high, so it never opens the high side's window inside a phase.

Above the hand-over level (the VOUT power-on level, 1.27 to 1.47 V rising
and 1.17 to 1.37 V falling over the corners, ``make vok``) VOUT carries the control
whatever the kick rail does. Below it the control runs from the higher
rail. The selector takes the kick side only while the unloaded pin stands
34 to 59 mV above VOUT, and gives it back once the pin falls 58 to 74 mV
below VOUT, 49 to 63 ns after the crossing (selector bench at the three
corners, commit 3513984). A kick rail removed during a droop, a pin left open
with its charge, and a rail below VOUT therefore never hold the control.

The table gives the runs, each with the extracted core and the switch
drain's PNP. The recovery bench pulls VOUT to about 1.1 V with a 250 uA
pulse at 75 mV and 10 uA. The overload bench loads 20 uA at 50 mV until
VOUT falls to 1.1 V, then 1 uA. The interrupt bench pauses the TEG with a
kick rail at the corner's supply and pulls VOUT to 0.8 V. The kick-lost
bench droops VOUT to about 1.13 V at 75 mV and 10 uA with a 1.8 V rail
through 10 kohm, then removes the rail in 1 us. The CI runs are those of
section 5. The return after the overload and the open-pin recovery at tt
and ss_cold come from ``make overload_long`` and ``make recover_open`` on
commit 3513984 (``doc/modes.rst``).

.. list-table::
   :header-rows: 1
   :widths: 34 13 13 13 27

   * - Figure
     - tt
     - ss_cold
     - ff_hot
     - Run
   * - recovery: return to 1.74 V after the pulse (us)
     - more than 100
     - more than 100
     - 91.8
     - CI (pending)
   * - recovery: VDDC minimum (V)
     - 1.054
     - 1.060
     - 1.060
     - CI
   * - recovery, kick pin open: return (us)
     - more than 100
     - more than 100
     - 91.8
     - make recover_open, CI at ff_hot
   * - recovery, kick pin open: VDDC minimum (V)
     - 1.027
     - 1.023
     - 1.038
     - make recover_open, CI at ff_hot
   * - interrupt: VDDC minimum (V)
     - 1.135
     - 1.023
     - 1.047
     - CI
   * - interrupt: VOUT at the run's end, control on VOUT (V)
     - 1.534
     - 1.429
     - 1.597
     - CI
   * - kick lost mid-droop: VDDC minimum (V)
     - 1.069
     - 1.032
     - 1.115
     - CI
   * - kick lost mid-droop: VOUT at the run's end, control on VOUT (V)
     - 1.560
     - 1.494
     - 1.605
     - CI
   * - selector moves each way: kick lost, interrupt, start-up
     - 1 / 1 / 1
     - 1 / 1 / 1
     - 1 / 1 / 1
     - CI
   * - high side held off below / allowed above (V)
     - 1.647 / 1.673
     - 1.647 / 1.673
     - 1.647 / 1.673
     - CI, comparator bench
   * - overload: current where the high side stops (% of peak)
     - -4.0 to +8.3
     - -21.9 to -0.7
     - -2.7 to +11.2
     - CI
   * - overload: VDDC minimum (V)
     - 1.066
     - 1.079
     - 1.065
     - CI
   * - overload: return to 1.74 V after the release (us)
     - 127.5
     - 134.1
     - 159.2
     - make overload_long

7. Switch node above the device rating
--------------------------------------

When the low side turns off, the inductor lifts LX above VOUT. The body
diode of the high side carries the current for about 0.5 ns before the
channel takes it, and at 100 mV the channel's own drop (4.4 mA through
about 40 ohm) keeps LX near 1.98 V. LX therefore passes the 1.95 V rating
of the 1.8 V devices once in every switching cycle. Below the hold-off
level the high side stays off and its body diode carries the whole phase,
so LX stands near VOUT plus 0.7 V for longer. The table gives the highest
LX (lx_max_v) and the longest single stay above 1.95 V (lx_over_ns) that
the benches printed in the CI run of section 5.

.. list-table::
   :header-rows: 1

   * - Bench
     - tt
     - ss_cold
     - ff_hot
   * - light, 50 mV, 1 uA: lx_max_v (V)
     - 2.60
     - 2.66
     - 2.50
   * - light: lx_over_ns (ns)
     - 1.9
     - 1.8
     - 2.9
   * - heavy, 100 mV, 20 uA: lx_max_v (V)
     - 2.65
     - 2.70
     - 2.57
   * - heavy: lx_over_ns (ns)
     - 3.0
     - 2.1
     - 4.1
   * - start-up, 1.1 V kick rail: lx_max_v (V)
     - 2.69
     - 2.74
     - 2.59
   * - start-up: lx_over_ns (ns)
     - 20.3
     - 20.2
     - 19.8
   * - overload, high side held off: lx_max_v (V)
     - 2.58
     - 2.64
     - 2.49
   * - overload: lx_over_ns (ns)
     - 10.3
     - 10.4
     - 10.2

In regulation LX stands up to 0.75 V above the rating for at most 4.1 ns
in a cycle of 1 us, the longest at ff_hot and 100 mV, where the channel's
drop keeps LX above 1.95 V for most of the high-side phase. In the
hold-off mode (overload, recovery from a droop, and the start-up between
the VOUT power-on level and 1.673 V) the body diode ends every phase, and
LX stays above the rating for about 10 ns a cycle in overload and 20 ns a
cycle in start-up, where VOUT is lower and the phase longer.

Three groups of devices see the stress:

- the low-side switch, whose drain sits at LX with its gate and source at
  0 V, so that its drain-source and drain-gate voltages reach 2.74 V;
- the detector's arming inverter (xna and xpa in ``ip/kazbo_zcd.spice``),
  whose gates sit on LX, so that the NMOS gate oxide sees up to 2.74 V;
- the high-side switch and the detector's sense slice, whose drains sit on
  LX. They see at most 0.75 V between their own terminals, but their drain
  junctions conduct into the VOUT n-well, which is the vertical PNP of
  design review R27.

No channel path ends the phase below the hold-off level yet (design review
R28), so the body diode and these figures stand in this release.

8. Detector noise
-----------------

ngspice has no periodic noise analysis and its devices are silent in a
transient, so the detector's noise is an estimate from a .noise analysis
at its operating point in the high-side phase (``benches/zcd_noise.sp``),
referred to its input and integrated over the bench's band. The CI run of
section 5 gave 689, 659 and 734 uV rms at tt, ss_cold and ff_hot. It is labelled an
estimate and has no limit.

9. Drawn core
-------------

The core (detector, set-reset gate and high-side driver) is drawn by
``layout/kazbo_core.py`` with the detector's input pair in common centroid
(dummy R S R R S R dummy) and every port labelled on metal. Every converter
figure of section 5 simulates the core extracted from this layout,
capacitance only. The table gives the checks of ``signoff/kazbo_core.toml``
in the CI run of section 5.

.. list-table::
   :header-rows: 1

   * - Check
     - Result
   * - Magic and KLayout DRC, kit rules (antenna and density rules not run)
     - no violation
   * - netgen LVS against the core's schematics
     - match, 101 devices and 8 ports
   * - size
     - 133.2 x 51.6 um, 6879 um2
   * - wiring capacitance (Magic, capacitance only)
     - 579.2 fF
   * - light bench on the extracted core, turn-off share at the channel
     - +8.5 to +11.5 % (tt), -4.8 to -3.9 % (ss_cold), -2.6 to -1.9 % (ff_hot)
   * - planted fault, a via2 left out of every NMOS stub
     - caught by LVS
   * - verdict
     - SIGNOFF PASS

.. image:: kazbo_core_layout.png

10. Phase logic
---------------

The phase logic is also delivered as synthesisable SystemVerilog
(``rtl/kazbo_phase.sv``), a standard-cell view for integrators with a
1.8 V control domain and the control of the model. It holds the burst
register, the high-side window, the armed and done states with
reset-dominant set and reset, and the priorities of blanking and backstop,
whose delays stay outside it as delay elements. Its ports are listed below.

.. list-table::
   :header-rows: 1

   * - Port
     - Direction
     - Function
   * - clk
     - in
     - converter clock, high phase is the low-side on-time
   * - rst_n
     - in
     - control-domain power-on reset, active low
   * - stop
     - in
     - regulation comparator, VOUT above its upper threshold
   * - hs_off
     - in
     - switch replica, the high side cannot conduct
   * - vok
     - in
     - VOUT domain awake, low holds the high-side gate reset
   * - lxhi
     - in
     - LX near VOUT, arms the phase
   * - pos
     - in
     - detector, current still flows forward
   * - settled
     - in
     - blanking over, hs_on delayed by the blanking delay
   * - expired
     - in
     - backstop, hs_on delayed by about 100 ns
   * - ls_on
     - out
     - low-side command
   * - hs_on
     - out
     - high-side command

The logic is taken through the kit's stock OpenROAD flow on sky130hd by
``flow/kazbo_phase_flow.sh``, placed, given its clock tree and routed, and
the routed database is timed with the flow's extracted parasitics at the
slow corner (ss, 100 C, 1.60 V) for setup and the fast corner (ff, -40 C,
1.95 V) for hold, one corner at a time, with a 5 % derate. The converter
clock is 1 MHz, and lxhi, settled, pos and expired are clocks of the same
period at the earliest time that each can follow the falling clock edge,
with budgets of 2 ns from a trip or arming event to hs_on and 5 ns to
ls_on (``flow/constraint.sdc``). The table gives the figures of the CI run
of section 5.

.. list-table::
   :header-rows: 1

   * - Figure
     - Limit
     - Result
   * - worst setup slack, slow corner, 5 % derate (ns)
     - at least 0
     - 0.111
   * - worst hold slack, fast corner, 5 % derate (ns)
     - at least 0
     - 996.88
   * - detailed-route violations
     - 0
     - 0
   * - self-checking bench failures (own stimulus and around the model)
     - 0
     - 0
   * - outputs unknown after reset, Icarus
     - 0
     - 0

The setup slack is that of the trip path through the done state to hs_on,
1.89 ns against its 2 ns budget. The only minimum-delay checks are the
removal checks of the two asynchronous resets, each against an event a
period away, so the hold slack comes out close to a period. A planted
fault in the logic (the trip taken inside blanking) is caught by the
self-checking bench.

11. Model
---------

The real-number model (``model/kazbo_model.sv``, described in
``doc/model.rst``) runs in Icarus with the phase logic as its control. Its
parameters (switch resistances, the off switches' conduction, the LX
capacitance, gate energies, the detector's trip current and delay, the
comparator's thresholds, decision times and charges, blanking, backstop and
control current) are measured by block decks at the corner being run. The
model bench of the sign-off runs those decks, the model and the heavy
bench's transistor deck at 100 mV and 20 uA, and compares the efficiencies
read by the same window rule.

The table gives the figures of the model bench in the CI run of section 5.
The current at the gate's turn-off edge compares the two runs directly.
In the transistor run at ff_hot the channel goes on conducting after the
gate's edge, with LX as its source, until the current is near zero (+0.4
to +0.5 % at the channel), which the model does not draw.

.. list-table::
   :header-rows: 1

   * - Figure
     - tt
     - ss_cold
     - ff_hot
   * - efficiency, model (%)
     - 59.99
     - 61.55
     - 52.98
   * - efficiency, transistors (%)
     - 59.44
     - 61.50
     - 53.16
   * - difference (points, limit 5)
     - 0.55
     - 0.06
     - 0.18
   * - current at the gate's edge, model (% of peak)
     - +4.3 to +4.7
     - -2.7 to -2.2
     - +12.3 to +12.7
   * - current at the gate's edge, transistors (% of peak)
     - +5.7 to +8.0
     - -0.8 to -0.6
     - +13.8 to +15.1
   * - duty, model and transistors (%)
     - 53.8, 53.8
     - 53.8, 53.8
     - 61.5, 53.8
   * - CPU time of the whole bench (s)
     - 213
     - 204
     - 200

A planted circuit fault that draws the high-side switch with 4 of its 16
fingers moves the model's current at the turn-off edge at 50 mV and 1 uA
from -9.9 to -9.0 % to -35.2 to -34.7 % of the peak at ss_cold, outside
the specification's window, and ``make model_check`` catches it.

12. Open items
--------------

The items below are measured and written down but not closed.

* The return to 1.74 V after a droop to 1.1 V takes more than 100 us at tt
  and ss_cold with the switch drain's PNP in (135.8 us at ss_cold in a
  longer run), against the project's row of 100 us. The row stands in the
  pending list (section 6.4, design review R28).
* LX passes the 1.95 V rating once a cycle, and for about 10 ns a cycle in
  overload and 20 ns a cycle in start-up while the high side is held off
  (section 7, design review R4 and R28).
* The efficiency goal of 55 % is missed at ff_hot (section 5), where the
  control current and the faster driver edges cost more.
* At ff_hot the light bench switches on every clock cycle, because the
  control takes more current there, so at 50 mV and 1 uA VOUT is set by the
  power balance.
* The regulation comparator decides at 3 mV of overdrive past the 100 ns
  aimed for at most corners and crossings (design review R6). The ripple
  rows bound the effect.
* At 35 mV the high-side phase is shorter than the detector's blanking, so
  the trip can act only after the current has reversed. The 35 mV bench
  starts at 1.79 V and reads 11 us, so a converter that delivers nothing
  would still pass it (design review R20), and its stretch row is printed,
  not claimed.
* The benches that read VOUT and VDDC alone run with a 5 ns step limit and
  trtol 40. Against a 1 ns run at tt, the recovery bench read VDDC's
  minimum 23 mV high and the return 8 us early (README, section 8).
* The return after an overload, the open-pin recovery at tt and ss_cold,
  and the weak-kick and early open-pin droops run outside CI
  (``doc/modes.rst``). The open-pin recovery at tt and ss_cold did not
  return within 100 us.
* The floor below which the converter no longer climbs back without a kick
  rail was not searched. The return was shown from 1.1 V.
* The light bench with 20 seeds at ss_cold, and both benches with 20 seeds
  at ff_hot, were not run (design review R23). The heavy bench with 20
  seeds at ss_cold is in ``doc/mismatch.rst``.
* The selector's give-back sits 58 to 74 mV below VOUT, short of the 65 mV
  that the rule asks at ss_cold (58.2 mV there), while the 107 to 113 mV
  hysteresis exceeds the kick side's drop under load (section 6.4).
* Every block but the core is a schematic with estimated wire loads.
