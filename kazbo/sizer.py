# ==============================================================================
# sizer.py                    device and inverter sizing from the tables
# ==============================================================================
import argparse
import math
import sys
from pathlib import Path

import numpy as np

from kazbo.tables import DELAY_COLUMNS, GMID_COLUMNS

TABLES = Path("build/tables")

# Below this relative change of gm/ID between rows the device is on its
# weak-inversion plateau, where gm/ID no longer sets the width.
PLATEAU = 1e-3


class SizerError(Exception):
    pass


# ------------------------------------------------------------------------------
# Table files
# ------------------------------------------------------------------------------
def read_csv(path, columns):
    if not path.is_file():
        raise SizerError(f"{path}: no such table (make tables writes it)")
    with open(path) as handle:
        lines = [(line, text.strip()) for line, text in enumerate(handle, 1)
                 if text.strip() and not text.startswith("#")]
    if not lines or lines[0][1].split(",") != columns:
        raise SizerError(f"{path}: header is not {','.join(columns)}")
    rows = []
    for line, text in lines[1:]:
        fields = text.split(",")
        if len(fields) != len(columns):
            raise SizerError(f"{path}: line {line} has {len(fields)} fields, the header has {len(columns)}")
        rows.append((line, fields))
    if not rows:
        raise SizerError(f"{path}: no rows")
    return rows


def number(text, path, line):
    try:
        value = float(text)
    except ValueError:
        raise SizerError(f"{path}: line {line}: {text!r} is not a number")
    if not math.isfinite(value):
        raise SizerError(f"{path}: line {line}: {text!r} is not finite")
    return value


def positive(text, path, line):
    value = number(text, path, line)
    if value <= 0:
        raise SizerError(f"{path}: line {line}: {text!r} is not positive")
    return value


def gmid_table(folder, corner):
    path = Path(folder) / f"gmid_{corner}.csv"
    curves = {}
    for line, fields in read_csv(path, GMID_COLUMNS):
        length = positive(fields[1], path, line)
        vgs = number(fields[2], path, line)
        figures = [positive(text, path, line) for text in fields[3:]]
        curves.setdefault((fields[0], length), []).append([vgs, *figures])

    usable = {}
    for key, rows in curves.items():
        curve = np.array(rows)
        if np.any(np.diff(curve[:, 0]) <= 0):
            raise SizerError(f"{path}: {key[0]} at {key[1]} um, VGS does not rise row by row")

        # Keep the rows below the top where gm/ID still rises as VGS falls
        gm_id = curve[:, 2]
        start = len(curve) - 1
        while start > 0 and gm_id[start - 1] > gm_id[start] * (1 + PLATEAU):
            start -= 1
        if start > len(curve) - 2:
            raise SizerError(f"{path}: {key[0]} at {key[1]} um, gm/ID does not fall with VGS at the top")
        usable[key] = curve[start:]
    return usable


def delay_table(folder, corner):
    path = Path(folder) / f"delay_{corner}.csv"
    rows = np.array([[positive(text, path, line) for text in fields]
                     for line, fields in read_csv(path, DELAY_COLUMNS)])
    widths, loads = np.unique(rows[:, 0]), np.unique(rows[:, 2])
    if len(widths) < 2 or len(loads) < 2 or len(rows) != len(widths) * len(loads):
        raise SizerError(f"{path}: rows do not form a grid of widths and loads")
    ratio = rows[:, 1] / rows[:, 0]
    if np.ptp(ratio) > 1e-6 * ratio[0]:
        raise SizerError(f"{path}: pfet to nfet width ratio is not the same on every row")

    rows = rows[np.lexsort((rows[:, 2], rows[:, 0]))]
    shape = (len(widths), len(loads))
    return {"path": path, "widths": widths, "loads": loads, "ratio": ratio[0],
            "rise": rows[:, 3].reshape(shape), "fall": rows[:, 4].reshape(shape),
            "input": rows[:, 5].reshape(shape).mean(axis=1)}


# ------------------------------------------------------------------------------
# Device at a gm/ID or a width
# ------------------------------------------------------------------------------
def between(values, place):
    return float(np.interp(place, np.arange(len(values)), values))


def place_of(values, target, what):
    if not values[0] <= target <= values[-1]:
        raise SizerError(f"{what} {target:g} is outside the table ({values[0]:.4g} to {values[-1]:.4g})")
    return float(np.interp(target, values, np.arange(len(values))))


