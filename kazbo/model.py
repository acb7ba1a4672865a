# ==============================================================================
# model.py                    real-number model runs and the agreement bench
# ==============================================================================
import argparse
import math
import resource
import subprocess
import sys
import time
from pathlib import Path

import numpy as np

from kazbo import deck, measure, params

ROOT = deck.ROOT

SOURCES = ["model/kazbo_model.sv", "rtl/kazbo_phase.sv"]
TRANSISTOR_DECK = "benches/heavy.sp"
READ_FROM_S = 3e-6


class ModelError(Exception):
    pass


# ------------------------------------------------------------------------------
# Build and run
# ------------------------------------------------------------------------------
def build(folder):
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    image = folder / "kazbo_model.vvp"
    try:
        result = subprocess.run(["iverilog", "-g2012", "-o", str(image)] + [str(ROOT / path) for path in SOURCES],
                                capture_output=True, text=True)
    except FileNotFoundError:
        raise ModelError("iverilog is not on PATH")
    if result.returncode != 0:
        raise ModelError(f"iverilog failed: {result.stderr.strip()}")
    return image


def plusarg(value):
    if isinstance(value, str):
        return value
    if not math.isfinite(value):
        raise ModelError(f"parameter value {value} is not finite")
    return f"{value:.9e}"


def run(image, values, wave):
    arguments = [f"+{name}={plusarg(value)}" for name, value in sorted(values.items())]
    arguments.append(f"+wave={wave}")
    before = resource.getrusage(resource.RUSAGE_CHILDREN)
    try:
        result = subprocess.run(["vvp", "-n", str(image)] + arguments, capture_output=True, text=True)
    except FileNotFoundError:
        raise ModelError("vvp is not on PATH")
    after = resource.getrusage(resource.RUSAGE_CHILDREN)
    output = result.stdout + result.stderr
    if result.returncode != 0 or "FATAL" in output or "$finish called" not in output:
        raise ModelError(f"model run failed: {output.strip()}")
    if not Path(wave).is_file():
        raise ModelError(f"model wrote no waveform {wave}")
    return (after.ru_utime - before.ru_utime) + (after.ru_stime - before.ru_stime)


# ------------------------------------------------------------------------------
# Current at the gate's turn-off edge
# ------------------------------------------------------------------------------
def edge_currents(time, hsg, vout, il, start, stop, period=measure.PERIOD_S):
    edges = measure.turn_offs(time, hsg, vout)
    edges = edges[(edges >= start) & (edges <= stop)]
    if not edges.size:
        raise measure.MeasureError("no high-side turn-off in the window")
    shares, currents = [], []
    for edge in edges:
        _, peak = measure.cycle_peak(time, il, max(time[0], edge - period), edge)
        if peak <= 0:
            raise measure.MeasureError(f"no forward inductor current before the turn-off at {1e6 * edge:.6g} us")
        current = float(np.interp(edge, time, il))
        shares.append(100 * current / peak)
        currents.append(current)
    return np.array(shares), np.array(currents)


# ------------------------------------------------------------------------------
# Efficiency between two turn-offs
# ------------------------------------------------------------------------------
# The benches' window rule opens and closes at burst ends. A run that
# switches on every cycle has none, so the sweep opens and closes its window
# at its first and last turn-off instead, with the same energy terms.
def efficiency_between(time, vteg, il, vout, iload, first, last, cout=measure.COUT_F):
    if not first < last:
        raise measure.MeasureError(f"window {first:.6g} to {last:.6g} s is empty")
    energy_teg = measure.integral(*measure.clip(time, vteg * il, first, last))
    vout_first, vout_last = np.interp([first, last], time, vout)
    energy_load = (measure.integral(*measure.clip(time, vout * iload, first, last))
                   + 0.5 * cout * (vout_last ** 2 - vout_first ** 2))
    if energy_teg <= 0:
        raise measure.MeasureError("no energy drawn from the TEG between the turn-offs")
    return 100 * energy_load / energy_teg


