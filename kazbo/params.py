# ==============================================================================
# params.py                   model parameters from block benches
# ==============================================================================
import math
import re
from pathlib import Path

from kazbo import deck

ROOT = deck.ROOT

# ------------------------------------------------------------------------------
# Parameter benches and the figures each prints
# ------------------------------------------------------------------------------
BENCHES = {
    "switches": ("model/params/switches.sp",
                 ["r_ls_ohm", "r_hs_ohm", "off_10u_v", "off_100u_v", "off_1m_v", "off_3m_v", "off_6m_v",
                  "below_10u_v", "below_100u_v", "below_1m_v", "c_lx_1_pf", "c_lx_2_pf", "c_lx_3_pf",
                  "c_lx_4_pf", "ls_on_ns", "ls_off_ns", "ls_gate_pj"]),
    "phase":    ("model/params/phase.sp",
                 ["arm_ns", "on_ns", "blank_ns", "off_ns", "command_ns", "driver_off_ns", "zcd_trip_ua",
                  "zcd_delay_ns", "expire_ns"]),
    "core":     ("model/params/core.sp", ["core_on_ua", "core_lx_ua", "core_phase_pc"]),
    "regulation": ("model/params/regulation.sp",
                   ["stop_high_v", "stop_low_v", "hysteresis_mv", "stop_rise_ns", "stop_fall_ns"]),
    "control":  ("model/params/control.sp", ["control_ua"]),
}

ONESHOT_DECK = "benches/reference/oneshot.sp"

OFF_CURRENTS   = {"off_10u_v": 10e-6, "off_100u_v": 100e-6, "off_1m_v": 1e-3, "off_3m_v": 3e-3, "off_6m_v": 6e-3}
BELOW_CURRENTS = {"below_10u_v": 10e-6, "below_100u_v": 100e-6, "below_1m_v": 1e-3}

# The low-side gate energy is read from a 1.8 V rail, so its charge is that
# energy over 1.8 V.
GATE_BENCH_V = 1.8

SUFFIXES = {"t": 1e12, "g": 1e9, "meg": 1e6, "k": 1e3, "m": 1e-3, "u": 1e-6, "n": 1e-9, "p": 1e-12, "f": 1e-15}


class ParameterError(Exception):
    pass


# ------------------------------------------------------------------------------
# SPICE values
# ------------------------------------------------------------------------------
def spice_number(text):
    match = re.fullmatch(r"([-+]?(?:\d+\.?\d*|\.\d+)(?:e[-+]?\d+)?)(meg|[tgkmunpf])?[a-z]*", text.strip().lower())
    if not match:
        raise ParameterError(f"not a SPICE number: {text}")
    return float(match.group(1)) * SUFFIXES.get(match.group(2), 1.0)


def element_lines(path):
    lines = []
    with open(path) as handle:
        for line in handle:
            line = line.split("$")[0].strip()
            if line and not line.startswith("*"):
                lines.append(line)
    return lines


def element_value(path, name):
    for line in element_lines(path):
        fields = line.split()
        if fields[0].lower() == name:
            if len(fields) < 4:
                raise ParameterError(f"{path}: element {name} has no value")
            return spice_number(fields[3])
    raise ParameterError(f"{path}: no element {name}")


def clock(path, name="vclk"):
    for line in element_lines(path):
        fields = line.split(None, 3)
        if fields[0].lower() == name:
            match = re.search(r"pulse\s*\(([^)]*)\)", line, re.IGNORECASE)
            if not match:
                raise ParameterError(f"{path}: {name} is not a pulse")
            values = [spice_number(field) for field in match.group(1).split()]
            if len(values) != 7:
                raise ParameterError(f"{path}: {name} pulse needs 7 values")
            _, _, delay, rise, fall, width, period = values
            return {"clock_period": period, "clock_rise": delay + rise / 2,
                    "clock_high": rise / 2 + width + fall / 2}
    raise ParameterError(f"{path}: no element {name}")


def deck_params(path):
    found = {}
    for line in element_lines(path):
        if line.lower().startswith(".param"):
            for name, value in re.findall(r"(\w+)\s*=\s*([^\s{}]+)", line[6:]):
                try:
                    found[name.lower()] = spice_number(value)
                except ParameterError:
                    continue
    return found


def initial_vout(path):
    for line in element_lines(path):
        match = re.search(r"v\(vout\)\s*=\s*(\S+)", line, re.IGNORECASE)
        if line.lower().startswith(".ic") and match:
            return spice_number(match.group(1))
    raise ParameterError(f"{path}: no .ic on v(vout)")


def lx_wire(path):
    total = 0.0
    inside = False
    ports = []
    for line in element_lines(path):
        fields = line.split()
        if fields[0].lower() == ".subckt":
            inside = True
            ports = [field.lower() for field in fields[2:]]
            continue
        if fields[0].lower().startswith(".ends"):
            inside = False
        if inside and fields[0].lower().startswith("c") and {fields[1].lower(), fields[2].lower()} == {"lx", ports[-1]}:
            total += spice_number(fields[3])
    return total


