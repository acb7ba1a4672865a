.. ==============================================================================
.. failures.rst              design failures met, causes and fixes
.. ==============================================================================

Design failures
===============

Each entry is a failure seen in simulation, with its cause and the fix that
was made. Entries 1 to 9 were met while the first transistor-level converter
was brought up at tt, and some of their fixes were replaced later. Entries
from 10 on were met while the detector was redesigned for the corners and
the mismatch seeds.

1. Detector gate settled 50 ns after each enable
------------------------------------------------

The common-gate reference diode was switched with the detector, so its gate
floated to VOUT less a threshold between high-side phases and took about
50 ns to settle once enabled. The detector never saw positive current.
The reference side is now a stack of ten pfets that runs at 170 nA all the
time, at the sense side's current density, and a 1.8 pF MIM holds the gate
to VOUT.

2. Sample switch could not pull the held gate down
--------------------------------------------------

A first fix sampled the reference onto a held gate through an nfet. With the
held node near VOUT the nfet's body effect kept it off, so the node never
reached its operating point. The sampling scheme was dropped for the
always-on stack of entry 1.

3. LX edge kicked the detector gate
-----------------------------------

With its source on LX, the sense device saw the whole 0 V to 2.6 V edge and
coupled it into the held gate, which then recovered over microseconds. The
sense source now sits on VOUT and is switched onto LX about 1 ns after the
high side is on, and off again at turn-off.

4. Source switch leaked both ways
---------------------------------

The pfet that switches the sense source onto LX conducted from VOUT into LX
while the low side was on, and from LX into the sense source while LX
overshot VOUT. Its gate now follows the higher of LX and VOUT through a
cross-coupled pfet pair, and the VOUT-side switch is five times wider than
its leak.

5. Sense sink's Miller charge lifted the bias line
--------------------------------------------------

The wide sense sink coupled its drain swing onto the shared vbn line, which
raised its own current by 40 % while enabled and held the comparator off.
The sink is now short (0.15 um, less overlap charge) and its gate sits
behind a 100 kohm and 3 pF filter.

6. Early trip at 50 mV
----------------------

The trip was blanked for only 2.5 ns after the hand-over, less than the
detector needed to see positive current at 50 mV, so the high side turned
off at 55 % to 60 % of the peak. Blanking is now about 5 ns and the sense
current is 21 uA at tt.

7. Disabled detector drew 14 uA
-------------------------------

Between phases the sense source stayed on VOUT while the disabled drain was
pulled to ground, so the sense device carried its full current all the
time and the idle bench read 15.2 uA of control current. The disabled drain
is now parked at VOUT, and after the fix the idle bench read 1.84 uA at tt.

8. Regulation comparator offset under mismatch
----------------------------------------------

In the 20-seed mismatch run at tt, 2 seeds never switched: the comparator's
minimum-size input pair and lvt loads gave about 20 mV of offset at the tap,
60 mV at VOUT, and it stayed in stop. The input pair is now 50 um2 a device,
the loads are long non-lvt devices whose cross pair no longer latches, a
second differential stage follows, and the divider is wide enough to match
to 0.3 %. A 20-seed trip sweep at tt gave 12.3 mV of offset sigma at VOUT
(58 mV before), with every seed between 1.768 V and 1.830 V. The price is a
slower decision, 122 ns at tt and 142 ns at ss and 0 C at 3 mV of tap
overdrive, against the plan's 100 ns.

9. Core woke too late for the hand-over
---------------------------------------

The core's power-on detector, a long w=0.42 um pfet with its gate on VREF
against a 20 nA sink, woke at 1.575 V and slept at 1.514 V at tt, well above
the 1.35 V that the hand-over from a 1.1 V kick rail needs. The pfet is now
w=4 um and l=0.5 um, and the detector wakes at 1.38 V and sleeps at 1.30 V
at tt (a VOUT ramp on the phase block alone).

10. Second high-side path through the sense switches
----------------------------------------------------

The first detector moved its sense source from VOUT onto LX through two
switches whose gates followed minimum-size logic. After the high side's
gate rose, both stayed on for about 8 ns and carried the inductor current
to about -1.1 mA from VOUT into LX. The sense switches are now fingers of
the high-side switch on its own gate, so they conduct exactly while it
does, and the park switch that holds the sense source at VOUT closes only
after they have opened.

