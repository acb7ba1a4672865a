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

The VOUT domain (hs_switch, hs_driver, zcd, phase, regcmp) is unpowered at
the start of start-up, which leaves the high side off and lets its body diode
conduct. The VDDC domain (ls_stage, clkin, bias, selector) runs from the
control rail that the selector takes from the kick rail until VOUT passes
about 1.38 V, and from VOUT after that.

## 2. Results

The table below gives each row of the specification as measured so far. Every
figure is from the schematic (transistor-level netlists with junction areas
and estimated wire loads), simulated by `signoff sim` or by the named deck at
tt (1.8 V kick rail, 27 C).

RESULTS_TABLE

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

Two commands from a fresh clone set up and run the project. The first runs
the main job, the function bench at tt, and draws VOUT, LX and the inductor
current into `doc/function_tt.png`. The second runs the measurement tests.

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

Other targets run a design bench by hand at tt: `make zcd` (trip point and
delay), `make regcmp` (decision time and hysteresis), `make selector` and
`make clkin`.

## 5. Files

| Folder     | Contents                                                          |
|------------|-------------------------------------------------------------------|
| `ip/`      | one hand-written SPICE subcircuit for each block, and kazbo_top   |
| `benches/` | ngspice decks, the shared testbench parts and start states         |
| `kazbo/`   | measurement of the converter waveforms, and the plot              |
| `tests/`   | pytest cases on synthetic waveforms, inputs in `tests/cases/`     |
| `signoff/` | sign-off configuration, the locked limits and the pending list     |
| `doc/`     | design review table, design failures, plots                        |

## 6. Simulation cost

SIMCOST
