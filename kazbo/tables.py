# ==============================================================================
# tables.py                   gm/ID and delay tables from ngspice
# ==============================================================================
import argparse
import os
import re
import shutil
import subprocess
import sys
import tomllib
from pathlib import Path

import numpy as np

ROOT   = Path(__file__).resolve().parents[1]
DECK   = ROOT / "benches" / "sizer" / "tables.sp"
LIMITS = ROOT / "signoff" / "kazbo.limits.toml"

SPICEINIT = "set ngbehavior=hsa\nset ng_nomodcheck\nset num_threads=1\n"
VDD_V     = 1.8
SETTLED   = 0.05
HALF_S    = 10.5e-9    # just before the deck's source falls

GMID_COLUMNS  = ["device", "length_um", "vgs_v", "id_ua_um", "gm_id_per_v", "gds_id_per_v",
                 "cgg_ff_um", "cdd_ff_um"]
DELAY_COLUMNS = ["width_n_um", "width_p_um", "load_ff", "rise_ps", "fall_ps", "input_ff"]

DEVICE_LINE = re.compile(r"^(x[nlp]\d+)\s+\S+\s+\S+\s+\S+\s+\S+\s+(sky130_fd_pr__\S+)\s+w=(\S+)\s+l=(\S+)", re.M)
STAGE_LINE  = re.compile(r"^(xd\d+)\s+src\s+(in\d+)\s+(out\d+)\s+vdd\s+0\s+stage\s+wn=(\S+)\s+load=(\S+)f\s*$", re.M)


class TableError(Exception):
    pass


# ------------------------------------------------------------------------------
# Corners and deck
# ------------------------------------------------------------------------------
def corners():
    with open(LIMITS, "rb") as handle:
        locked = tomllib.load(handle)
    return [(corner["name"], corner["process"], corner["temp"]) for corner in locked["corner"]]


def devices(deck):
    found = [(name, model.removeprefix("sky130_fd_pr__"), float(width), float(length))
             for name, model, width, length in DEVICE_LINE.findall(deck)]
    if not found:
        raise TableError(f"{DECK}: no gm/ID devices found")
    return found


def stages(deck):
    found = [(name, node_in, node_out, float(width), float(load))
             for name, node_in, node_out, width, load in STAGE_LINE.findall(deck)]
    if not found:
        raise TableError(f"{DECK}: no inverter stages found")
    return found


# ------------------------------------------------------------------------------
# ngspice run
# ------------------------------------------------------------------------------
def fet_models(process):
    """The FET part of the kit's own .lib section for the process."""
    kit = os.environ.get("PDK_ROOT")
    if not kit:
        raise TableError("PDK_ROOT is not set")
    library = Path(kit) / "sky130A" / "libs.tech" / "combined" / "sky130.lib.spice"
    if not library.is_file():
        raise TableError(f"{library}: no such model library")
    section = re.search(rf"^\.lib {process}\s*$(.*?)^\.endl {process}\s*$", library.read_text(), re.M | re.S)
    if not section:
        raise TableError(f"{library}: no section {process}")

    lines = []
    for line in section.group(1).splitlines():
        include = re.match(r"\.include\s+(continuous/(parameters_\w+|models_global|models_fet)\.spice)\s*$", line)
        if line.startswith(".param"):
            lines.append(line)
        elif include:
            lines.append(f".include {library.parent / include.group(1)}")
    wanted = [f"parameters_fet_{process}.spice", "models_global.spice", "models_fet.spice"]
    missing = [name for name in wanted if not any(line.endswith("/" + name) for line in lines)]
    if missing:
        raise TableError(f"{library}: section {process} does not include {', '.join(missing)}")
    return lines


def simulate(folder, process, temp):
    # Only the FET files of the kit's .lib section are loaded. The whole
    # section costs about 9 s of CPU a run against 0.2 s, and gave the same
    # tables at all three corners.
    models = fet_models(process)

    folder.mkdir(parents=True, exist_ok=True)
    for stale in ("gmid.txt", "delay.txt"):
        (folder / stale).unlink(missing_ok=True)
    shutil.copy(DECK, folder / DECK.name)
    (folder / ".spiceinit").write_text(SPICEINIT)
    (folder / "corner.spice").write_text("\n".join(models) + f"\n.temp {temp}\n")

    try:
        with open(folder / "ngspice.log", "w") as log:
            result = subprocess.run(["ngspice", "-b", DECK.name], cwd=folder, stdout=log,
                                    stderr=subprocess.STDOUT)
    except FileNotFoundError:
        raise TableError("ngspice not found")
    if result.returncode != 0:
        raise TableError(f"{folder}: ngspice exited with status {result.returncode}, see ngspice.log")

    # ngspice exits with 0 after some errors in the control section
    for line in (folder / "ngspice.log").read_text(errors="replace").splitlines():
        if re.search(r"\berror\b", line, re.I):
            raise TableError(f"{folder}/ngspice.log: {line.strip()}")


def read_wrdata(path):
    if not path.is_file():
        raise TableError(f"{path}: not written")
    lines = [line.split() for line in path.read_text().splitlines() if line.strip()]
    if len(lines) < 2:
        raise TableError(f"{path}: no data")
    names = lines[0]
    for number, fields in enumerate(lines[1:], 2):
        if len(fields) != len(names):
            raise TableError(f"{path}: line {number} has {len(fields)} fields, the header has {len(names)}")
    try:
        data = np.array(lines[1:], dtype=float)
    except ValueError:
        raise TableError(f"{path}: a value is not numeric")
    if not np.all(np.isfinite(data)):
        raise TableError(f"{path}: a value is not finite")
    columns = {}
    for index, name in enumerate(names):
        columns.setdefault(name, data[:, index])
    return columns