11. Enable kicked the sinks' bias
---------------------------------

With the sinks mirrored from the bias line through a 100 kohm filter, the
drains of the two 100 um sinks swung by about 0.8 V at every enable and
lifted the filtered gate by 70 mV (28 mV with a 1.8 pF reservoir), so the
sinks ran at two to seven times their current during the phase and the
trip read early. Switching both ends of each sink took the kick to a few
mV but left their drains floating between phases, and the next enable
then depended on the history of the previous ones.

12. Pair gate floated between phases
------------------------------------

Once the sinks were switched off between phases, the pair's gate drifted
up towards VOUT less a threshold. At the next enable the sense device was
off until the reference sink had pulled the gate down, about 10 ns, so the
detector read zero current at once and tripped as soon as blanking ended.
The gate is now held at ground while the switch is off, so the pair starts
each phase conducting hard and settles from below.

13. Trip followed the bias current under mismatch
-------------------------------------------------

With the offset made by the sink current through a chain of switch slices,
the trip current was proportional to the bias current. The bias core's
1 um2 units and its lvt mirror gave that current about 20 % of sigma over
seeds, and a 20-seed run of the detector bench read trips from 612 to
1589 uA (fire currents from -643 to +1527 uA). The offset now comes from a
2:1 density ratio in the weak-inversion pair, with one equal slice on each
side, so the sink current sets the delay but not the trip.

14. Sink drain shared its charge with the compare node
------------------------------------------------------

A 300 um sink kept behind an enable switch left 0.1 pF on its drain. At
each enable that charge pulled the compare node to about 0.45 V and the
trip fired at the end of blanking (+54 % at tt). Parking the drain at VOUT
instead made the compare node slew 0.1 pF more and the trip came 4 ns
late. The sinks are now 5 um devices mirrored from a local diode that a
resistor feeds from VOUT through a pfet on the switch's gate, so they run
only while the switch is on and add no large node to the compare node.

15. Slices of another width tracked the switch poorly
-----------------------------------------------------

A single 0.6 um slice against the switch's 5 um fingers gave a trip of
1.49 mA at ss and 0 C against 1.03 mA at ff and 70 C, because the narrow
device's threshold moves differently. The slices are whole 5 um fingers.

16. Done latch flipped at the clock edge in simulation
------------------------------------------------------

On the schematic core without wire loads, the light bench at tt showed
short high-side pulses at the clock's rising edge (shares of -18 to -54 %),
and in one 35 us run at 28 us a pulse that did not end and pulled VOUT
below ground. In each, the done latch fell while its reset input was still
low. The same deck with a 0.1 ns step limit, or with reltol at 1e-4 or
1e-5, kept the latch, so the flip was the integrator's and not the
circuit's, but reltol at 1e-4 more than doubled the run time. The done latch
is now reset by the armed latch's complement rather than by the window, so
the window's end can no longer race it. With the extracted core, whose
latch nodes carry their wiring capacitance, the light and heavy benches at
tt showed no pulse at a clock edge.

17. Control current at ff_hot set the light-load duty
-----------------------------------------------------

At ff_hot the idle bench read 7.3 uA of control current, against 1.7 uA at
tt. The largest parts were the off pfets of the low side's tapered driver,
2.6 uA in its last stage and 0.13 uA in its second, which idle at full
VDDC. Both are now 0.25 um long, since the low side's turn-on is not
critical. The idle bench, run by hand, then read 4.5 uA at ff_hot and
1.2 uA at tt (the CI run of the README read 1.69 uA at tt).
The light bench at ff_hot still switches on every cycle (duty_pct 100).

18. The model's first cut drew too little charge from VOUT
-----------------------------------------------------------

