# KAZBO thermoelectric boost converter

KAZBO is a boost converter IP in SKY130 that lifts a 50 to 100 mV
thermoelectric generator (TEG) to a regulated 1.8 V rail for a battery-less
wearable or implanted biosensor. It runs in discontinuous conduction from a
1 MHz clock, whose high phase is the low-side on-time. The high-side PMOS is
turned off by a fast zero-current detector instead of the usual open-loop
one-shot, so the inductor current when the high side stops stays near zero
at every input and load. A kick rail of 1.1 to 1.95 V powers the control
until VOUT is up, and VOUT powers it from then on.

## 1. Block diagram

```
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
```

The VOUT domain (hs_switch, hs_driver, zcd, phase, vok, regcmp) is unpowered at
the start of start-up, which leaves the high side off and lets its body diode
conduct. The VDDC domain (ls_stage, clkin, bias, selector) runs from the
control rail that the selector takes from the kick rail until VOUT passes
about 1.38 V, and from VOUT after that.

## 2. Results

The table below gives every row of the specification and the rows of the
project's own, marked "own", from the CI run of commit 8ff8c1d (`.ci/run` on
a clean clone with an empty HOME, made on 2026-12-21), which runs `signoff
run` on `signoff/kazbo.toml` and `signoff/kazbo_core.toml`. The datasheet,
`doc/datasheet.rst`, gives the same figures with the curves. Every converter
row simulates the core (detector, set-reset gate and high-side driver)
extracted from its layout, capacitance only. The other blocks, and the
detector and the comparator in their own benches, are schematics with
junction areas and estimated wire loads. signoff's row lines call every
figure of `kazbo.toml` "on the schematic", because that configuration is of
kind models; the netlist that it simulated holds the extracted core. The
corners are tt (1.8 V kick rail, 27 C), ss_cold (ss, 1.1 V, 0 C, resistors
and capacitors high) and ff_hot (ff, 1.95 V, 70 C, low). A range gives the
least and greatest value that the bench printed. The mismatch rows are 20
fixed seeds at tt. The turn-off current is read at the high-side switch's
channel (section 7).