def size_device(folder, corner, device, length_um, current_ua, gm_id=None, width_um=None):
    if (gm_id is None) == (width_um is None):
        raise SizerError("give exactly one of gm/ID and width")
    curves = gmid_table(folder, corner)
    if (device, length_um) not in curves:
        lengths = sorted(length for name, length in curves if name == device)
        raise SizerError(f"{device} at L = {length_um:g} um is not in the {corner} table "
                         f"(lengths {', '.join(f'{length:g}' for length in lengths) or 'none'})")
    vgs, id_ua_um, gm_id_curve, gds_id, cgg_ff_um, cdd_ff_um = curves[(device, length_um)].T

    # Current density is interpolated geometrically, everything else linearly
    if gm_id is not None:
        place = len(vgs) - 1 - place_of(gm_id_curve[::-1], gm_id, f"{device} L = {length_um:g} um, gm/ID")
    else:
        density = current_ua / width_um
        place = place_of(np.log(id_ua_um), math.log(density), f"{device} L = {length_um:g} um, log id/W")

    density = math.exp(between(np.log(id_ua_um), place))
    gm_over_id = between(gm_id_curve, place)
    width = current_ua / density
    gm_us = gm_over_id * current_ua
    cgg_ff = between(cgg_ff_um, place) * width
    return {"width_um":    width,
            "vgs_v":       between(vgs, place),
            "gm_id_per_v": gm_over_id,
            "id_ua_um":    density,
            "gm_us":       gm_us,
            "gain":        gm_over_id / between(gds_id, place),
            "ft_mhz":      gm_us / (2 * math.pi * cgg_ff) * 1e3,
            "cgg_ff":      cgg_ff,
            "cdd_ff":      between(cdd_ff_um, place) * width}


# ------------------------------------------------------------------------------
# Inverter stage
# ------------------------------------------------------------------------------
def check_width(table, width_n):
    widths = table["widths"]
    if not widths[0] <= width_n <= widths[-1]:
        raise SizerError(f"{table['path']}: nfet width {width_n:g} um is outside the table "
                         f"({widths[0]:g} to {widths[-1]:g} um)")


def check_load(table, load_ff):
    loads = table["loads"]
    if not loads[0] <= load_ff <= loads[-1]:
        raise SizerError(f"{table['path']}: load {load_ff:g} fF is outside the table "
                         f"({loads[0]:g} to {loads[-1]:g} fF)")


def edge_delay(table, edge, width_n, load_ff):
    # Linear in load at each width, then linear in 1/W across widths
    check_width(table, width_n)
    check_load(table, load_ff)
    per_width = [np.interp(load_ff, table["loads"], row) for row in table[edge]]
    return float(np.interp(1 / width_n, 1 / table["widths"][::-1], per_width[::-1]))


def stage_delay(table, width_n, width_p, load_ff):
    # Each edge is read at the width of the device that drives it, so a stage
    # with another pfet to nfet ratio than the table's is approximated.
    return {"rise_ps": edge_delay(table, "rise", width_p / table["ratio"], load_ff),
            "fall_ps": edge_delay(table, "fall", width_n, load_ff)}


def stage_input(table, width_n, width_p):
    equivalent = (width_n + width_p) / (1 + table["ratio"])
    check_width(table, equivalent)
    return float(np.interp(equivalent, table["widths"], table["input"]))


def stage_widths(table, delay_ps, load_ff):
    widths = table["widths"]
    worst = np.array([max(edge_delay(table, "rise", width, load_ff), edge_delay(table, "fall", width, load_ff))
                      for width in widths])
    if np.any(np.diff(worst) >= 0):
        raise SizerError(f"{table['path']}: delay at {load_ff:g} fF does not fall as the width grows")
    if not worst[-1] <= delay_ps <= worst[0]:
        raise SizerError(f"delay {delay_ps:g} ps at {load_ff:g} fF is outside the table "
                         f"({worst[-1]:.4g} to {worst[0]:.4g} ps)")
    width_n = 1 / float(np.interp(delay_ps, worst[::-1], 1 / widths[::-1]))
    width_p = width_n * table["ratio"]
    return {"width_n_um": width_n, "width_p_um": width_p, **stage_delay(table, width_n, width_p, load_ff),
            "input_ff": stage_input(table, width_n, width_p)}


