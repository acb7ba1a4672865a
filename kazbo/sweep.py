# ==============================================================================
# sweep.py                    efficiency sweep and one-shot comparison
# ==============================================================================
import argparse
import json
import math
import resource
import subprocess
import sys
import textwrap
from pathlib import Path

import numpy as np

from kazbo import deck, measure, model, params

ROOT = deck.ROOT

INPUTS_V = [0.035, 0.050, 0.075, 0.100]
LOADS_A  = [1e-6, 5e-6, 10e-6, 20e-6]
CORNERS  = ["tt", "ss_cold", "ff_hot"]

# Both turn-off figures are read at the lightest load, where VOUT stays
# nearest regulation, so that the current falls as it does in regulation.
TURN_OFF_LOAD_A = 1e-6

# The model's check holds the current at its gate's turn-off edge, at 50 mV
# and 1 uA, to the specification's turn-off window.
CHECK_TEG_V  = 0.050
CHECK_LOAD_A = 1e-6
WINDOW_PCT   = (-30.0, 40.0)

# Runs grow until the window holds two burst ends. A run that switches on
# every cycle has no burst end and is not extended.
RUN_TIMES_S = [16e-6, 48e-6, 144e-6]
READ_FROM_S = model.READ_FROM_S
REGULATED_V = 1.74
EVERY_CYCLE_PCT = 90

RESULTS = "sweep.json"

PARAMETER_ROWS = [
    ("low-side resistance (ohm)",            "r_ls_ohm",       2),
    ("high-side resistance (ohm)",           "r_hs_ohm",       1),
    ("off high side at 1 mA (V)",            "off_1m_v",       3),
    ("LX capacitance, 0 to 0.4 V (pF)",      "c_lx_1_pf",      3),
    ("low-side gate energy (pJ)",            "ls_gate_pj",     2),
    ("arming to gate on (ns)",               "on_ns",          2),
    ("blanking (ns)",                        "blank_ns",       2),
    ("detector trip (uA)",                   "zcd_trip_ua",    0),
    ("detector delay (ns)",                  "zcd_delay_ns",   2),
    ("trip to gate off (ns)",                "off_ns",         2),
    ("backstop (ns)",                        "expire_ns",      1),
    ("core charge per phase (pC)",           "core_phase_pc",  2),
    ("detector current from VOUT (uA)",      "core_on_ua",     1),
    ("detector current from LX (uA)",        "core_lx_ua",     1),
    ("burst end charge (pC)",                "burst_end_pc",   2),
    ("upper threshold (V)",                  "stop_high_v",    4),
    ("lower threshold (V)",                  "stop_low_v",     4),
    ("stop decision (ns)",                   "stop_rise_ns",   0),
    ("stop release (ns)",                    "stop_fall_ns",   0),
    ("stop assertion charge (pC)",           "assert_pc",      2),
    ("release charge at 20 mV/us (pC)",      "release_fast_pc", 2),
    ("release charge at 5 mV/us (pC)",       "release_slow_pc", 2),
    ("control current (uA)",                 "control_ua",     2),
]


class SweepError(Exception):
    pass