| Row | Limit | tt | ss_cold | ff_hot | Status |
|---|---|---|---|---|---|
| VOUT mean, 50 mV, 1 uA | 1.74 to 1.86 V | 1.790 | 1.788 | 1.777 | met |
| VOUT mean, 100 mV, 20 uA | 1.74 to 1.86 V | 1.770 | 1.773 | 1.767 | met |
| ripple, 50 mV, 1 uA, mV | at most 100 | 15.9 | 26.7 | 22.6 | met |
| ripple, 100 mV, 20 uA, mV | at most 100 | 75.4 | 70.3 | 67.5 | met |
| turn-off current, 50 mV, % | -30 to +40 | +8.2 to +10.2 | -5.0 to -4.1 | -2.5 to -1.8 | met |
| turn-off current, 100 mV, % | -30 to +40 | +6.5 to +8.1 | -1.0 to +1.5 | +0.4 to +0.7 | met |
| turn-off current, 50 mV, 20 seeds, % | -30 to +40 | +4.1 to +13.4 | - | - | met |
| turn-off current, 100 mV, 20 seeds, % | -30 to +40 | +0.3 to +8.0 | - | - | met |
| start-up from a 1.1 V kick rail, us | at most 100 | 50.8 | 61.8 | 42.8 | met |
| VOUT minimum after the kick rail goes, V | at least 1.70 | 1.778 | 1.783 | 1.784 | met |
| control current, switching off, uA | at most 4 | 1.81 | - | - | met |
| efficiency, 100 mV, 20 uA, % | at least 40 | 57.4 | 58.7 | 52.2 | met |
| stretch: efficiency, 100 mV, 20 uA, % | at least 55 | 57.4 | 58.7 | 52.2 | missed at ff_hot (stretch) |
| VOUT mean, 75 mV, 10 uA, tt alone | 1.74 to 1.86 V | 1.780 | - | - | met |
| VOUT mean, 75 mV, 10 uA | 1.74 to 1.86 V | 1.780 | 1.781 | 1.778 | met |
| bias settling after a rail ramp, us | at most 20 | 0.00 to 2.12 | 0.00 to 3.88 | 0.00 to 1.57 | met |
| stretch: VOUT minimum at 35 mV, no load | at least 1.70 V | 1.769 | - | - | not met (stretch): VOUT is not held at 35 mV (datasheet, section 6.1); the 14 us bench cannot show it (design review R20) |
| detector input noise, .noise estimate, uV rms | none (stretch) | 689 | 659 | 734 | estimate |
| model against transistors, efficiency, points | at most 5 | 2.69 | 2.84 | 1.02 | met (model and extracted core) |
| phase logic, self-checking bench failures | 0 | 0 | - | - | met (Icarus) |
| phase logic, outputs unknown after reset | 0 | 0 | - | - | met (Icarus) |
| phase logic, worst setup slack, slow corner, 5 % derate, ns | at least 0 | 0.111 | - | - | met (routed, sky130hd) |
| phase logic, worst hold slack, fast corner, 5 % derate, ns | at least 0 | 996.88 | - | - | met (routed, sky130hd) |
| phase logic, detailed-route violations | 0 | 0 | - | - | met |
| own: detector trip, uA | 1000 to 2100 | 1460 | 1273 | 1709 | met |
| own: LX - VOUT at the trip, mV | 40 to 85 | 58.7 | 55.4 | 63.4 | met |
| own: detector delay, ns | 2 to 7 | 3.37 | 3.66 | 3.07 | met |
| own: detector trip, 20 seeds, uA | 1000 to 2100 | 1172 to 1613 | - | - | met |
| own: high side held off below, V | 1.60 to 1.70 | 1.647 | 1.647 | 1.647 | met |
| own: high side allowed again above, V | 1.60 to 1.70 | 1.673 | 1.673 | 1.673 | met |
| own: turn-off current, overload at 50 mV down to 1.1 V, % | -30 to +40 | -4.0 to +8.3 | -21.9 to -0.7 | -2.7 to +11.2 | met |
| own: lowest VOUT of the overload run, V | at most 1.15 | 1.099 | 1.100 | 1.099 | met |
| own: VDDC minimum in the overload run, V | at least 1.0 | 1.066 | 1.079 | 1.065 | met |
| own: return to 1.74 V after a droop to 1.1 V, no kick rail, us | at most 100 | more than 100 | more than 100 | 91.8 | missed at ss_cold, pending (design review R28) |
| own: VDDC minimum in that droop, V | at least 1.0 | 1.054 | 1.060 | 1.060 | met |
| own: the same return with the kick pin open, us | at most 100 | - | - | 91.8 | met |
| own: VDDC minimum with the kick pin open, V | at least 1.0 | - | - | 1.038 | met |
| own: VDDC minimum, TEG paused with a kick rail, V | at least 1.0 | 1.135 | 1.023 | 1.047 | met |
| own: VOUT at the interrupt run's end, control back on VOUT, V | at least 1.0 | 1.534 | 1.429 | 1.597 | met |
| own: VDDC minimum, 1.8 V kick rail removed mid-droop, V | at least 1.0 | 1.069 | 1.032 | 1.115 | met |
| own: VOUT at the kick-lost run's end, control back on VOUT, V | at least 1.0 | 1.560 | 1.494 | 1.605 | met |
| own: VDDC minimum over the start-up, V | at least 1.0 | 1.001 | 1.000 | 1.000 | met |
| own: selector moves each way, kick-lost / interrupt / start-up | at most 1 | 1 / 1 / 1 | 1 / 1 / 1 | 1 / 1 / 1 | met |
| own: selector moves each way, recovery / open pin / hold-up / overload | at most 1 | 0 / - / 0 / 0 | 0 / - / 0 / 0 | 0 / 1 / 0 / 0 | met |
| own: runt low-side phases, clock input, 16 release points | 0 | - | 0 | 0 | met |
| own: clock's rising edge to the low side's command, ns | at most 20 | - | 0.59 | 0.37 | met |
| drawn core: turn-off current, 50 mV, extracted, % | -30 to +40 | +8.2 to +10.2 | -5.0 to -4.1 | -2.5 to -1.8 | met |