The first model took the control current of the idle bench (1.69 uA at
tt) as all that the control draws. Its agreement runs read a higher
efficiency and a lower duty than the transistor run at 100 mV and 20 uA.
In the converter the control draws about 3.4 uA between phases at tt,
because the regulation comparator releases slowly as VOUT droops (about
1.4 pC a release at 20 mV/us and 3.1 pC at 5 mV/us) and the burst
receiver in the set-reset gate conducts through its slow input edge at the
end of each burst (about 1.3 pC). The detector also draws about 25 uA from
LX while the high side conducts, and it fires later in the converter than
in its own bench (1186 uA and 4.4 ns at tt, against 1457 uA and 3.83 ns),
because the extracted core loads it. Each of these is now measured by the
model's block decks at the corner and drawn by the model at its event.
The model bench then agreed within 0.8 points at the three corners
(doc/model.rst).

19. The turn-off figure read the control's own current
-------------------------------------------------------

The turn-off share took its instant from the last moment that the IP's VOUT
pin carried more than 10 % of the cycle's peak. The pin also carries the
high-side driver's and the arming inverter's current, about -1.4 mA at the
gate's edge, so at ss_cold and ff_hot the figure landed on the switch node's
ring at -21 to -23 % while the channel had stopped at a few percent. The
share is now read from the channel current of the high-side switch and the
detector's sense slice, which the converter benches save by device name.
The light bench at tt read +8.1 to +9.0 % with a 1 ns step limit and
+8.1 to +9.2 % with 0.5 ns on commit 9e3b235.

20. A redrawn core gave the sense slice another device number
-------------------------------------------------------------

The slice's current is saved as device X8 of the extracted core. Redrawing
the detector's sink renumbered the devices, and X8 became the arming
inverter's pfet, whose current would have been added to the switch's
without an error. The measurement now reads the run's netlist and stops
when the probed device is not a pfet on hs_gate with LX on a diffusion.
The slice is X83 since commit 841186e.

21. The detector's xhigh_po sink gave a false operating point
--------------------------------------------------------------

The heavy bench at ss, 70 C and a 1.1 V kick rail, under signoff's hsa
compatibility mode, started from a solution with the sink's resistor node
at -257 V and the reference diode at 19 V, both latches set, and 5.3 mA
drawn from VOUT from t = 0. VOUT fell below ground within 0.4 us. The
model of res_xhigh_po turns its resistance negative above about 210 V
across it, which gives the operating point a second solution. The sink is
now two 65 um halves of res_high_po at the same 7.6 uA, and every bench
that claims a regulated start checks its VOUT pin and VOUT before the first
clock edge.

22. Overload made the converter return charge to the TEG
--------------------------------------------------------

With 20 uA at 50 mV, more than the input carries, VOUT fell and the
detector, gate and driver slowed against their fixed offset, so the high
side turned off later each cycle. Read at the channel, the share left the
-30 % line at 1.45 V at tt, 1.575 V at ss_cold and 1.33 V at ff_hot, and
reached -79, -93.5 and -74 % on the way down. A second comparator on the
regulation divider now holds the high side off below about 1.646 V (1.673 V
rising), so that its body diode ends each phase there.

23. A held-off switch still conducts through its channel
---------------------------------------------------------

With its gate held at VOUT, the high-side switch conducts with LX as its
source once LX stands about 0.7 V above VOUT, so the phases below the
hold-off level showed channel current and were not counted as diode-ended.
A phase now counts as diode-ended when the gate never turned the high side
on, whatever the channel carried, and the share where that conduction stops
is still read.

24. The selector handed the control to an absent kick rail
----------------------------------------------------------

With no kick rail, a load pulse that pulled VOUT below the power-on level
reset the hand-over latch, which turned the kick hold on and the VOUT hold
off. VDDC then hung on the VOUT hold as a diode, fell to 0.39 V, switching
stopped and VOUT never came back (recovery bench at tt, commit 1f1083b).
The latch is now reset by not_ok only while kick_ok shows a kick rail that
holds its pin up against a 200 nA test sink, so an open or grounded pin
keeps the control on VOUT. The holds are drawn at L = 0.18, because 0.7 uA
of leakage at ff_hot would otherwise hold an open pin up against the sink.

25. A long pull-up slowed the hand-back
----------------------------------------

The first kick-present receiver used a pull-up 4 um long, whose gate loaded
the x_vok line, so the hand-back came 0.64 us after vok fell. A 1 um pull-up
brought it to 0.43 us at tt.

26. A recovery that never came aborted the bench
------------------------------------------------

