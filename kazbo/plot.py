# ==============================================================================
# plot.py                     converter waveform panels
# ==============================================================================
import argparse
import sys

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt

from kazbo.measure import MeasureError, read_waveform, require, resolve_window, window

PANELS = [
    ("vout", 1.0, "VOUT (V)"),
    ("lx",   1.0, "LX (V)"),
    ("il",   1e3, "IL (mA)"),
]


def draw(wave, out):
    figure, axes = plt.subplots(len(PANELS), 1, sharex=True, figsize=(10, 7), dpi=100)
    time_us = 1e6 * wave["time"]
    for axis, (name, scale, label) in zip(axes, PANELS):
        axis.plot(time_us, scale * wave[name], linewidth=0.7)
        axis.set_ylabel(label)
        axis.grid(True, linewidth=0.3)
    axes[-1].set_xlabel("time (us)")
    figure.tight_layout()
    figure.savefig(out, dpi=100)
    plt.close(figure)


def main(arguments=None):
    parser = argparse.ArgumentParser(prog="python3 -m kazbo.plot")
    parser.add_argument("file")
    parser.add_argument("out")
    parser.add_argument("--from", dest="start", type=float)
    parser.add_argument("--to", dest="stop", type=float)
    options = parser.parse_args(arguments)

    try:
        wave = read_waveform(options.file)
        require(wave, [name for name, _, _ in PANELS], "the plot")
        start, stop = resolve_window(wave["time"], options.start, options.stop)
        draw(window(wave, start, stop), options.out)
    except MeasureError as error:
        print(f"kazbo.plot: {error}", file=sys.stderr)
        return 1
    except OSError as error:
        print(f"kazbo.plot: cannot write {options.out}: {error.strerror}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