Every converter figure includes the switch drain's PNP (section 6). The
same run printed, beside the rows, a light-load duty (duty_pct, the share
of clock cycles with a phase) of 64, 73 and 100 % at tt, ss_cold and
ff_hot, and no phase whose gate stayed off in the light and heavy benches.
The overload bench counted 47, 47 and 49 phases whose gate the hold-off kept
off. LX peaked at 2.50 to 2.74 V over the light, heavy and start-up
benches, above the 1.95 V rating of the 1.8 V devices (design review R4),
and stayed above that rating for at most 4.1 ns a cycle in regulation
(heavy bench at ff_hot), 10.2 to 10.4 ns a cycle in overload and 19.8 to
20.3 ns a cycle in start-up, where the body diode ends every phase below
the hold-off level (datasheet, section 7). The start-up's VDDC figure reads
from VDDC's first reaching 1.0 V, so 1.000 V there means that no later dip
went lower. The lowest dip after the ramp, read by hand in the start-up
runs of commit dccdea4, which added the first-phase delay, was 1.044
to 1.056 V. VDDC
stayed at or above 1.704 V in the function bench. The recovery row is
missed at tt and ss_cold and stands in `signoff/pending`, so the verdict of
`kazbo.toml` is SIGNOFF OPEN. The overload's return to 1.74 V, the
open-pin recovery at tt and ss_cold, and the weak-kick and early open-pin
droops ran outside CI and are in `doc/modes.rst`, the heavy bench with 20
seeds at ss_cold in `doc/mismatch.rst`, and the converter at the corner
crossings in `doc/crossings.rst`.

The function bench at tt in the CI run of commit 97b1888, from 4 to 14 us,
before it took a 2 ns step, is drawn below:
bursts of one cycle hold VOUT between 1.76 and 1.80 V, the inductor current
returns to near zero where the high side turns off, and LX and the inductor
ring after each turn-off.

![function bench at tt](doc/function_tt.png)

## 3. Pins

| Pin   | Type       | Description                                                  |
|-------|------------|--------------------------------------------------------------|
| LX    | power      | switch node, to the 10 uH inductor from the TEG               |
| VOUT  | power out  | regulated 1.8 V, 1 nF external capacitor                     |
| VKICK | supply     | kick rail, 1.1 to 1.95 V through 10 kohm, may be removed      |
| VREF  | analog in  | 0.6 V reference through 10 kohm, drives gates only            |
| CLK   | digital in | 1 MHz, 50 % duty, 0 to 1.8 V through 1 kohm, drives gates only |
| VSS   | ground     | single ground, power and analog, substrate tie                |

## 4. Use

Two commands from a fresh clone set up and run the project. The first
installs the Python packages, draws the core, runs the main job, the
function bench at tt on the extracted core, and draws VOUT, LX and the
inductor current into `doc/function_tt.png`. The second runs the
measurement tests. CI runs both on its clean clone before it builds
anything else.

```
make function
make test
```

The project needs the sign-off command `signoff`, which is installed on this
machine and is not part of the repository. `make signoff` (and CI) runs
`signoff run` whole on every configuration in `signoff/`. Its last line is
the verdict, and only SIGNOFF PASS is signed off. SIGNOFF OPEN means that
everything that failed is on the pending list `signoff/pending`, which CI
prints.

