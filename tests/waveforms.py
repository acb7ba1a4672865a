# ==============================================================================
# waveforms.py              waveform files for the tests
# ==============================================================================
import numpy as np


def write_columns(path, columns, digits=14):
    names = list(columns)
    table = np.column_stack([columns[name] for name in names])
    width = digits + 7
    with open(path, "w") as handle:
        handle.write("".join(f" {name:<{width - 6}}" for name in names) + "\n")
        for row in table:
            handle.write("".join(f" {value:.{digits}e}" for value in row) + " \n")
    return path
