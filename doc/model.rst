.. ==============================================================================
.. model.rst                 real-number model of the converter
.. ==============================================================================

Real-number model
=================

1. Design
---------

``model/kazbo_model.sv`` is a real-number SystemVerilog model of the
converter for Icarus (``iverilog -g2012``). Its control is the phase logic
``rtl/kazbo_phase.sv``, instantiated by its ports. The power stage, the
detector, the comparator and the delays around the logic are equations whose
parameters come from block benches at the corner being run. Nothing in it is
set to match a converter run.

The testbench parts are those of ``benches/env.spice``, read from that file:
the TEG as an EMF behind 2 ohm with 100 nF at its terminals, the 10 uH
inductor with 3.14 ohm, the 1 nF output capacitor, the load and the 1 MHz
clock. The start state is that of ``benches/start.spice``.

Each step solves the inductor and the switch node by backward Euler. The
inductor current is eliminated, which leaves one equation in LX:

.. code-block:: text

   C(LX) dLX/dt = IL - LX/R_ls - (LX - VOUT)/R_hs - I_off(LX - VOUT)
                  + I_below(-LX) - I_sense
   L dIL/dt     = VTEG - R_L IL - LX

The low side conducts with R_ls and the high-side channel with R_hs, each
after its measured delay from the logic's command. I_off is the measured
conduction of the off high side from LX to VOUT (its drain diodes, and above
about 0.6 V the switch and the sense slice conducting with LX as source).
I_below is that of the off low side below ground. C(LX) is the measured
capacitance of every block on LX plus the top level's wire load. I_sense is
the detector's sink current from LX while the channel conducts. The TEG node
and VOUT follow their capacitors explicitly.

The step is 10 ps around switch edges, while a body diode conducts and while
LX slews, 50 ps through the rest of the high-side phase, 1 ns through the
low-side ramp and the switch node's ring, and 5 ns between bursts. A step
ends at the next clock edge or pending delay, so every delay takes effect on
time.

The logic's inputs are made as follows.

.. list-table::
   :header-rows: 1

   * - Input
     - Model
   * - clk
     - the bench's clock, high for its measured high time
   * - stop
     - VOUT against the upper and lower thresholds with hysteresis, after
       the decision time of each direction
   * - hs_off
     - the high-side channel is not conducting
   * - vok, rst_n
     - held high once the run starts, since the model starts in regulation
   * - lxhi
     - LX above half of VOUT, after the arming delay
   * - pos
     - low once the channel current has stayed below the trip current for
       the detector delay, and high while the channel is off
   * - settled, expired
     - hs_on after the blanking and backstop delays, falling with hs_on

VOUT supplies the control current, the low-side gate charge at each
low-side turn-on, the core's charge at each high-side turn-off, the
detector's current while the channel conducts, the comparator's charge at
each decision and the burst line's charge at the end of each burst. A
release of the comparator draws more charge the slower VOUT passes the
lower threshold. The model takes it as straight in the time per volt,
between the two measured ramps, at the droop of the load and the control
current between bursts.

The model writes the transistor benches' waveform columns (time, vout, lx,
il, hsg, vteg, iload, vddc, ipin), so ``kazbo.measure`` reads both with the
same window rule. The high-side gate column is 0 V while the channel
conducts and VOUT otherwise.

2. Parameters
-------------

The block decks in ``model/params/`` run at the corner with the corner's
models and cells, as ``$SIGNOFF_HEADER`` and ``$SIGNOFF_NETLIST``. The
converter benches simulate the extracted core, so the decks that hold it
do too. The table lists what each deck measures.