# ------------------------------------------------------------------------------
# One grid point
# ------------------------------------------------------------------------------
def point(image, values, folder, teg, load):
    name = f"{round(teg * 1e3)}mv_{round(load * 1e6)}ua"
    result = {"teg_v": teg, "load_a": load, "run_s": None, "efficiency_pct": None, "every_cycle": False,
              "note": ""}
    cpu = 0.0
    for run_time in RUN_TIMES_S:
        wave_path = Path(folder) / f"{name}.txt"
        cpu += model.run(image, dict(values, teg=teg, load=load, run_time=run_time), wave_path)
        wave = measure.read_waveform(wave_path)
        time, hsg, vout = wave["time"], wave["hsg"], wave["vout"]
        ends = measure.burst_ends(measure.turn_offs(time, hsg, vout), time[-1])
        result["run_s"] = run_time
        inside = np.count_nonzero(ends >= READ_FROM_S)
        result["duty_pct"] = measure.duty_pct(time, wave["lx"], vout, wave["il"], wave["isw"], READ_FROM_S, run_time)
        if inside >= 2 or (inside == 0 and result["duty_pct"] > EVERY_CYCLE_PCT):
            break

    start, stop = READ_FROM_S, float(time[-1])
    part = measure.window(wave, start, stop)
    result["vout_mean_v"] = measure.vout_mean_v(part["time"], part["vout"])
    result["vout_min_v"] = measure.vout_min_v(part["vout"])
    result["vout_end_v"] = float(vout[-1])
    result["ripple_mv"] = measure.ripple_mv(part["vout"])
    try:
        result["efficiency_pct"] = measure.efficiency_pct(time, wave["vteg"], wave["il"], vout, wave["iload"],
                                                          hsg, start, stop)
    except measure.MeasureError as error:
        offs = measure.turn_offs(time, hsg, vout)
        offs = offs[offs >= start]
        if result["duty_pct"] > EVERY_CYCLE_PCT and offs.size >= 2:
            result["efficiency_pct"] = model.efficiency_between(time, wave["vteg"], wave["il"], vout,
                                                                wave["iload"], offs[0], offs[-1])
            result["every_cycle"] = True
        else:
            result["note"] = f"no efficiency: {error}"
    try:
        shares, currents = model.edge_currents(time, hsg, vout, wave["il"], start, stop)
        result["edge_share_pct"] = [float(np.min(shares)), float(np.max(shares))]
        result["edge_current_ma"] = [1e3 * float(np.min(currents)), 1e3 * float(np.max(currents))]
    except measure.MeasureError:
        result["edge_share_pct"] = None
        result["edge_current_ma"] = None
    wave_path.unlink()
    return result, cpu


# ------------------------------------------------------------------------------
# Command bench: one corner
# ------------------------------------------------------------------------------
def run_corner():
    site = deck.corner()
    folder = site["dir"]
    figures, base = model.corner_values(site)
    oneshot_ns = params.measure_oneshot(site, folder / "params")
    oneshot = dict(base, oneshot_delay=params.oneshot_delay(figures, oneshot_ns))

    image = model.build(folder / "model")
    points, cpu = [], 0.0
    for teg in INPUTS_V:
        for load in LOADS_A:
            result, used = point(image, base, folder / "model", teg, load)
            points.append(result)
            cpu += used
    compare = []
    for teg in INPUTS_V:
        result, used = point(image, oneshot, folder / "model", teg, TURN_OFF_LOAD_A)
        compare.append(result)
        cpu += used

    record = {"corner": site["name"], "commit": commit(), "figures": figures, "oneshot_delay_ns": oneshot_ns,
              "points": points, "oneshot": compare, "model_cpu_s": cpu}
    (folder / RESULTS).write_text(json.dumps(record, indent=1))

    children = resource.getrusage(resource.RUSAGE_CHILDREN)
    print(f"oneshot_delay_ns = {oneshot_ns:.6g}")
    print(f"points_with_efficiency = {sum(p['efficiency_pct'] is not None and held(p) for p in points)}")
    for result in points:
        if result["efficiency_pct"] is not None and held(result):
            print(f"eff_{round(result['teg_v'] * 1e3)}mv_{round(result['load_a'] * 1e6)}ua_pct = "
                  f"{result['efficiency_pct']:.6g}")
    print(f"model_cpu_s = {cpu:.6g}")
    print(f"sweep_cpu_s = {children.ru_utime + children.ru_stime:.6g}")


