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
MODEL_TIMEOUT_S = 1800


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
        result = subprocess.run(["vvp", "-n", str(image)] + arguments, capture_output=True, text=True,
                                timeout=MODEL_TIMEOUT_S)
    except FileNotFoundError:
        raise ModelError("vvp is not on PATH")
    except subprocess.TimeoutExpired:
        raise ModelError(f"model ran past {MODEL_TIMEOUT_S} s")
    after = resource.getrusage(resource.RUSAGE_CHILDREN)
    output = result.stdout + result.stderr
    if result.returncode != 0 or "FATAL" in output or "$finish called" not in output:
        raise ModelError(f"model run failed: {output.strip()}")
    if not Path(wave).is_file():
        raise ModelError(f"model wrote no waveform {wave}")
    return (after.ru_utime - before.ru_utime) + (after.ru_stime - before.ru_stime)


# ------------------------------------------------------------------------------
# Figures of a run
# ------------------------------------------------------------------------------
def converter_figures(wave_path, start=READ_FROM_S):
    wave = measure.read_waveform(wave_path)
    figures = dict()
    for name, value in measure.measure("heavy", wave, start):
        figures.setdefault(name, []).append(value)
    stop = float(wave["time"][-1])
    figures["duty_pct"] = [measure.duty_pct(wave["time"], wave["hsg"], wave["vout"], wave["il"], wave["ipin"],
                                            start, stop)]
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

    figures = params.measure(site, folder / "params")
    values = params.model_parameters(figures)
    values.update(params.environment(TRANSISTOR_DECK))
    values["run_time"] = transistor_run_time()

    image = build(folder / "model")
    model_cpu = run(image, values, folder / "model" / "wave.txt")
    model = converter_figures(folder / "model" / "wave.txt")

    deck.run(ROOT / TRANSISTOR_DECK, site, folder / "transistor", [])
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
        ("model_vout_mean_v", model["vout_mean_v"][0]),
        ("model_ripple_mv", model["ripple_mv"][0]),
        ("model_lx_max_v", model["lx_max_v"][0]),
        *[("transistor_hs_off_pct", value) for value in transistor["hs_off_pct"]],
        ("transistor_duty_pct", transistor["duty_pct"][0]),
        ("transistor_vout_mean_v", transistor["vout_mean_v"][0]),
        ("model_cpu_s", model_cpu),
        ("bench_cpu_s", bench_cpu),
    ]
    with open(folder / "parameters.txt", "w") as handle:
        for name, value in sorted(values.items()):
            handle.write(f"{name} = {plusarg(value)}\n")
    for name, value in lines:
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
    parser.add_argument("job", choices=["agreement"])
    options = parser.parse_args(arguments)
    try:
        if options.job == "agreement":
            agreement()
    except (deck.DeckError, params.ParameterError, measure.MeasureError, ModelError) as error:
        print(f"kazbo.model: {options.job}: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
