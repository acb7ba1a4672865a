# ==============================================================================
# plot.py                     converter waveform panels
# ==============================================================================
import argparse
import sys

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt

from kazbo.measure import MeasureError, read_waveform, require, resolve_window, window

PANELS = {
    "vout": (1.0, "VOUT (V)"),
    "lx":   (1.0, "LX (V)"),
    "il":   (1e3, "IL (mA)"),
    "vddc": (1.0, "VDDC (V)"),
}
DEFAULT_PANELS  = "vout,lx,il"
WIDTH_IN        = 10.0
PANEL_HEIGHT_IN = 2.2
MARGIN_IN       = 0.4
DPI             = 100


def panel_names(text):
    names = [name.strip() for name in text.split(",")]
    unknown = [name for name in names if name not in PANELS]
    if unknown:
        raise MeasureError(f"unknown panel {' '.join(unknown)} (panels: {' '.join(PANELS)})")
    repeated = sorted({name for name in names if names.count(name) > 1})
    if repeated:
        raise MeasureError(f"panel {' '.join(repeated)} is asked for more than once")
    return names


def draw(wave, out, names):
    height = MARGIN_IN + PANEL_HEIGHT_IN * len(names)
    figure, axes = plt.subplots(len(names), 1, sharex=True, squeeze=False, figsize=(WIDTH_IN, height), dpi=DPI)
    time_us = 1e6 * wave["time"]
    for axis, name in zip(axes[:, 0], names):
        scale, label = PANELS[name]
        axis.plot(time_us, scale * wave[name], linewidth=0.7)
        axis.set_ylabel(label)
        axis.grid(True, linewidth=0.3)
    axes[-1, 0].set_xlabel("time (us)")
    figure.tight_layout()
    figure.savefig(out, dpi=DPI)
    plt.close(figure)


def main(arguments=None):
    parser = argparse.ArgumentParser(prog="python3 -m kazbo.plot")
    parser.add_argument("file")
    parser.add_argument("out")
    parser.add_argument("--from", dest="start", type=float)
    parser.add_argument("--to", dest="stop", type=float)
    parser.add_argument("--panels", default=DEFAULT_PANELS)
    options = parser.parse_args(arguments)

    try:
        names = panel_names(options.panels)
        wave = read_waveform(options.file)
        require(wave, names, "the plot")
        start, stop = resolve_window(wave["time"], options.start, options.stop)
        draw(window(wave, start, stop), options.out, names)
    except MeasureError as error:
        print(f"kazbo.plot: {error}", file=sys.stderr)
        return 1
    except OSError as error:
        print(f"kazbo.plot: cannot write {options.out}: {error.strerror}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