# ------------------------------------------------------------------------------
# Testbench around the IP
# ------------------------------------------------------------------------------
def environment(bench="benches/heavy.sp"):
    env = ROOT / "benches/env.spice"
    values = {
        "r_teg": element_value(env, "rteg"),
        "c_teg": element_value(env, "cteg"),
        "l_ind": element_value(env, "lind"),
        "r_ind": element_value(env, "rind"),
        "c_out": element_value(env, "cout"),
        "vout_start": initial_vout(ROOT / "benches/start.spice"),
        "c_wire": lx_wire(ROOT / "ip/kazbo_top.spice"),
    }
    values.update(clock(env))
    given = deck_params(ROOT / bench)
    for name in ["teg", "iload"]:
        if name not in given:
            raise ParameterError(f"{bench}: no .param {name}")
    values["teg"] = given["teg"]
    values["load"] = given["iload"]
    return values


# ------------------------------------------------------------------------------
# Block figures to model parameters
# ------------------------------------------------------------------------------
def require_positive(figures, names):
    for name in names:
        value = figures[name]
        if not (math.isfinite(value) and value > 0):
            raise ParameterError(f"{name} = {value} is not a positive number")


def rising(figures, points, what):
    ordered = sorted(points, key=points.get)
    values = [figures[name] for name in ordered]
    if any(later <= earlier for earlier, later in zip(values, values[1:])):
        raise ParameterError(f"{what} does not rise with current: "
                             + ", ".join(f"{name} = {figures[name]}" for name in ordered))
    return ordered


def model_parameters(figures):
    require_positive(figures, [name for _, names in BENCHES.values() for name in names])
    if figures["stop_high_v"] <= figures["stop_low_v"]:
        raise ParameterError(f"upper threshold {figures['stop_high_v']} V is not above the lower "
                             f"{figures['stop_low_v']} V")

    values = {
        "r_ls":              figures["r_ls_ohm"],
        "ls_on_delay":       figures["ls_on_ns"] * 1e-9,
        "ls_off_delay":      figures["ls_off_ns"] * 1e-9,
        "ls_gate_energy":    figures["ls_gate_pj"] * 1e-12,
        "r_hs":              figures["r_hs_ohm"],
        "arm_delay":         figures["arm_ns"] * 1e-9,
        "on_delay":          figures["on_ns"] * 1e-9,
        "off_delay":         figures["off_ns"] * 1e-9,
        "blank_delay":       figures["blank_ns"] * 1e-9,
        "expire_delay":      figures["expire_ns"] * 1e-9,
        "trip_current":      figures["zcd_trip_ua"] * 1e-6,
        "detector_delay":    figures["zcd_delay_ns"] * 1e-9,
        "core_on_current":   figures["core_on_ua"] * 1e-6,
        "core_lx_current":   figures["core_lx_ua"] * 1e-6,
        "core_phase_charge": figures["core_phase_pc"] * 1e-12,
        "stop_high":         figures["stop_high_v"],
        "stop_low":          figures["stop_low_v"],
        "stop_rise_delay":   figures["stop_rise_ns"] * 1e-9,
        "stop_fall_delay":   figures["stop_fall_ns"] * 1e-9,
        "control_current":   figures["control_ua"] * 1e-6,
        "oneshot_delay":     0.0,
    }
    for index, name in enumerate(rising(figures, OFF_CURRENTS, "off high side"), 1):
        values[f"off_v{index}"] = figures[name]
        values[f"off_i{index}"] = OFF_CURRENTS[name]
    for index, name in enumerate(rising(figures, BELOW_CURRENTS, "off low side below ground"), 1):
        values[f"below_v{index}"] = figures[name]
        values[f"below_i{index}"] = BELOW_CURRENTS[name]
    for index in range(1, 5):
        values[f"c_lx{index}"] = figures[f"c_lx_{index}_pf"] * 1e-12
    return values


def oneshot_delay(figures, delay_ns):
    # The reference one-shot runs from the set-reset gate's command to its
    # own fall, and the driver follows it. In the model the backstop input
    # takes its place, counted from hs_on, and the channel then follows the
    # trip path's delay.
    if not (math.isfinite(delay_ns) and delay_ns > 0):
        raise ParameterError(f"one-shot delay_ns = {delay_ns} is not a positive number")
    delay = figures["command_ns"] + delay_ns + figures["driver_off_ns"] - figures["off_ns"]
    if delay <= 0:
        raise ParameterError(f"one-shot delay of {delay} ns from hs_on is not positive")
    return delay * 1e-9


# ------------------------------------------------------------------------------
# Runs
# ------------------------------------------------------------------------------
def measure(site, folder):
    figures = {}
    for name, (path, names) in BENCHES.items():
        figures.update(deck.run(ROOT / path, site, Path(folder) / name, names))
    return figures


def measure_oneshot(site, folder):
    return deck.run(ROOT / ONESHOT_DECK, site, Path(folder) / "oneshot", ["delay_ns"])["delay_ns"]