# ------------------------------------------------------------------------------
# Command bench: the model's turn-off at one corner
# ------------------------------------------------------------------------------
def check_corner():
    site = deck.corner()
    folder = site["dir"]
    _, base = model.corner_values(site)
    result, _ = point(model.build(folder / "model"), base, folder / "model", CHECK_TEG_V, CHECK_LOAD_A)
    if result["edge_share_pct"] is None:
        raise SweepError("the model run has no high-side turn-off in its window")

    least, greatest = result["edge_share_pct"]
    # The figures go out ahead of any failure, whose message must be the last line.
    print(f"edge_share_pct = {least:.6g}")
    print(f"edge_share_pct = {greatest:.6g}", flush=True)
    low, high = WINDOW_PCT
    if least < low or greatest > high:
        raise SweepError(f"the model's turn-off at {round(CHECK_TEG_V * 1e3)} mV, {least:.1f} to {greatest:.1f} % "
                         f"of the peak, is outside {low:g} to {high:g} %")


# ------------------------------------------------------------------------------
# Report from the three corners
# ------------------------------------------------------------------------------
def load_records(runs):
    # Each corner runs into its own signoff folder, RUNS/CORNER, where the
    # bench's run folder is spec/sweep/CORNER.
    records = []
    for corner in CORNERS:
        path = Path(runs) / corner / "spec" / "sweep" / corner / RESULTS
        try:
            record = json.loads(path.read_text())
        except (OSError, ValueError) as error:
            raise SweepError(f"cannot read {path}: {error}")
        if record.get("corner") != corner or len(record.get("points", [])) != len(INPUTS_V) * len(LOADS_A):
            raise SweepError(f"{path}: not a full sweep of {corner}")
        if "commit" not in record:
            raise SweepError(f"{path}: names no commit")
        records.append(record)
    return records


def held(result):
    return result["vout_mean_v"] >= REGULATED_V and result["vout_end_v"] >= REGULATED_V


def efficiency_text(result):
    if not held(result):
        return "- (a)"
    if result["efficiency_pct"] is None:
        return "-"
    text = f"{result['efficiency_pct']:.1f}"
    return text + " (b)" if result["every_cycle"] else text


def turn_off_text(result):
    if result["edge_share_pct"] is None:
        return "-", "-"
    low, high = result["edge_share_pct"]
    low_ma, high_ma = result["edge_current_ma"]
    share = f"{low:+.0f}" if round(low) == round(high) else f"{low:+.0f} to {high:+.0f}"
    current = f"{low_ma:+.2f}" if abs(high_ma - low_ma) < 0.005 else f"{low_ma:+.2f} to {high_ma:+.2f}"
    return share, current


def kazbo_at(record, teg):
    for result in record["points"]:
        if math.isclose(result["teg_v"], teg) and math.isclose(result["load_a"], TURN_OFF_LOAD_A):
            return result
    raise SweepError(f"{record['corner']}: no point at {teg} V and {TURN_OFF_LOAD_A} A")


def turn_off_rows(records):
    rows = []
    for record in records:
        for teg, oneshot in zip(INPUTS_V, record["oneshot"]):
            kazbo = kazbo_at(record, teg)
            rows.append((record["corner"], f"{round(teg * 1e3)}", *turn_off_text(kazbo), *turn_off_text(oneshot),
                         vout_text(kazbo), vout_text(oneshot)))
    return rows


def vout_text(result):
    text = f"{result['vout_mean_v']:.3f}"
    return text if held(result) else text + " (a)"


def table(lines, header, rows):
    widths = [max(len(str(cell)) for cell in column) for column in zip(header, *rows)]
    rule = "  ".join("=" * width for width in widths)
    lines.append(rule)
    lines.append("  ".join(str(cell).ljust(width) for cell, width in zip(header, widths)).rstrip())
    lines.append(rule)
    for row in rows:
        lines.append("  ".join(str(cell).ljust(width) for cell, width in zip(row, widths)).rstrip())
    lines.append(rule)


def commit():
    try:
        head = subprocess.run(["git", "rev-parse", "--short", "HEAD"], cwd=ROOT, capture_output=True,
                              text=True, check=True).stdout.strip()
        dirty = subprocess.run(["git", "status", "--porcelain", "--untracked-files=no"], cwd=ROOT,
                               capture_output=True, text=True, check=True).stdout.strip()
    except (OSError, subprocess.CalledProcessError):
        return "an unknown commit"
    return f"commit {head}" + (" with uncommitted changes" if dirty else "")


