.. ==============================================================================
.. failures.rst              design failures met, causes and fixes
.. ==============================================================================

Design failures
===============

Each entry is a failure seen in simulation while the first transistor-level
converter was brought up at tt, with its cause and the fix that was made.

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