# ------------------------------------------------------------------------------
# Figures of a run
# ------------------------------------------------------------------------------
def converter_figures(wave_path, start=READ_FROM_S):
    wave = measure.read_waveform(wave_path)
    figures = dict()
    for name, value in measure.measure("heavy", wave, start):
        figures.setdefault(name, []).append(value)
    stop = float(wave["time"][-1])
    figures["duty_pct"] = [measure.duty_pct(wave["time"], wave["lx"], wave["vout"], wave["il"], wave["isw"],
                                            start, stop)]
    shares, _ = edge_currents(wave["time"], wave["hsg"], wave["vout"], wave["il"], start, stop)
    figures["edge_pct"] = [float(np.min(shares)), float(np.max(shares))]
    return figures


def error_pts(model_pct, transistor_pct):
    for value in (model_pct, transistor_pct):
        if not math.isfinite(value):
            raise ModelError(f"efficiency {value} is not a number")
    return abs(model_pct - transistor_pct)


# ------------------------------------------------------------------------------
# Agreement bench
# ------------------------------------------------------------------------------
def agreement():
    site = deck.corner()
    folder = site["dir"]
    started = time.process_time()

    _, values = corner_values(site)
    values["run_time"] = transistor_run_time()

    image = build(folder / "model")
    model_cpu = run(image, values, folder / "model" / "wave.txt")
    model = converter_figures(folder / "model" / "wave.txt")

    deck.run(ROOT / TRANSISTOR_DECK, site, folder / "transistor", [])
    measure.check_slice_probe(site["netlist"])
    transistor = converter_figures(folder / "transistor" / "wave.txt")

    own = time.process_time() - started
    children = resource.getrusage(resource.RUSAGE_CHILDREN)
    bench_cpu = own + children.ru_utime + children.ru_stime

    eff_model = model["efficiency_pct"][0]
    eff_transistor = transistor["efficiency_pct"][0]
    lines = [
        ("eff_model_pct", eff_model),
        ("eff_transistor_pct", eff_transistor),
        ("eff_error_pts", error_pts(eff_model, eff_transistor)),
        *[("model_hs_off_pct", value) for value in model["hs_off_pct"]],
        ("model_duty_pct", model["duty_pct"][0]),
        *[("model_edge_pct", value) for value in model["edge_pct"]],
        ("model_vout_mean_v", model["vout_mean_v"][0]),
        ("model_ripple_mv", model["ripple_mv"][0]),
        ("model_lx_max_v", model["lx_max_v"][0]),
        *[("transistor_hs_off_pct", value) for value in transistor["hs_off_pct"]],
        ("transistor_duty_pct", transistor["duty_pct"][0]),
        *[("transistor_edge_pct", value) for value in transistor["edge_pct"]],
        ("transistor_vout_mean_v", transistor["vout_mean_v"][0]),
        ("model_cpu_s", model_cpu),
        ("bench_cpu_s", bench_cpu),
    ]
    with open(folder / "parameters.txt", "w") as handle:
        for name, value in sorted(values.items()):
            handle.write(f"{name} = {plusarg(value)}\n")
    for name, value in lines:
        print(f"{name} = {value:.6g}")


def corner_values(site):
    # Block figures at the corner, and the model's values from them and the heavy bench
    figures = params.measure(site, site["dir"] / "params")
    values = params.model_parameters(figures)
    values.update(params.environment(TRANSISTOR_DECK))
    return figures, values


def parameters():
    site = deck.corner()
    figures = params.measure(site, site["dir"] / "params")
    params.model_parameters(figures)
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")


def transistor_run_time():
    for line in params.element_lines(ROOT / TRANSISTOR_DECK):
        fields = line.split()
        if fields[0].lower() == ".tran" and len(fields) >= 3:
            return params.spice_number(fields[2])
    raise ModelError(f"{TRANSISTOR_DECK}: no .tran line")


# ------------------------------------------------------------------------------
# Command line
# ------------------------------------------------------------------------------
def main(arguments=None):
    parser = argparse.ArgumentParser(prog="python3 -m kazbo.model")
    parser.add_argument("job", choices=["agreement", "parameters"])
    options = parser.parse_args(arguments)
    try:
        if options.job == "agreement":
            agreement()
        else:
            parameters()
    except (deck.DeckError, params.ParameterError, measure.MeasureError, ModelError) as error:
        print(f"kazbo.model: {options.job}: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