def paragraph(lines, text):
    lines.extend(textwrap.wrap(" ".join(text.split()), 76, break_on_hyphens=False))
    lines.append("")


def report(records, rst, png):
    lines = [".. " + "=" * 78, ".. model_sweep.rst           model efficiency sweep, generated", ".. " + "=" * 78, "",
             "Model efficiency sweep", "======================", ""]
    runs = sorted({record["commit"] for record in records})
    paragraph(lines, f"""This page is generated by ``make sweep``, whose runs were made on
        {" and ".join(runs)}, and is not edited by hand. Every figure on it comes from the real-number model of
        ``doc/model.rst``, whose parameters were measured at each corner by the
        model bench's block decks, which hold the extracted core. No figure here
        is a transistor run. The runs start in regulation without a kick rail,
        as the transistor benches do.""")

    lines += ["1. Efficiency", "-------------", ""]
    paragraph(lines, f"""The table gives the efficiency (load power over power at the TEG
        terminals, %) by the benches' window rule, read from 3 us. A run is
        extended from 16 us to 48 and 144 us until its window holds two burst
        ends. A point marked (b) switched on every cycle and has no burst end,
        so its window opens and closes at its first and last turn-off after
        3 us. A point marked (a) did not hold VOUT, whose mean or final value
        was below {REGULATED_V} V, and its efficiency is not given because the
        energy that the output capacitor loses dominates it.""")
    header = ["Corner", "Input (mV)"] + [f"{round(load * 1e6)} uA" for load in LOADS_A]
    rows = []
    for record in records:
        for teg in INPUTS_V:
            cells = [efficiency_text(result) for result in record["points"] if math.isclose(result["teg_v"], teg)]
            rows.append([record["corner"], f"{round(teg * 1e3)}"] + cells)
    table(lines, header, rows)
    lines.append("")
    paragraph(lines, "The mean and the minimum of VOUT (V) from 3 us are listed below.")
    rows = []
    for record in records:
        for teg in INPUTS_V:
            cells = [f"{result['vout_mean_v']:.3f} / {result['vout_min_v']:.3f}"
                     for result in record["points"] if math.isclose(result["teg_v"], teg)]
            rows.append([record["corner"], f"{round(teg * 1e3)}"] + cells)
    table(lines, header, rows)

    lines += ["", "2. Turn-off current against a one-shot", "--------------------------------------", ""]
    delays = ", ".join(f"{record['oneshot_delay_ns']:.2f} ns at {record['corner']}" for record in records)
    paragraph(lines, f"""The one-shot is the reference of ``benches/reference/``, set at tt so
        that the high-side gate stays on from its turn-on to zero inductor
        current at 75 mV. Its delay is that of its transistor deck, run at each
        corner by the sweep ({delays}). In the model it takes the detector's
        place and drives the same driver. The table gives the inductor current
        at the instant the high-side gate turns off, as a share of the cycle's
        peak and in mA, at {round(TURN_OFF_LOAD_A * 1e6)} uA of load, with the
        mean of VOUT and (a) where VOUT was not held. A positive current is cut early into the body diode and a
        negative one drains VOUT. At 35 mV the phase is shorter than the
        detector's blanking, so the trip can act only after the current has
        reversed.""")
    table(lines, ["Corner", "Input (mV)", "KAZBO (%)", "KAZBO (mA)", "One-shot (%)", "One-shot (mA)",
                  "KAZBO VOUT (V)", "One-shot VOUT (V)"], turn_off_rows(records))

    lines.append("")
    paragraph(lines, """The plot draws the same currents as shares of the peak at each corner,
        with the specification's window of -30 to +40 % shaded.""")
    lines.append(f".. image:: {turn_off_png(png).name}")

    lines += ["", "3. Model parameters", "-------------------", ""]
    paragraph(lines, "The main parameters measured at each corner are listed below.")
    rows = [[label] + [f"{record['figures'][name]:.{digits}f}" for record in records]
            for label, name, digits in PARAMETER_ROWS]
    table(lines, ["Parameter"] + [record["corner"] for record in records], rows)

    lines += ["", "4. Plot", "-------", ""]
    paragraph(lines, "The plot draws the efficiency table against load.")
    lines += [f".. image:: {Path(png).name}", ""]
    Path(rst).write_text("\n".join(lines))
    plot(records, png)
    plot_turn_off(records, turn_off_png(png))