`make crossings` runs each block's shortest bench at the corner crossings
beyond the locked corners, and the light, heavy and function benches at ss
with 70 C and at ff with 70 C and a 1.1 V kick rail, outside CI.
`doc/crossings.rst` records the result. `make overload_long` runs the
overload bench on to VOUT's return at 1.74 V at the three corners, and
`make recover_open` the recovery with the kick pin open at tt and ss_cold,
both outside CI and recorded in `doc/modes.rst`. `make kick_cases` runs the
droop with a 0.9 V kick rail and with an open pin that still holds its
charge at the three corners, and `make clkin_seeds` the clock-input bench
with 20 mismatch seeds at ss_cold. Other targets run a bench that no row
reads, by hand: `make zcd` (trip point and delay), `make regcmp` (decision
time and hysteresis), `make selector`, `make clkin`, `make vok` (the VOUT
power-on detector's levels), and the two cases of the second design review,
`make startup_weak` (start-up at 50 mV from a 1.1 V kick rail) and
`make interrupt` (the TEG pauses with a kick rail present). They run at tt
and 27 C unless SECTION, TEMP and VDD name another corner, for example
`make startup_weak SECTION=ff TEMP=70`. The decks name the kit through
PDK_ROOT, which must be set. The targets write the kit's library line from
it, and stop if a deck holds no such line.

`make plots` runs the start-up, light and heavy benches at tt, one at a
time, and draws them into `doc/startup_tt.png`, `doc/light_tt.png` and
`doc/heavy_tt.png`, which `doc/plots.rst` describes.

`make oneshot` runs the open-loop one-shot of `benches/reference/`, which
is a comparison reference and not part of the IP, at tt, ss_cold and
ff_hot, and prints its delay at each. The one-shot runs from VOUT at 1.8 V
and drives the high-side driver. Its delay was set at tt so that the gate
stays on from its turn-on until the inductor current reaches zero at
75 mV, a time that `make oneshot_target` reads from the function bench
(16.0 ns at commit 2248947). The table gives the delays that `make oneshot`
printed at commit ccfde1a, from the command's rise to the one-shot's fall.

| Corner  | Delay, ns |
|---------|-----------|
| tt      | 16.03     |
| ss_cold | 17.64     |
| ff_hot  | 15.47     |

The real-number model of `model/` is described in `doc/model.rst`. The
model bench of the sign-off measures its parameters with the block decks of
`model/params/`, runs it and the heavy bench's deck at 100 mV and 20 uA,
and prints the difference of their efficiencies, for example
`signoff sim signoff/kazbo.toml model --corner tt --samples 0`. Runs of that
command on commit 0d552a1 gave 0.51, 0.72 and 0.17 points at tt, ss_cold and
ff_hot, with 141 to 157 CPU seconds each, of which the model took 3.5 to
6.4 s.
`make sweep` runs the model over input and load at the three corners,
outside CI, and writes `doc/model_sweep.rst`, `doc/model_efficiency.png` and
`doc/model_turn_off.png`.
It also prints the current at the high side's turn-off beside that of the
reference one-shot. `make model_check` measures the parameters at ss_cold
(CHECK_CORNER names another), runs the model at 50 mV and 1 uA and fails
when the current at its high side's turn-off leaves the specification's
window of -30 to +40 % of the peak. The planted fault hs_switch_fingers is
caught by it.

The phase logic is also written as synthesisable SystemVerilog in
`rtl/kazbo_phase.sv`, the control of the model and a standard-cell view for
integrators with a 1.8 V control domain. `make logic` runs its reset test
and two self-checking benches in Icarus, one on a switch-node stimulus of
its own and one around the model, and `make flow` takes it through the
kit's stock OpenROAD flow on sky130hd (`flow/kazbo_phase_flow.sh`), routed,
and times it at the slow corner (ss, 100 C, 1.60 V) for setup and the fast
corner (ff, -40 C, 1.95 V) for hold with a 5 % derate. The blanking and
backstop delays stay outside the logic as delay elements, and the logic
gives them their priorities. The armed and done states are flops with an
asynchronous reset, clocked by their set events, so static timing sees
each event as a clock (`flow/constraint.sdc` gives each constraint its
reason).

The devices are sized from tables that `make tables` sweeps in ngspice at
the three corners into `build/tables/` (about 15 s of CPU, run by CI). The
gm/ID tables hold nfet_01v8, nfet_01v8_lvt and pfet_01v8 at 5 um of width,
lengths from the shortest allowed to 4 um, VGS from 0 to 1.8 V and VDS of
0.9 V. The delay table holds inverters with a pfet twice the nfet at 1.8 V,
from 0.42 to 16 um of nfet into 5 to 300 fF, each driven by an inverter a
quarter of its width. `python3 -m kazbo.sizer` reads them, for example:

```
python3 -m kazbo.sizer --corner tt --corner ss_cold device pfet_01v8 --length-um 1 --current-ua 20 --gm-id 8
python3 -m kazbo.sizer --corner ff_hot stage --load-ff 150 --delay-ps 100
python3 -m kazbo.sizer chain --load-ff 150 0.75,1.5 3,6 10,25
```

The first prints the width, VGS, current density, gm, intrinsic gain,
transit frequency and capacitances of a device (`--width-um` in place of
`--gm-id` gives the figures of a drawn device). The second gives the widths
of an inverter for a delay, the third the delays of a tapered chain. A
request outside a table, a length that is not swept or a missing or garbled
table is an error.

`make layout` draws the core into `build/layout/kazbo_core.gds`, which CI
builds before `signoff run`, and `make layout_png` redraws its picture in
`doc/kazbo_core_layout.png`.

## 5. Files

| Folder     | Contents                                                                       |
|------------|--------------------------------------------------------------------------------|
| `ip/`      | one hand-written SPICE subcircuit for each block, and kazbo_top                |
| `benches/` | ngspice decks, the shared testbench parts and start states, the sizer's sweeps, the crossing configuration and that of the runs too long for CI, the reference one-shot |
| `kazbo/`   | measurement of the converter waveforms, the plot, the sizer and its tables     |
| `tests/`   | pytest cases on synthetic waveforms and tables, inputs in `tests/cases/`, planted faults in `tests/faults/`, the logic's benches in `tests/logic/` |
| `signoff/` | sign-off configuration, the locked limits and the pending list                 |
| `layout/`  | gdstk script of the drawn core, and the script of its picture                  |
| `model/`   | real-number model, its parameter decks and the sweep configuration             |
| `rtl/`     | the phase logic in SystemVerilog                                               |
| `flow/`    | the stock OpenROAD flow script for the phase logic, its settings and constraints |
| `doc/`     | datasheet, design review table, design failures, corner crossings, modes and recovery, model, plots |

## 6. Operation

Each clock cycle starts at the rising edge, where the burst gate in clkin
samples the regulation comparator. When VOUT is below its threshold and the
high-side replica reads off, the low side is on for the clock's high phase.
At the falling edge the low side turns off and the inductor lifts LX. An
inverter on LX arms the set-reset gate in phase, which turns the high side
on.

After the bias starts, the burst gate holds the low side off until the
second rising edge, 1 to 2 us later. By then the kick rail has charged
VDDC's decoupling through its 10 kohm, and in the start-up bench each
low-side phase dips VDDC to no lower than 1.043 V at ff_hot, 1.051 V at tt
and 1.056 V at ss_cold. Three latches count the edges. They are cleared
while the bias is off, and the last of them changes only just after a
falling edge, so the delay never moves the burst decision near a rising
edge. The steady-state benches start with the delay over.

The detector is powered only while the high side is on. Its sense slice
and reference slice are single 5 um fingers of the high-side switch on the
switch's own gate, so they conduct exactly while the switch does. A
resistor from VOUT, switched by the same gate, feeds a diode that sets both
sink currents (29 uA at tt). The common-gate pair has two sense units
against four reference units at equal currents, so it balances when LX
stands about 42 mV above VOUT at tt, a trip near 1 mA through the switch.
That offset is a density ratio of equal units in weak inversion. It does
not move with the sink current, and as a current it does not move with the
switch's resistance. The trip comes early by the detector's delay (about
4 ns on the inductor's 0.175 mA/ns slope) and the gate's, so the channel
stops near zero current. A trip is accepted about 6 ns after the high side
is commanded on.

The gate is reset-dominant. It is held reset outside the high-side window,
below the power-on level of VOUT, and by a backstop about 100 ns after
turn-on (400 nA into 50 fF by design; the backstop has not been timed in a
bench of its own). The done latch is reset only after the armed latch, so
the end of the window cannot reopen the high side.

The selector feeds VDDC from the kick rail through a hold switch until the
VOUT power-on detector (kazbo_vok) sees VOUT above 1.38 V (tt; 1.27 to
1.47 V over the corners, `make vok`). Above that hand-over level VOUT always
carries the control. Below it, a common-gate comparison of the VKICK pin
with VOUT picks the higher rail. It takes the kick side only while the
unloaded pin stands 34 to 59 mV above VOUT, and gives it back once the pin
falls 58 to 74 mV below VOUT, within 49 to 63 ns of the crossing (selector
bench at the three corners, commit 3513984). The hysteresis thus sits on the give-back side
and exceeds the pin's drop under the control's load. A kick rail removed
during a droop, a pin left open with its charge and a rail below VOUT
therefore never hold the control, and the control runs from VOUT down to
its floor of about 1.0 V while the converter climbs back (doc/modes.rst).
The pin side of the comparison runs only below the hand-over level, and
its source is switched off above it, so in regulation the comparison draws
its 72 to 81 nA reference from VOUT alone, and a 1.95 V kick rail feeds it
about 7 nA.

A second comparator on the regulation divider holds the high side off below
1.646 V of VOUT (1.673 V rising). Below that level the detector and the gate
are too slow for the detector's offset, and the high side would turn off
after the current had reversed. The body diode ends each phase there, as it
does during start-up below the power-on level. The decision reaches the
phase window through a latch that is open only while the clock is high, so
it never opens the window inside a phase.

The high-side switch's drain is a p+ diffusion in the VOUT n-well over the
substrate, so it is also the emitter of the kit's vertical PNP. Every
converter bench places two pnp_05v5 units (23.1 um2 of emitter against the
drain's 23.2 um2) from LX to VOUT and the substrate, and sets the switch's
own drain junction to 1e-6 um2 (`benches/switch_pnp.spice`), so every
converter figure in this README and the datasheet includes the PNP. Most
of the body diode's current then goes to the substrate, which slows every
climb below the hold-off level.

## 7. Measurement

The converter benches save the channel current of the high-side switch and
of the detector's sense slice (device X83 of the extracted core, which the
measurement checks against the run's netlist), and the IP's VOUT pin
current through a 0 V source (vpin). `kazbo/measure.py` reads the
steady-state benches from 3 us on, and the idle bench from 4 us.

A phase starts where LX rises through half of VOUT after the low side has
held it below for at least 100 ns, and ends at the low side's next turn-on.
The turn-off share is the inductor current at the last instant of the phase
at which the channel carries more than 2 % of the cycle's peak, over that
peak. The channel's current falls from there to nanoamperes within tens of
picoseconds, so the share is within 2 points of where the channel stops. A
phase whose gate never turned the high side on is counted as diode_phases.
Its share is still read where the channel conducted, because a switch held
at VOUT conducts with LX as its source once LX stands about 0.7 V higher.
The pin current is not used for the share, because it also carries the
driver's and the arming inverter's current (design review R22).

Every bench that starts in regulation fails when the VOUT pin carries more
than 30 uA on average from 50 to 240 ns, before the first rising clock edge,
or when VOUT leaves 1.74 V there. That catches a false initial solution
(design review R18).

The light bench also prints duty_pct, the share of clock periods in the
window that hold a phase. The light and heavy benches print lx_max_v and
lx_over_ns, the longest single stay of LX above the 1.95 V rating of the
1.8 V devices. The recovery benches print the time from the load's release
to VOUT back at 1.74 V, or `failed` where it never returns.

## 8. Simulation cost

After every turn-off LX rings near 70 MHz, so the converter benches run with
gear integration and a 1 ns step limit, and the steady-state benches start
in regulation. The ring keeps the step near 1 ns almost everywhere: a
35 us run at tt holds about 37,800 time points. Reading the models takes 3 s of a run,
and saving eight vectors instead of every node made no difference in time.

The light, function and sustain benches end at 14 us and the heavy bench at
16 us, all read from 3 us. The windows were chosen on the light and heavy
runs of a CI run that ended at 20 us and was read from 4 us (commit
00fa869), measured again over the shorter windows. For the three corners
and the 20 seeds the turn-off shares moved by at most 0.6 points, except
the light bench's most positive share at ff_hot (16.2 % to 12.6 %), and
efficiency and VOUT by at most 1 point and 10 mV. Ripple read between 3.3 mV
lower and 3.8 mV higher at light load and up to 1.5 mV lower at heavy
load. A heavy window ending at 14 us lost the largest ripple at tt (68.6 mV
to 51.1 mV) and left one seed with a single burst end, too few for the
efficiency figure, so the heavy bench keeps 16 us.

The start-up bench ends at 80 us, past the 42 to 62 us that start-up takes
at the three corners, so a slower start-up reads as a failure. The hold-up
bench removes the kick rail at 2 us and runs to 103 us, since its row asks
for 100 us after the removal. The recovery benches end 100 us after the
load's release, the bound of their row. The interrupt bench ends at 52 us
and the kick-lost bench at 72 us, once VOUT has passed the hand-over level
with the control back on VOUT at every corner (at ss_cold the level rises
at 1.47 V). The overload bench ends at 58 us, after the release at 1.1 V,
which came at 51.6 to 53.3 us, and its return to 1.74 V runs outside CI by
`make overload_long`. The clock input's runt bench runs 4 us at ss_cold
and ff_hot only, and its 20 seeds run outside CI by `make clkin_seeds`.

The switch drain's PNP was timed on the heavy bench at tt before it went
into every converter bench: 177.5 CPU-seconds with it and 174.2 without,
run side by side on a shared machine, with the same number of time points.
The first-phase delay of the clock input was timed the same way by
ngspice's own count, 71.2 s of analysis against 60.4 s without it over the
heavy bench's 16 us, with 54,248 and 53,755 iterations, so its latches cost
about 18 % of each converter run.

The settings below were tried one at a time on the light and heavy benches
at tt, on an earlier detector, by `ngspice -b` on the deck that `signoff
sim` writes. The machine was shared, and identical runs differed by up to a
third in CPU time, so the count of time points is given as well. Three runs
that differ only in numerical noise (the deck as is, the TEG resistance
50 ppm higher, the output capacitor 10 ppm larger) spread over 80.1 to
83.4 mV of heavy ripple and 63.7 to 64.3 % of efficiency.

| Setting | Time points, light and heavy | CPU s, light and heavy | Largest change at tt | Used |
|---|---|---|---|---|
| 35 us, 1 ns step limit | 37,769 and 37,782 | 157 to 240 and 162 to 229 | reference | |
| step limit 1.5 ns | 26,331 and 26,518 | 177 and 185 | heavy hs_off_pct +2.3 points | no |
| step limit 2 ns | 22,267 and 22,189 | 108 and 110 | heavy hs_off_pct +3.1 points | no |
| step limit 5 ns | 15,134 and 17,541 | 75 and 93 | heavy hs_off_pct +3.5 points | no |
| reltol 2e-3 | 36,684 and 36,787 | 133 and 147 | efficiency -13.9 points | no |
| chgtol 1e-13 | 36,021 and 36,129 | 132 and 149 | efficiency -2.2 points | no |
| KLU solver | 37,772 and 37,830 | 204 and 197 | efficiency -0.9 points | no, no gain |

On the present detector a 2 ns step limit moved the turn-off shares by 3 to
6 points and heavy ripple from 68.7 to 53.1 mV at tt over 20 us, so the
limit stays at 1 ns. A reltol of 1e-4, which kept a latch of the schematic
core from flipping at a clock edge (doc/failures.rst, entry 16), took more
than twice the time of a run at the default and is not used.

The turn-off share read at the switch's channel was tried again at tt, on
the signoff decks of commit 9e3b235 (light and heavy) with the step limit
and tolerance set as in the table. The 1 ns runs are the reference.

| Setting | Light, turn-off share | Heavy, turn-off share | CPU s, light and heavy | Used |
|---|---|---|---|---|
| 1 ns step limit | +8.1 to +9.0 % | +6.6 to +7.3 % | about 100 each | yes |
| 0.5 ns step limit | +8.1 to +9.2 % | +6.1 to +7.7 % | 191 and 219 | no |
| 2 ns step limit | -3.5 to +9.6 % | +0.4 to +0.5 % | 92 and 92 | no |
| 2 ns, trtol 14 | -3.1 to -2.2 % | not run | 65 | no |
| 5 ns, with breakpoints every 1 ns from 745 to 945 ns of each period | +6.3 to +7.1 % | +5.7 to +6.1 % | 103 and 114 | no |
| the same with gear order 4 | +6.3 to +7.0 % | +5.7 to +6.0 % | 93 and 106 | no |

At 0.5 ns the shares agree with 1 ns within 0.5 points, and at 2 ns one
phase of the light bench moves by 11 points. The step is set by the switch
node's ring rather than by the limit, so a finer schedule only around the
turn-off saves nothing. The light and heavy benches, and the overload bench
that reads the same share, keep 1 ns and the default tolerance.

The benches that read VOUT and VDDC alone (hold-up, start-up, function,
sustain, recovery, open-pin recovery and interrupt) run with a 5 ns step
limit and a truncation tolerance (trtol) of 40. The table gives the trials
at the signoff decks of commits 1f1083b to df2c665. The CPU times were
taken while other runs shared the machine.

| Setting | Bench, corner | CPU s | Figures |
|---|---|---|---|
| 2 ns, trtol 14 | hold-up, tt | 286 (commit d73a149) | vout_min_v 1.7754 (commit 36a71ba) |
| 5 ns, trtol 40 | hold-up, tt | 136 | vout_min_v 1.7841 |
| 2 ns, trtol 14 | hold-up, ss_cold | not timed | vout_min_v 1.7837 (commit 36a71ba) |
| 5 ns, trtol 40 | hold-up, ss_cold | 144 | vout_min_v 1.7831 |
| 2 ns, trtol 14 | start-up, tt | 108 (commit d73a149) | startup_us 33.77 (commit 97b1ad4) |
| 5 ns, trtol 40 | start-up, tt | 60 | startup_us 33.754 |
| 5 ns, trtol 40 | function, tt | 30 | vout_mean_v 1.7812, against 1.7781 at 2 ns |
| 1 ns step limit | recovery, tt | 539 | recovery_us 62.8, vddc_min_v 1.039 |
| 2 ns, trtol 14 | recovery, tt | about 300 | recovery_us 61.8, vddc_min_v 1.060 (commit 8049156) |
| 5 ns, trtol 40 | recovery, tt | 156 | recovery_us 54.8, vddc_min_v 1.062 |

VOUT's minimum and mean moved by at most 9 mV and the start-up time by
0.02 us. The recovery bench is the exception: against the 1 ns run, the
looser settings read the return 1 to 8 us sooner and VDDC's minimum 21 to
23 mV higher, because the dips that the low side's gate draws from VDDC
last a few nanoseconds. The rows of that bench still hold at 1 ns (62.8 us
against 100 us, 1.039 V against 1.0 V), and the recovery and VDDC rows are
read with that bias in mind.

The CI run of section 2 (commit 8ff8c1d) took 36.9 minutes of wall time on
the 8 cores of this machine and 232.5 CPU-minutes (13,859 s of user and
93 s of system time, from `/usr/bin/time -v` around `.ci/run`), and ended
SIGNOFF OPEN for `kazbo.toml`, whose only open row is the pending recovery
time, and SIGNOFF PASS for `kazbo_core.toml`. That is over the budget of
150 CPU-minutes, which the CI run of commit 47a58b4 met at 142.9. The CPU
time of a run depends on how many runs share the machine: the heavy bench at tt
took about 71 s of ngspice analysis alone and 170 to 200 CPU-seconds with
five to eight other runs beside it, so this figure overstates what a
2-core machine would spend, but a 2-core run was not measured. The added
cost comes from the clock input's first-phase delay (about 18 % of every
converter run, above), the kick-lost bench at three corners, the runt bench
at two, the longer start-up and interrupt runs, and the planted faults on
the kick-lost and open-pin benches. The budget is therefore not shown to
hold in this release. A smaller first-phase delay and a measured run on 2
cores are the next steps.

The CI run of commit 9801d39, which changed documents only, took 14.9
minutes of wall time on the same 8 cores and 87.4 CPU-minutes (5,177 s of
user and 64 s of system time, from the shell's `time` and `times` around
`.ci/run`), with the same verdicts. No other run of this project shared the
machine. Why it took less than half the CPU time of the run of commit
8ff8c1d was not found, and one run does not show the budget to hold.

## 9. Layout

The core (detector, set-reset gate and high-side driver) is drawn by
`layout/kazbo_core.py`, one gdstk script, and no GDS is committed. Each block
is a row of PMOS in an n-well on VOUT above a channel of met2 tracks, and a
row of NMOS below it. An n-tap strip runs under the VOUT rail and a
substrate tap strip under the VSS rail, so VSS is the only substrate tie.
PMOS pins reach their tracks on met1 and NMOS pins on met3, which lets the
two rows overlap without blocking each other. The blocks are stacked with
the driver at the bottom and the detector on top. Their rails meet on two
met2 supply spines at the left edge, and every net that leaves a block has
a met3 spine beside them. The signal ports run down to the bottom edge.

The detector's input pair is placed in one row as dummy R S R R S R dummy
(xm2a, xm1a, xm2b, xm2c, xm1b, xm2d), each unit two fingers of 5 um, so the
centroids of the two sense units and the four reference units coincide. The
dummies have every terminal on VOUT, so LVS drops them. Every unit has the
same stubs to the same tracks, and the sense and reference slices sit at
the two ends of the row. The backstop MIM capacitor (5 x 5 um) sits at the
end of the set-reset gate's NMOS row, and the detector's sink resistor,
two 65 um halves of res_high_po folded in one area and joined on li, in
the detector's NMOS row. The trip path (blanking, trip, done
latch, high side on) and the detector's gain stages stand next to the
spines. The blanking stages must stay beside the trip NAND, because their
long stages drive blank. On an earlier placement that left 28 fF on blank
the turn-off share read -36 % at tt.

Every converter bench of `signoff/kazbo.toml` runs the core extracted from
this layout (capacitance only), and `signoff/kazbo_core.toml` judges the
drawn core alone with its own row at the three corners. The extracted core
is flat, so the forced start state of the light bench names its nets as
`xph_arm` rather than `xph.arm`. The figures of the layout come from the CI
run of section 2.

The table gives the checks of `signoff/kazbo_core.toml` in the same CI run.

| Check | Result |
|---|---|
| Magic DRC, full rules | no error |
| KLayout DRC, kit deck | no error |
| netgen LVS against ip/kazbo_core.spice | match |
| size | 133.2 x 51.6 um, 6879 um2 |
| wiring capacitance (Magic, capacitance only) | 579.2 fF |
| planted fault (a via2 left out of every NMOS stub) | caught by LVS |
| light bench on the extracted core, turn-off share at the channel | +8.5 to +11.5 % (tt), -4.8 to -3.9 % (ss_cold), -2.6 to -1.9 % (ff_hot) |

![layout of kazbo_core](doc/kazbo_core_layout.png)