def column(columns, name, path):
    if name not in columns:
        raise TableError(f"{path}: no vector {name}")
    return columns[name]


# ------------------------------------------------------------------------------
# gm/ID table
# ------------------------------------------------------------------------------
def gmid_rows(path, found):
    columns = read_wrdata(path)
    vgs = column(columns, "v-sweep", path)
    rows = []
    for name, model, width, length in found:
        def figure(key):
            return np.abs(column(columns, f"@m.{name}.msky130_fd_pr__{model}[{key}]", path))
        current = figure("id")
        if np.any(current <= 0):
            raise TableError(f"{path}: {name} carries no current at some VGS")
        gm, gds = figure("gm"), figure("gds")

        # cgg and cdd leave out the overlaps, and cdd the junction
        gate = figure("cgg") + figure("cgso") + figure("cgdo") + figure("cgbo")
        drain = figure("cdd") + figure("cgdo") + figure("capbd")

        for index, voltage in enumerate(vgs):
            rows.append([model, length, voltage, current[index] / width * 1e6, gm[index] / current[index],
                         gds[index] / current[index], gate[index] / width * 1e15, drain[index] / width * 1e15])
    return rows


# ------------------------------------------------------------------------------
# Delay table
# ------------------------------------------------------------------------------
def crossing(time, wave, level, rising, start, path, what):
    above = wave > level
    edges = np.flatnonzero((above[1:] != above[:-1]) & (above[1:] == rising) & (time[1:] > start))
    if len(edges) == 0:
        raise TableError(f"{path}: {what} never crosses {level} V after {start * 1e9:.1f} ns")
    index = edges[0]
    share = (level - wave[index]) / (wave[index + 1] - wave[index])
    return time[index] + share * (time[index + 1] - time[index])


def settled(time, wave, instant, high, path, what):
    level = np.interp(instant, time, wave)
    target = VDD_V if high else 0.0
    if abs(level - target) > SETTLED * VDD_V:
        raise TableError(f"{path}: {what} at {level:.3f} V, not settled by {instant * 1e9:.1f} ns")


def delay_rows(path, found):
    columns = read_wrdata(path)
    time = column(columns, "time", path)
    half = VDD_V / 2
    rows = []
    for name, node_in, node_out, width, load in found:
        wave_in = column(columns, node_in, path)
        wave_out = column(columns, node_out, path)
        current = column(columns, f"v.{name}.vsense#branch", path)

        settled(time, wave_out, HALF_S, True, path, node_out)
        settled(time, wave_out, time[-1], False, path, node_out)

        input_fall = crossing(time, wave_in, half, False, 0.0, path, node_in)
        rise = crossing(time, wave_out, half, True, input_fall, path, node_out) - input_fall
        input_rise = crossing(time, wave_in, half, True, HALF_S, path, node_in)
        fall = crossing(time, wave_out, half, False, input_rise, path, node_out) - input_rise

        first = time <= HALF_S
        charge = [abs(np.trapezoid(current[first], time[first])),
                  abs(np.trapezoid(current[~first], time[~first]))]
        rows.append([width, 2 * width, load, rise * 1e12, fall * 1e12, np.mean(charge) / VDD_V * 1e15])
    return rows


# ------------------------------------------------------------------------------
# Tables
# ------------------------------------------------------------------------------
def write_csv(path, header, names, rows):
    with open(path, "w") as handle:
        handle.write(f"# {header}\n")
        handle.write(",".join(names) + "\n")
        for row in rows:
            handle.write(",".join(value if isinstance(value, str) else f"{value:.6g}" for value in row) + "\n")


def build(folder, selected=None):
    deck = DECK.read_text()
    found_devices = devices(deck)
    found_stages = stages(deck)
    known = corners()
    if selected:
        unknown = set(selected) - {name for name, _, _ in known}
        if unknown:
            raise TableError(f"unknown corner: {', '.join(sorted(unknown))}")
        known = [corner for corner in known if corner[0] in selected]

    for name, process, temp in known:
        run = folder / name
        simulate(run, process, temp)
        source = f"kazbo.tables from {DECK.relative_to(ROOT)}, corner {name} ({process}, {temp} C)"
        gmid = gmid_rows(run / "gmid.txt", found_devices)
        delay = delay_rows(run / "delay.txt", found_stages)
        write_csv(folder / f"gmid_{name}.csv", f"gm/ID at VDS 0.9 V, {source}", GMID_COLUMNS, gmid)
        write_csv(folder / f"delay_{name}.csv", f"inverter delay at 1.8 V, {source}", DELAY_COLUMNS, delay)
        print(f"{name:<8} {len(gmid):5d} gm/ID rows {len(delay):3d} delay rows")


def main(argv=None):
    parser = argparse.ArgumentParser(description="gm/ID and delay tables from ngspice")
    parser.add_argument("folder", nargs="?", default="build/tables", type=Path)
    parser.add_argument("--corner", action="append", help="a locked corner name, repeatable")
    arguments = parser.parse_args(argv)
    try:
        build(arguments.folder, arguments.corner)
    except (TableError, OSError) as error:
        print(f"tables: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