def turn_off_png(png):
    return Path(png).with_name("model_turn_off.png")


def panels(records):
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    figure, axes = plt.subplots(1, len(records), sharey=True, figsize=(9, 3), dpi=90)
    return plt, figure, axes


def finish(plt, figure, axes, records, xlabel, ylabel, png):
    for axis, record in zip(axes, records):
        axis.set_title(record["corner"], fontsize=9)
        axis.set_xlabel(xlabel, fontsize=8)
        axis.grid(True, linewidth=0.3)
        axis.tick_params(labelsize=7)
    axes[0].set_ylabel(ylabel, fontsize=8)
    axes[-1].legend(fontsize=7)
    figure.tight_layout()
    figure.savefig(png, dpi=90)
    plt.close(figure)


def plot(records, png):
    plt, figure, axes = panels(records)
    loads = [load * 1e6 for load in LOADS_A]
    for axis, record in zip(axes, records):
        for teg in INPUTS_V:
            values = [result["efficiency_pct"] if result["efficiency_pct"] is not None and held(result) else np.nan
                      for result in record["points"] if math.isclose(result["teg_v"], teg)]
            axis.plot(loads, values, marker="o", markersize=3, linewidth=1, label=f"{round(teg * 1e3)} mV")
        axis.set_xscale("log")
        axis.set_xticks(loads)
        axis.set_xticklabels([f"{load:g}" for load in loads])
        axis.minorticks_off()
    finish(plt, figure, axes, records, "load (uA)", "efficiency, model (%)", png)


def plot_turn_off(records, png):
    plt, figure, axes = panels(records)
    inputs = [teg * 1e3 for teg in INPUTS_V]
    for axis, record in zip(axes, records):
        kazbo = [kazbo_at(record, teg) for teg in INPUTS_V]
        for results, label, marker in ((kazbo, "KAZBO", "o"), (record["oneshot"], "one-shot", "s")):
            shares = [np.mean(result["edge_share_pct"]) if result["edge_share_pct"] else np.nan
                      for result in results]
            axis.plot(inputs, shares, marker=marker, markersize=3, linewidth=1, label=label)
        axis.axhspan(*WINDOW_PCT, color="0.9", zorder=0)
        axis.axhline(0, color="0.5", linewidth=0.5)
        axis.set_xticks(inputs)
    finish(plt, figure, axes, records, "TEG (mV)", "current at turn-off, model (% of peak)", png)


def print_turn_off(records):
    print("corner input_mv kazbo_pct kazbo_ma oneshot_pct oneshot_ma kazbo_vout_v oneshot_vout_v")
    for row in turn_off_rows(records):
        print("  ".join(str(cell) for cell in row))


# ------------------------------------------------------------------------------
# Command line
# ------------------------------------------------------------------------------
def main(arguments=None):
    parser = argparse.ArgumentParser(prog="python3 -m kazbo.sweep")
    commands = parser.add_subparsers(dest="job", required=True)
    commands.add_parser("corner")
    commands.add_parser("check")
    writer = commands.add_parser("report")
    writer.add_argument("runs")
    writer.add_argument("rst")
    writer.add_argument("png")
    options = parser.parse_args(arguments)
    try:
        if options.job == "corner":
            run_corner()
        elif options.job == "check":
            check_corner()
        else:
            records = load_records(options.runs)
            report(records, options.rst, options.png)
            print_turn_off(records)
    except (deck.DeckError, params.ParameterError, measure.MeasureError, model.ModelError, SweepError) as error:
        print(f"kazbo.sweep: {options.job}: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