def chain_delay(table, stages, load_ff):
    """Stages from the input, as (width_n, width_p); each drives the next."""
    loads = [stage_input(table, *stage) for stage in stages[1:]] + [load_ff]
    figures = [{"width_n_um": width_n, "width_p_um": width_p, "load_ff": load,
                **stage_delay(table, width_n, width_p, load)}
               for (width_n, width_p), load in zip(stages, loads)]

    # The output edge alternates back through the stages
    rising = falling = 0.0
    for index, stage in enumerate(reversed(figures)):
        rising += stage["rise_ps"] if index % 2 == 0 else stage["fall_ps"]
        falling += stage["fall_ps"] if index % 2 == 0 else stage["rise_ps"]
    return figures, {"output_rise_ps": rising, "output_fall_ps": falling}


# ------------------------------------------------------------------------------
# Command line
# ------------------------------------------------------------------------------
def print_columns(title, corners, columns):
    names = list(columns[0])
    print(title)
    print(f"  {'':<16}" + "".join(f"{corner:>12}" for corner in corners))
    for name in names:
        print(f"  {name:<16}" + "".join(f"{column[name]:>12.4g}" for column in columns))


def pair(text):
    try:
        width_n, width_p = (float(value) for value in text.split(","))
    except ValueError:
        raise argparse.ArgumentTypeError(f"{text!r} is not WN,WP in um")
    return width_n, width_p


def main(argv=None):
    parser = argparse.ArgumentParser(description="device and inverter sizing from the gm/ID and delay tables")
    parser.add_argument("--tables", type=Path, default=TABLES)
    parser.add_argument("--corner", action="append", help="corner name, repeatable (default tt)")
    commands = parser.add_subparsers(dest="command", required=True)

    device = commands.add_parser("device", help="width and figures of one device")
    device.add_argument("device", help="for example nfet_01v8, nfet_01v8_lvt, pfet_01v8")
    device.add_argument("--length-um", type=float, required=True)
    device.add_argument("--current-ua", type=float, required=True)
    choice = device.add_mutually_exclusive_group(required=True)
    choice.add_argument("--gm-id", type=float, help="gm/ID in 1/V")
    choice.add_argument("--width-um", type=float, help="figures of a device of this width")

    stage = commands.add_parser("stage", help="inverter widths for a delay, or delays for widths")
    stage.add_argument("--load-ff", type=float, required=True)
    choice = stage.add_mutually_exclusive_group(required=True)
    choice.add_argument("--delay-ps", type=float, help="worse of the two edges")
    choice.add_argument("--widths-um", type=pair, help="WN,WP")

    chain = commands.add_parser("chain", help="delays of a chain of inverters")
    chain.add_argument("--load-ff", type=float, required=True)
    chain.add_argument("stages", type=pair, nargs="+", help="WN,WP of each stage, from the input")

    arguments = parser.parse_args(argv)
    corners = arguments.corner or ["tt"]
    try:
        if arguments.command == "device":
            columns = [size_device(arguments.tables, corner, arguments.device, arguments.length_um,
                                   arguments.current_ua, arguments.gm_id, arguments.width_um)
                       for corner in corners]
            print_columns(f"{arguments.device}, L = {arguments.length_um:g} um, {arguments.current_ua:g} uA",
                          corners, columns)
        elif arguments.command == "stage" and arguments.delay_ps is not None:
            columns = [stage_widths(delay_table(arguments.tables, corner), arguments.delay_ps, arguments.load_ff)
                       for corner in corners]
            print_columns(f"inverter for {arguments.delay_ps:g} ps into {arguments.load_ff:g} fF",
                          corners, columns)
        elif arguments.command == "stage":
            columns = []
            for corner in corners:
                table = delay_table(arguments.tables, corner)
                columns.append({**stage_delay(table, *arguments.widths_um, arguments.load_ff),
                                "input_ff": stage_input(table, *arguments.widths_um)})
            width_n, width_p = arguments.widths_um
            print_columns(f"inverter {width_n:g}/{width_p:g} um into {arguments.load_ff:g} fF", corners, columns)
        else:
            results = [chain_delay(delay_table(arguments.tables, corner), arguments.stages, arguments.load_ff)
                       for corner in corners]
            for index, (width_n, width_p) in enumerate(arguments.stages):
                print_columns(f"stage {index + 1}, {width_n:g}/{width_p:g} um", corners,
                              [figures[index] for figures, _ in results])
            print_columns(f"chain into {arguments.load_ff:g} fF", corners, [totals for _, totals in results])
    except SizerError as error:
        print(f"sizer: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