A VOUT that never returned to 1.74 V raised an error in the recovery time,
which stopped the whole measurement, so the planted selector fault showed
as a crash rather than as a failed row. The recovery time now prints as a
failed figure beside the others, and the VDDC row is still judged.

27. A late low side cut the peak to a quarter
---------------------------------------------

In the heavy bench at ff_hot of the CI run of commit 56b17d4, one phase that
followed a phase in the previous period peaked at 1.18 mA instead of
4.4 mA, and its high side turned off at -44 % of that peak. The low side
waits for the x_hs_on receiver, whose 100 nA line sink and 20 nA pull-up
took about 0.4 us more than the 0.45 us between the phases, so the low side
started 0.38 us late. The detector's offset is set for a full peak and
tripped after the smaller current had reversed. The sink is now 400 nA and
the pull-up 100 nA, both conducting only while the line is high, and the
same run read +0.4 to +0.5 % (commit 47a58b4).

28. An xhigh_po divider resistor left its range in the operating point
----------------------------------------------------------------------

One mismatch seed of the heavy bench at tt (seed 17) stopped with an error
from the body of a divider resistor while ngspice searched the operating
point, which voided the run. The benches that start in regulation now
start the divider's taps at their share of VOUT.

29. A parameter deck left the burst latch at its balance point
--------------------------------------------------------------

The regulation parameter deck of the model holds the clock low, so the burst
latch keeps what the operating point gives it. At ff_hot that was its
balance point, where it drew 44 uA from VOUT and turned the stop assertion
charge negative, so the model bench failed. The deck now starts the latch
cleared, and the charge read 0.58 pC.

30. A parameter deck read the control current inside the start's settling
-------------------------------------------------------------------------

The control parameter deck read its second microsecond, which at ff_hot
still held the start's settling (-1.0 uA, against 4.5 uA after it), so the
model bench failed. The deck now reads its fourth microsecond.

31. A drain area of zero put back a larger junction
---------------------------------------------------

The first runs with the switch drain's PNP set the pfet's drain area and
perimeter to 0. The kit reads 0 as not given and puts back its own default
junction, which at 0.7 V passed 1.5 times the current of the real drain.
Those runs were discarded, and the switch's drain junction is now off as
1e-6 um2 and 1e-6 um.

32. The PNP slowed every climb below the hold-off level
-------------------------------------------------------

With the PNP in, most of the body-diode current goes to the substrate. The
start-up at tt took 49.8 us instead of 33.8 us, and the start-up bench,
which ended at 45 us, failed. The bench now runs to 80 us (62 us at
ss_cold). The recovery from 1.1 V at ss_cold climbed from 1.5 to 1.6 V in
31 us, against 11 us without the PNP (recovery bench, this commit), and
took more than 100 us (135.8 us in a longer copy of the deck). That row
stands in the pending list (entry 40).

33. The selector chattered when its reference woke with the pin side
--------------------------------------------------------------------

A first change switched the whole comparison off above the hand-over level.
When it woke, the take came while its reference line was still settling,
and the pin's drop under the control's load then read as a give-back. The
kick-lost bench counted 13 to 23 moves. The reference now stays on, and
only the pin side's sink is switched.

34. The give-back came after VDDC had followed the pin
------------------------------------------------------

At ss_cold the kick-lost bench read VDDC at 0.972 V. The decision node took
80 ns to fall after the pin crossed the give-back level, and the kick
hold's gate, with its 200 fF hold capacitor, took 40 ns more, while VDDC
fell with the pin at 1.6 V/us. The pin side's sink went from 100 to 140 nA,
the hysteresis device from 7.5 to 6.3 um, the gate driver from 2 to 6 um,
and the VOUT hold now closes from the decision at once. A 1 ns run at
ss_cold then read 1.021 V.

35. The hand-over level spans 1.17 to 1.47 V over the corners
-------------------------------------------------------------

The kick-lost bench first pulled VOUT to 1.24 V. At ff_hot the VOUT power-on
detector falls only at 1.17 V, so the control never moved to the kick rail
and the run showed nothing. The droop now reaches about 1.13 V, and the
bench fails unless the kick side carries the control when the rail goes.
At ss_cold the detector rises at 1.47 V, so the run lasts 72 us.