.. list-table::
   :header-rows: 1

   * - Deck
     - Circuit
     - Parameters
   * - switches.sp
     - low side alone; high side with the detector's slices; every block on
       LX with both switches off
     - low-side and high-side resistance at 2 mA, off high side at 10 uA to
       6 mA, off low side below ground at 10 uA to 1 mA, LX capacitance in
       four spans from 0 to 1.6 V, low-side gate delays and gate energy
   * - phase.sp
     - the whole converter with VOUT held below the threshold and a current
       source for the inductor
     - arming delay, arming to gate on, blanking, trip to gate off,
       detector trip and delay from two slopes, backstop, command and driver
       delays for the one-shot
   * - core.sp
     - the core driving the high-side switch from its own supply
     - core charge per phase, detector current from VOUT and from LX, burst
       end charge
   * - regulation.sp
     - comparator, bias and the burst gate's stop receiver from VOUT
     - thresholds on 5 mV/us ramps, decision times on 9 mV steps, charge
       of an assertion and of releases at 20 and 5 mV/us
   * - control.sp
     - the idle bench's circuit started at its held level
     - control current with switching held off, over the second clock
       period

The trip is taken where the converter sees it. Two slopes give the firing
current, and their straight line gives the trip current at zero slope and
the delay. The block detector bench ``benches/zcd.sp`` runs the schematic
detector with a 5 fF load, and reads an earlier trip.

In the model bench runs of section 3 the whole set took 34 to 35 CPU seconds
per corner, while a sweep ran beside them.

3. Agreement
------------

The model bench, ``signoff sim signoff/kazbo.toml model --corner CORNER``,
measures the parameters, runs the model and the heavy bench's own deck at
100 mV and 20 uA for 16 us, and reads both efficiencies from 3 us with the
same window rule. It prints eff_model_pct, eff_transistor_pct and
eff_error_pts, which the specification's model row bounds, together with the
turn-off share, the duty and the current at the gate's turn-off edge of
both runs. The table gives the figures of the three runs made on commit
0d552a1, one corner at a time, while ``make sweep`` ran beside them.

.. list-table::
   :header-rows: 1

   * - Figure
     - tt
     - ss_cold
     - ff_hot
   * - efficiency, model, %
     - 60.20
     - 60.65
     - 51.26
   * - efficiency, transistors, %
     - 59.69
     - 61.37
     - 51.43
   * - difference, points
     - 0.51
     - 0.72
     - 0.17
   * - current at the gate's edge, model, % of peak
     - +4.5 to +5.0
     - -3.3 to -2.8
     - +14.0 to +14.5
   * - current at the gate's edge, transistors, % of peak
     - +6.6 to +7.2
     - -1.5 to -1.0
     - +14.6 to +17.2
   * - duty, model and transistors, %
     - 53.8, 53.8
     - 53.8, 53.8
     - 69.2, 53.8
   * - CPU time of the model run, s
     - 4.3
     - 3.5
     - 6.4
   * - CPU time of the parameter decks, s
     - 34.9
     - 33.8
     - 35.4
   * - CPU time of the transistor run, s
     - 101.4
     - 119.5
     - 105.4
   * - CPU time of the whole bench, s
     - 141
     - 157
     - 148

4. Limits
---------

The model starts in regulation and has no power-on detector, selector or
kick rail, so a point that cannot hold VOUT keeps switching below the
level where the VOUT domain would sleep. The comparator's decisions are
fixed delays and its release charge follows the droop between bursts. At
1 uA the droop is about 2.7 mV/us, so that charge is extrapolated beyond
the 5 mV/us ramp. At ff_hot the model bursts on 69 % of the clock cycles at
100 mV and 20 uA against 54 % in the transistor run, with efficiency
within 0.2 points. The comparator is modelled by static thresholds and
fixed delays, which do not reproduce the burst pattern at that corner. The
ring of the switch node after each turn-off is resolved at 1 ns and decays
faster than in the transistor benches, so LX at the next low-side turn-on
is closer to the TEG voltage. The 30 pF that decouples the control rail sits
on VOUT through the hold switch in the converter and is not in the model.

The turn-off share that the benches print (hs_off_pct) is read where the
VOUT pin current falls below 10 % of the peak. The model's pin current has
no capacitive spikes after the gate's edge, so a phase that ends within
10 % of zero reads the band's edge (about +11 %). The current at the gate's
edge compares the two directly.
