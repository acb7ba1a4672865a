.. ==============================================================================
.. design_review.rst         faults found in the plan, fixes and coverage
.. ==============================================================================

Design review
=============

The plan was reviewed before design work, and a second review of the plan
added two cases about the hand-over between the kick rail and VOUT. The table
below lists each fault with its failing case, severity, fix and the test or
run that covers it. Cases S1 and S2 come from the second review, R10 to R15
from the review of the first transistor-level converter, R16 to R20, R22
and part of R23 from the review of the corners-and-layout release, P1 to
P3 from the review of the plan for the modes and recovery work, R25 to R30
from the review of the modes-and-recovery release, and P6 to P10 from the
review of the plan for the selector work. The figures of the last groups
come from the CI run named in the README, section 2, unless a row names
another run.

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 32 24

   * - Case
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R1
     - Start-up at ss_cold from a 1.1 V kick rail. The cross-coupled pair
       leaves VDDC a junction drop below both rails while VKICK and VOUT
       are within a threshold, the low side gets no drive and VOUT stalls.
     - high
     - Kick and VOUT hold switches carry the control current. The pair only
       biases the n-well. A hand-over latch in the VDDC domain selects the
       hold switch.
     - startup row at every corner; vddc_min_v of the function, startup and
       holdup benches; selector design bench.
   * - R2
     - Start-up. An interlock reading the high-side gate sees an unpowered
       VOUT domain as "high side on" and never lets the low side switch.
     - high
     - hs_on comes from a pfet replica with its source on VOUT. Every
       crossing is open drain, so an unpowered sender reads as its safe
       state (section 3 of the architecture).
     - startup row at every corner.
   * - R3
     - The set-reset gate starts set or misses a trip. The 40 ohm switch
       joins the output to the inductor and VOUT collapses.
     - high
     - The gate is reset-dominant and is held reset outside the high-side
       window, below the VOUT power-on level, and by a backstop about 100 ns
       after turn-on. The model's phase deck times the backstop in the
       converter at 110, 176 and 74 ns at tt, ss_cold and ff_hot (``make
       sweep`` on commit 2f4273f, doc/model_sweep.rst).
     - light bench starts with the gate forced on and the hand-over latch
       forced to the absent kick rail, and its rows are read from 3 us on;
       holdup row; logic_bench row, whose bench around the model forces a
       missed trip and checks that the backstop ends the phase.
   * - R4
     - Heavy at 100 mV. The body diode carries 4.4 mA at 0.9 V for the
       detector's arming time and LX reaches about 2.7 V.
     - high
     - The high side is turned on by an arming inverter on the LX edge, and
       the detector's sense source joins LX only once the high side
       conducts. The body diode still conducts for about 0.5 ns before the
       high side takes over. In the CI run of the README, LX peaked at 2.50
       to 2.70 V over the light, heavy and start-up benches at the three
       corners, up to 0.75 V over the devices' 1.95 V rating, once a
       cycle, and stayed above the rating for at most 4.0 ns a cycle in
       regulation (heavy bench at ff_hot). Below the overload hold-off the
       body diode carries the whole phase and LX stays above the rating for
       about 10.3 ns a cycle (overload bench). The datasheet states both.
       This part stays open.
     - lx_max_v, lx_min_v and lx_over_ns of the light and heavy benches,
       lx_max_v of the startup bench; pytest cases of lx_over_ns.
   * - R5
     - Turn-off at 50 mV with the kit's matching constant for pfet_01v8.
       6 um2 input devices give 1.45 ns of 3 sigma error.
     - medium
     - The sense device is 40 um2 and the reference side is a stack of ten
       4 um2 devices, 40 um2 in all.
     - hs_off_light_mismatch and hs_off_heavy_mismatch rows, 20 seeds at tt.
   * - R6
     - Heavy at tt. A comparator that needs 300 ns at 3 mV overdrive adds a
       second cycle to a burst and ripple passes 100 mV.
     - medium
     - Under 10 mV of hysteresis at VOUT and a speed-up MIM across the upper
       divider resistor. The decision at 3 mV of tap overdrive takes 122 ns
       at tt and 142 ns at ss and 0 C, past the 100 ns aimed for, because
       the devices were enlarged for matching. At the corner crossings it
       took 99.6 to 195.6 ns (doc/crossings.rst). The ripple rows bound the
       effect. This part stays open.
     - ripple rows; regcmp design bench (decision_ns, hysteresis_mv).
   * - R7
     - Energy per cycle at 35, 50 and 100 mV. The diode phase, the low-side
       gate and the switch node were left out of the loss budget.
     - medium
     - Every line is in the budget. The low side is 600 um of
       nfet_01v8_lvt.
     - efficiency row; sustain stretch row.
   * - R8
     - Heavy at tt. The efficiency read 70 % to 77 % depending on where the
       window fell.
     - medium
     - The window opens and closes at the turn-off that ends a burst, and
       the change of energy in the 1 nF capacitor is added to the load
       energy.
     - pytest case measuring one burst train from several window starts;
       model_agreement row, whose bench reads the model's waveform and the
       transistors' by the same rule.
   * - R9
     - CI time. LX rings near 70 MHz after every turn-off and keeps the
       time step small.
     - medium
     - Steady-state benches start in regulation and measure over 30 us,
       with gear integration capped at 1 ns steps.
     - seconds per simulated microsecond recorded in the README.
   * - S1
     - Start-up from a 1.1 V kick rail at 50 mV, 1 uA and 70 C. With the
       hand-over at regulation, VOUT back-feeds the kick source through the
       selector near 1.7 V and stalls before hand-over.
     - high
     - The hand-over no longer waits for regulation. The latch is set when
       VOUT passes about 1.38 V (the core's power-on level, sent as x_vok),
       which is above any kick rail below 1.3 V.
     - selector design bench (hand-over at 1.36 V at tt, ss and ff with
       an ideal x_vok sender); startup_weak bench at ff and 70 C, run by
       hand with ``make startup_weak SECTION=ff TEMP=70``: VOUT reached
       1.74 V after 248.8 us. VDDC fell to 0.994 V there, 6 mV under the
       plan's 1.0 V floor, which stays open.
   * - S2
     - Regulating with a 1.35 V kick rail, the TEG pauses and VOUT falls to
       0.8 V. The latch stays on VOUT, whose hold drags VDDC below the
       1.0 V that the control needs.
     - high
     - The latch is also reset when x_vok falls, below about 1.30 V of
       VOUT at tt, which returns VDDC to the kick rail.
     - selector design bench (VOUT collapse with a 1.35 V kick rail: VDDC
       at least 1.00 V at tt, ss and ff); interrupt bench at tt, run by hand
       with ``make interrupt VDD=1.1`` and ``VDD=1.95``: VDDC at least
       1.054 V and 1.362 V, VOUT back at 1.74 V 64.8 us and 57.8 us after
       the TEG returns.
   * - R10
     - The first detector's DC trip moved from -9.0 mV (ss, 0 C) to
       +63.1 mV (ff, 70 C), about 10 ns of the inductor's slope, because
       its offset was a density ratio between devices of unequal length
       plus a switch drop that did not track the high side.
     - high
     - The offset is a 2:1 density ratio between equal pfet units in weak
       inversion, and the sense and reference sides each carry one equal
       finger of the high-side switch, so the drops cancel and the trip is
       a current through the switch. The reference sink is 4/5 of the sense
       sink, which puts the turn-off near zero at 50 mV. In the CI run of
       the README the detector bench (detector schematic) read trips of
       1273, 1460 and 1709 uA and delays of 3.66, 3.37 and 3.07 ns at
       ss_cold, tt and ff_hot, the delay now read from the ramp's own
       current (R22).
     - detector bench at every corner with the rows zcd_trip, zcd_trip_mv
       and zcd_delay of the project's own; hs_off rows.
   * - R11
     - After the main gate rose, the detector's two sense switches were on
       together for about 8 ns and carried the inductor current to about
       -1.1 mA from VOUT into LX (4.2 pC a cycle).
     - high
     - The sense and reference switches are fingers of the high-side switch
       on its own gate, so they conduct exactly while it does. The park
       switch has a high-threshold inverter, so it opens before they close
       and closes after they open. The light bench prints duty_pct.
     - hs_off rows, now read at the channel (R22); duty_pct of the light
       bench (64, 64 and 100 % at tt, ss_cold and ff_hot in the CI run of
       the README). At ff_hot the converter still switches on every cycle
       at 50 mV and 1 uA, and the power balance sets VOUT (1.777 V). That
       part stays open.
   * - R12
     - hs_off_pct read the inductor current at the main gate's edge, so a
       path that kept conducting after it was missed.
     - high
     - The share was read where the current at the IP's VOUT pin last
       exceeded 10 % of the cycle's peak, and is now read at the switch's
       channel (R22).
     - hs_off rows; pytest cases of the channel figure.
   * - R13
     - hs_off_light spread over -32.8 to +18.5 % over 20 seeds, ten times
       what the input pair gives, with the sinks, the reference stack and
       the blanking path outside the budget.
     - medium
     - A 20-seed run of the detector bench showed the trip following the
       bias current (612 to 1589 uA) when the offset was a sink current
       through switch slices. The offset is now a density ratio, which the
       sink current does not set. In the CI run of the README the 20 seeds
       read 1172 to 1613 uA.
     - zcd_trip_mismatch (20 seeds of the detector bench);
       hs_off_light_mismatch and hs_off_heavy_mismatch.
   * - R14
     - CI took 37 minutes and 267 CPU-minutes on 8 cores, past CI's limit on
       a 2-core machine.
     - high
     - The steady-state benches end at 14 or 16 us and are read from 3 us,
       start-up ends at 45 us and the detector bench is shorter. The light
       and heavy benches keep a 1 ns step limit and the default truncation
       tolerance, because a looser one moved the turn-off share by up to 16
       points. The benches that read VOUT and VDDC alone take a 5 ns limit
       and a trtol of 40. With the model, the flow, every planted fault and
       the modes and recovery benches in, CI took 142.9 CPU-minutes and
       22.9 minutes on 8 cores (commit 47a58b4).
     - CI's wall and CPU time in the README; the trials of step and
       tolerance in its section 8.
   * - R15
     - The decks named the kit by an absolute path, eight decks repeated one
       control block, and recovery_us repeated startup_us.
     - low
     - The decks name the kit through PDK_ROOT, share one run and record
       include, and one function serves both times.
     - the decks and the Makefile's kit check; pytest cases of the
       measurement.
   * - R16
     - 75 mV, 10 uA, no kick rail, a load pulse that pulls VOUT to about
       1.1 V. The hand-over latch returned the control to the absent kick
       rail, VDDC fell to 0.39 V, switching stopped and VOUT never came
       back.
     - high
     - The latch returns the control to the kick side only while kick_ok
       shows a kick rail that holds its pin up against a 200 nA test sink.
       Otherwise the VOUT hold stays on and the control runs from VOUT
       down to its floor. The kick and VOUT holds are drawn at L = 0.18.
     - recovery bench at every corner with the pin at 0 V through 10 kohm,
       and with the pin open (2 pF precharged) at ff_hot, rows recover_time
       and recover_vddc of the project's own; ``make recover_open`` at tt
       and ss_cold (doc/modes.rst); planted fault selector_kick_present.
   * - R17
     - The interrupt bench at tt with a 1.1 V kick rail. The hand-back came
       3.8 us after vok fell, and VDDC followed VOUT down to 0.834 V, while
       the figure was read only from 16 us on.
     - high
     - The x_vok receiver is a CMOS inverter enabled from the bias, with a
       30 nA line sink and a 1 um pull-up, so the hand-back comes 0.43 us
       after vok falls (a probe deck at tt, commit b780ea6). The x_stop
       sink's comment gives its real 20 nA.
     - interrupt bench at every corner, vddc_min_v over the whole run, row
       interrupt_vddc of the project's own.
   * - R18
     - The heavy bench at ss, 70 C and a 1.1 V kick rail started from a
       false operating point of the detector's xhigh_po sink (rt at -257 V),
       drew 5.3 mA from VOUT and collapsed.
     - high
     - The sink is two 65 um halves of res_high_po. Every bench that claims
       a regulated start fails when the VOUT pin carries more than 30 uA on
       average from 50 to 240 ns or VOUT leaves regulation there. No run
       showed a node above 1.95 V in its initial solution, so the bias keeps
       its res_xhigh_po resistor.
     - the start check with its pytest cases on the recorded false start;
       the light, heavy and function benches at ss_hot and ff_hot_low by
       ``make crossings`` (doc/crossings.rst).
   * - R19
     - 50 mV with 20 uA. As VOUT fell, the detector, gate and driver slowed
       and the turn-off share fell to -58 % at 1.34 V, returning charge to
       the TEG.
     - high
     - A second comparator on the regulation divider holds the high side
       off below 1.646 V, rising again at 1.673 V, so the body diode ends
       each phase there. The level sits below every dip of regulation and
       above the 1.575 V where the share left the window at ss_cold.
     - overload bench at every corner (hs_off_overload, overload_depth,
       overload_vddc), hold-off rows hold_off_falling and hold_off_rising of
       the regulation comparator bench; the return to 1.74 V by ``make
       overload_long`` (doc/modes.rst).
   * - R20
     - The 35 mV bench starts at 1.79 V and ends at 14 us, so it cannot
       fail, yet its row read met.
     - high
     - Its status is not met: VOUT is not held at 35 mV (datasheet,
       section 6.1).
     - no bench yet.
   * - R22
     - The turn-off share read the VOUT pin, which also carries the driver's
       and the arming inverter's current, and landed on the switch node's
       ring (-21 to -23 % at ss_cold and ff_hot).
     - medium
     - The share is read from the channel current of the high-side switch
       and the detector's sense slice, saved by the bench. A phase whose
       gate never turned the high side on is counted as diode_phases. The
       detector bench reads its delay from the ramp's own current.
     - hs_off rows; pytest cases with a control spike after the edge, a
       diode-ended phase and a held-off gate over a conducting channel.
   * - R23
     - The low side waits for the x_hs_on receiver, whose nanoamp sink and
       pull-up delayed it at ss_cold with mismatch. The same delay cut one
       heavy phase at ff_hot to a quarter of its peak, with a turn-off at
       -44 % (CI run of commit 56b17d4).
     - high
     - The receiver's line sink is 400 nA and its pull-up 100 nA, both only
       while the line is high. The block bench of the clock receivers with
       20 seeds at ss_cold and the 20-seed light and heavy runs at ss_cold
       and ff_hot are not built yet.
     - hs_off_heavy row at ff_hot; hs_off mismatch rows at tt.
   * - P1
     - A kick-present test against VDDC reads its own drop once the kick
       hold conducts, and an open pin charged by leakage reads present.
     - high
     - First a 200 nA test sink on the pin. That test was replaced by the
       comparison of the pin with VOUT (R25), which needs no presence test.
     - recovery benches with the pin at 0 V and open; kick-lost bench;
       selector bench cases with the rail removed and the pin open.
   * - P2
     - An overload beyond what the input carries has no resting point above
       the control's floor.
     - high
     - The promise is the return from any overload that ends above the
       floor. The overload bench holds its load until VOUT reaches 1.1 V,
       then releases it.
     - overload bench; ``make overload_long`` for the return time.
   * - P3
     - A turn-off figure found from gate edges never sees a phase that the
       body diode ends, so a hold-off would pass by construction.
     - high
     - Phases are found from the switch node's rise after each low-side
       phase. The diode-ended ones are counted, and the share of every phase
       whose channel conducted is read.
     - diode_phases printed by the light, heavy and overload benches; pytest
       cases of diode-ended phases.
   * - R25
     - A droop moves the control to a kick rail that then goes while VOUT
       is below the hand-over level. The latch only returned the control to
       VOUT above that level, so VDDC followed the pin down (0.55 V at tt on
       the kick-lost bench) and VOUT never returned.
     - high
     - The latch, its kick-presence test and the VDDC power-on reset are
       gone. Below the hand-over level a common-gate comparison of the pin
       with VOUT decides: the kick side carries only while it is higher.
       The give-back comes 49 to 63 ns after the pin crosses its level
       (selector bench), and the VOUT hold closes from the decision at once.
       Above the level the pin device's source is opened, so a kick rail
       above VOUT feeds 7 nA instead of 1.1 uA (failure note 39).
     - kick_lost_vddc, kick_lost_vout_end and kick_lost_swaps at every
       corner; planted fault selector_no_giveback (VDDC 0.48 V at tt).
   * - R26
     - A 0.9 V kick rail takes the control from a VOUT of 1.24 V, and VDDC
       sits at 0.86 V (0.862 V at tt on the weak-kick bench, old selector).
     - medium
     - The comparison takes the kick side only while the unloaded pin is
       34 to 59 mV above VOUT (selector bench at the three corners).
     - ``make kick_cases``: weak kick rail and an open pin that still holds
       1.79 V, at every corner (doc/modes.rst).
   * - R27
     - The high-side switch's drain is the emitter of the kit's vertical
       PNP, which the pfet model leaves out.
     - medium
     - Every deck that places kazbo_top also places two PNP units on LX,
       VOUT and the substrate, and the switch's own drain junction is set to
       1e-6 um2 (a value of 0 makes the kit put back a default junction).
       The block benches of the switch keep its junction.
     - every converter row. The PNP sends most of the body-diode current
       into the substrate, which slows the climb below the hold-off level:
       start-up 49.8 us at tt (33.8 us before), and the recovery row is
       missed at ss_cold (R28).
   * - R28
     - Below the hold-off level the body diode ends every phase. LX stays
       above 1.95 V for about 10 ns a cycle in overload and 20 ns a cycle in
       start-up (lx_over_ns, start-up bench), and with the PNP in the climb
       from 1.1 V to 1.74 V takes more than 100 us at ss_cold.
     - medium
     - Not fixed in this release. A channel turn-off that tracks VOUT
       below the level needs either the drawn core's phase logic or a path
       of its own, and a fixed offset or on-time brings R19 back (P9). An
       active rectifier of its own, which reads its channel's drop, met the
       recovery row (36.8 to 39.8 us) on a branch but broke the kick-lost
       VDDC row at ss_cold and is not merged (failure note 40). The body
       diode stays, its stress is stated in the datasheet (section 7), and
       the recovery row stands in the pending list with its figure.
     - lx_over_ns of the start-up and overload benches; recover_time
       (pending at ss_cold).
   * - R29
     - hs_ok entered the phase window with no tie to the clock. The power-on
       reset's sink and the x_vok receiver drew other currents than their
       comments stated (8 nA against 20 nA, 80 nA at ff_hot).
     - low
     - hs_ok passes a latch that is open only while the clock is high and
       shut while vok is low. The power-on reset is gone with the latch
       (R25). The x_vok receiver lost its 48 nA leaking keeper, and its
       line sink is 30, 34 and 27 nA at tt, ss_cold and ff_hot.
     - regcmp bench rows hold_off_falling and hold_off_rising; overload
       bench.
   * - R30
     - A runt low-side pulse 465 ns after the clock's rising edge (heavy,
       ss_cold, seed 11), after which the current reversed to -466 % of that
       phase's peak. A snap of the stop receiver during the high phase moved
       the closed master latch at the converter benches' 1 ns step.
     - high
     - The stop and high-side receivers' pull-ups conduct only while the
       clock is low, so both lines settle before the rising edge that reads
       them, and a high-side line still high at that edge skips the cycle.
       The low side runs a whole high phase or not at all.
     - runt_pulses and ls_delay at ss_cold and ff_hot (clock-input bench,
       16 release points); ``make clkin_seeds`` with 20 seeds at ss_cold;
       the heavy bench's 20 seeds at ss_cold turned off at -4.4 to +4.2 %,
       seed 11 at +0.2 to +3.3 % (``doc/mismatch.rst``).
   * - P6
     - Hysteresis on the take side would move the take to about 1.0 V at
       ss_cold, and one smaller than the kick side's loaded drop would
       toggle the selector.
     - high
     - The hysteresis sits on the give-back side: 107 to 113 mV between
       take and give-back, against a loaded drop of about 65 mV at ss_cold.
       The give-back level is 58 to 74 mV below VOUT, and every converter
       bench with a selector event counts the moves.
     - swaps rows of the start-up, interrupt, kick-lost, recovery,
       hold-up and overload benches (at most one each way).
   * - P7
     - A class-A comparison at 100 nA would give back too late, and a VDDC
       row below the control's floor would hide it.
     - high
     - The pin side's sink runs at 140 nA and only below the hand-over
       level. The kick-lost bench reads VDDC at least 1.0 V, and a 1 ns run
       at ss_cold read 1.021 V.
     - kick_lost_vddc at every corner; giveback_ns of the selector bench.
   * - P8
     - A kick-lost bench at the corner's rail cannot fail at ss_cold, where
       1.1 V sits below the drooped VOUT.
     - medium
     - The bench uses a 1.8 V rail at every corner, droops VOUT to about
       1.13 V, below the hand-over level of every corner (1.17 V at
       ff_hot), and fails unless the kick side carried the control when the
       rail began to go.
     - kick_lost bench's post check.
   * - P9
     - An early turn-off below the hold-off level at a fixed offset or
       on-time returns charge to the TEG at low VOUT.
     - high
     - Not built, see R28.
     - hs_off_overload at every corner.
   * - P10
     - The new benches do not fit the CI budget.
     - medium
     - The kick-lost bench ends past the hand-over level at 72 us, the
       interrupt bench at 52 us, and the clock input's 20 seeds run outside
       CI. The weak-kick and open-pin droops run by a make target. The CI
       run of commit 8ff8c1d still took 232.5 CPU-minutes with eight runs
       at once, against the budget of 150, so the budget is not met in
       this release.
     - README, section 8.