36. A runt low-side pulse came from a snap inside the high phase
----------------------------------------------------------------

The heavy bench's seed 11 at ss_cold started a 35 ns low-side pulse late in
the clock's high phase. The stop receiver's snap moved its output between
two time points while the clock was high, and in the same step the closed
master latch of the burst flip-flop changed state. A 0.2 ns step limit kept
the latch. The receivers' pull-ups now conduct only while the clock is low,
so no snap falls inside the high phase.

37. The first low-side phase pulled VDDC below 1.0 V at start-up
-----------------------------------------------------------------

At ff_hot the bias came up 1.25 us into the start-up, while the kick rail
was still charging VDDC through its 10 kohm, and the first low-side gate
charge took VDDC to 0.991 V (start-up bench, 5 ns and 1 ns steps). The
clock input now holds the burst gate off until the second rising edge after
the bias starts. The first phase came at 3.26, 4.26 and 2.25 us at tt,
ss_cold and ff_hot, and the lowest dip after the ramp was 1.051, 1.056 and
1.044 V. Start-up took about 1 us longer at every corner.

38. The model decks started with the first-phase delay armed
------------------------------------------------------------

With the clock low at time zero, the second latch of the delay can settle
either way. The model's phase and control decks came up waiting, the low
side never turned on in their first phase, and the detector's trip read
14988 uA instead of 1448 uA at ff_hot. Every deck that starts in operation
now sets the delay's output latch with an initial condition. In the
kick-lost bench at ff_hot, with its 5 ns step and trtol 40, all three
latches cleared at one rising edge while the bias sense stayed high, and
one cycle was skipped. A 1 ns run of the same span kept the latches. A
clear can only drop a cycle, never start a late one, and every row of the
bench is met.

39. The clear of the comparison drew from a kick rail above VOUT
----------------------------------------------------------------

Above the hand-over level the comparison's output node is held low, but the
pin device stayed connected to the pin. A kick rail above VOUT then drove
1.1 uA through that device into the clear, at tt and ff_hot with a 1.95 V
rail (a by-hand operating run of the selector). It also drained an open pin
that still held its charge, so the early open-pin droop never moved the
control at all. A switch on the pin device's source now opens with the
clear, and the same run read 6.6 nA at ff_hot. The early open-pin droop now
takes the charged pin and gives it back, one move each way, with VDDC at
1.094 V or more at the three corners.

40. Recovery time at ss_cold, second attempt: an active rectifier
-----------------------------------------------------------------

A separate active rectifier was built on the branch ``holdoff`` to end
each phase below the hold-off level through a channel: a 40 um PMOS from LX
to VOUT, driven by a common-gate comparison of LX with VOUT that runs only
while the clock is low and the high side is held off. On its own it held
the row. The recovery from 1.1 V took 36.8, 36.8 and 39.8 us at tt,
ss_cold and ff_hot, and its phases ended at -8.4 to +14.1 % of their peak
from 1.646 V down to 1.1 V at 50 to 100 mV (its block bench at the three
corners and three seeds at ss_cold, and the overload and recovery benches).

It was not merged, because the CI run of the merged tree failed three
rows. With the rectifier the converter carries about 31 uA at 75 mV below
the hold-off level, so the kick-lost droop had to be held near 1.17 V by a
tail of the load pulse until the rail went, and under that droop VDDC fell
to 0.998 V at ss_cold, as the give-back came about 200 ns after the pin had
crossed VOUT. One heavy seed at tt (seed 18) failed its start check with
46 uA on the VOUT pin until the first clock edge, and the model bench's
transistor run lacked the rectifier's gate column. The overload bench also
needed 90 us instead of 58 us. Each of these needs its fix and a CI run
before the rectifier can join, and the recovery row stays in the pending
list meanwhile.

41. The recovery at tt slowed past its row
------------------------------------------

In the CI run of commit 8ff8c1d, with the first-phase delay and the
selector's pin switch in, the recovery bench at tt no longer returned to
1.74 V within 100 us, where the CI run of commit ce856a5 had read 95.8 us,
and the return at ff_hot went from 92.8 to 91.8 us. The margin at tt was
4 us, and the cause of the loss was not found in this release. The
recovery row stood in the pending list already, and its reason now names
tt as well.
