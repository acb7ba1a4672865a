# ==============================================================================
# test_sizer.py               sizer against hand-computed devices
# ==============================================================================
import math
import subprocess
import sys
from pathlib import Path

import pytest

from kazbo import sizer
from kazbo.sizer import SizerError

ROOT  = Path(__file__).resolve().parents[1]
CASES = Path(__file__).resolve().parent / "cases" / "sizer"


# ------------------------------------------------------------------------------
# Synthetic tables
# ------------------------------------------------------------------------------
# One nfet_01v8 curve at L = 1 um and tt. The other curves repeat it with the
# current density scaled, so a swapped device, length or corner gives another
# width. The first row sits on the weak-inversion plateau.
CURVE = [  # vgs_v, id_ua_um, gm_id_per_v, gds_id_per_v, cgg_ff_um, cdd_ff_um
    (0.1, 0.0001, 28.01, 0.20, 1.0, 0.5),
    (0.2, 0.001,  28.0,  0.20, 1.0, 0.5),
    (0.3, 0.01,   25.0,  0.20, 1.2, 0.5),
    (0.4, 0.1,    20.0,  0.16, 1.5, 0.5),
    (0.5, 1.0,    12.0,  0.10, 2.0, 0.6),
    (0.6, 4.0,     8.0,  0.08, 2.5, 0.7),
    (0.7, 10.0,    5.0,  0.08, 2.8, 0.8),
]

DENSITY = {  # corner, device, length: current density against the tt nfet at 1 um
    ("tt",      "nfet_01v8", 1.0): 1.0,
    ("tt",      "nfet_01v8", 2.0): 0.5,
    ("tt",      "pfet_01v8", 1.0): 0.25,
    ("ss_cold", "nfet_01v8", 1.0): 0.4,
    ("ff_hot",  "nfet_01v8", 1.0): 2.5,
}

# Delays in ps with the load in fF and the nfet width in um, bilinear in load
# and 1/W so the table interpolates them exactly. At ff_hot the fall is the
# worse edge, elsewhere the rise.
DELAY = {
    "tt":      (lambda load, width: 10 + 2.0 * load / width, lambda load, width: 8 + 1.5 * load / width),
    "ss_cold": (lambda load, width: 15 + 3.0 * load / width, lambda load, width: 12 + 2.0 * load / width),
    "ff_hot":  (lambda load, width: 5 + 1.0 * load / width,  lambda load, width: 6 + 2.0 * load / width),
}
WIDTHS = [1.0, 2.0, 4.0]
LOADS  = [5.0, 100.0]
INPUT_FF_UM = 3.8


def write_tables(folder):
    for corner in ("tt", "ss_cold", "ff_hot"):
        lines = [",".join(sizer.GMID_COLUMNS)]
        for (name, device, length), scale in DENSITY.items():
            if name == corner:
                lines += [f"{device},{length},{vgs},{density * scale},{gm_id},{gds_id},{cgg},{cdd}"
                          for vgs, density, gm_id, gds_id, cgg, cdd in CURVE]
        (folder / f"gmid_{corner}.csv").write_text("# synthetic\n" + "\n".join(lines) + "\n")

        rise, fall = DELAY[corner]
        lines = [",".join(sizer.DELAY_COLUMNS)]
        lines += [f"{width},{2 * width},{load},{rise(load, width)},{fall(load, width)},{INPUT_FF_UM * width}"
                  for width in WIDTHS for load in reversed(LOADS)]
        (folder / f"delay_{corner}.csv").write_text("\n".join(lines) + "\n")
    return folder


@pytest.fixture
def tables(tmp_path):
    return write_tables(tmp_path)


def run(*arguments):
    return subprocess.run([sys.executable, "-m", "kazbo.sizer", *map(str, arguments)],
                          cwd=ROOT, capture_output=True, text=True)


# ------------------------------------------------------------------------------
# Devices computed by hand
# ------------------------------------------------------------------------------
def test_weak_inversion_device(tables):
    # 1 uA at gm/ID = 25 is the row at 0.01 uA/um, so W = 1 / 0.01 = 100 um
    device = sizer.size_device(tables, "tt", "nfet_01v8", 1.0, 1.0, gm_id=25)
    assert device["width_um"] == pytest.approx(100.0, rel=1e-9)
    assert device["vgs_v"] == pytest.approx(0.3, rel=1e-9)
    assert device["id_ua_um"] == pytest.approx(0.01, rel=1e-9)
    assert device["gm_us"] == pytest.approx(25.0, rel=1e-9)
    assert device["gain"] == pytest.approx(25 / 0.2, rel=1e-9)
    assert device["cgg_ff"] == pytest.approx(120.0, rel=1e-9)
    assert device["cdd_ff"] == pytest.approx(50.0, rel=1e-9)
    # gm/W over 2 pi cgg/W: 25 * 0.01e-6 / (2 pi 1.2e-15) = 33.16 MHz
    assert device["ft_mhz"] == pytest.approx(25 * 0.01e-6 / (2 * math.pi * 1.2e-15) / 1e6, rel=1e-9)


def test_device_between_rows(tables):
    # gm/ID = 16 lies halfway between the rows at 0.4 V and 0.5 V, where the
    # density is the geometric mean sqrt(0.1 * 1.0)
    device = sizer.size_device(tables, "tt", "nfet_01v8", 1.0, 20.0, gm_id=16)
    assert device["vgs_v"] == pytest.approx(0.45, rel=1e-9)
    assert device["id_ua_um"] == pytest.approx(math.sqrt(0.1), rel=1e-9)
    assert device["width_um"] == pytest.approx(20 / math.sqrt(0.1), rel=1e-9)
    assert device["gain"] == pytest.approx(16 / 0.13, rel=1e-9)
    assert device["cgg_ff"] == pytest.approx(1.75 * 20 / math.sqrt(0.1), rel=1e-9)


def test_device_of_a_given_width(tables):
    # 20 uA in 200 um is 0.1 uA/um, the row at 0.4 V
    device = sizer.size_device(tables, "tt", "nfet_01v8", 1.0, 20.0, width_um=200)
    assert device["gm_id_per_v"] == pytest.approx(20.0, rel=1e-9)
    assert device["vgs_v"] == pytest.approx(0.4, rel=1e-9)
    assert device["width_um"] == pytest.approx(200.0, rel=1e-9)


@pytest.mark.parametrize("corner, device, length, width", [
    ("tt",      "nfet_01v8", 1.0, 100.0),
    ("tt",      "nfet_01v8", 2.0, 200.0),
    ("tt",      "pfet_01v8", 1.0, 400.0),
    ("ss_cold", "nfet_01v8", 1.0, 250.0),
    ("ff_hot",  "nfet_01v8", 1.0, 40.0),
])
def test_device_length_and_corner_are_the_ones_asked(tables, corner, device, length, width):
    result = sizer.size_device(tables, corner, device, length, 1.0, gm_id=25)
    assert result["width_um"] == pytest.approx(width, rel=1e-9)


@pytest.mark.parametrize("gm_id", [4.9, 28.005, 30.0])
def test_gm_id_outside_the_table_raises(tables, gm_id):
    # 28.005 lies on the plateau between the first two rows
    with pytest.raises(SizerError, match="outside the table"):
        sizer.size_device(tables, "tt", "nfet_01v8", 1.0, 1.0, gm_id=gm_id)


def test_width_outside_the_table_raises(tables):
    with pytest.raises(SizerError, match="outside the table"):
        sizer.size_device(tables, "tt", "nfet_01v8", 1.0, 1.0, width_um=1e5)


@pytest.mark.parametrize("device, length", [("nfet_01v8", 0.5), ("nfet_01v8_lvt", 1.0)])
def test_device_not_in_the_table_raises(tables, device, length):
    with pytest.raises(SizerError, match="not in the tt table"):
        sizer.size_device(tables, "tt", device, length, 1.0, gm_id=20)


@pytest.mark.parametrize("gm_id, width", [(None, None), (20, 100)])
def test_gm_id_and_width_exclusive(tables, gm_id, width):
    with pytest.raises(SizerError, match="exactly one"):
        sizer.size_device(tables, "tt", "nfet_01v8", 1.0, 1.0, gm_id=gm_id, width_um=width)


# ------------------------------------------------------------------------------
# Inverter stages computed by hand
# ------------------------------------------------------------------------------
def test_stage_on_a_table_width(tables):
    # rise 10 + 2 * 50 / W = 60 ps gives W = 2 um, fall 8 + 1.5 * 50 / 2
    stage = sizer.stage_widths(sizer.delay_table(tables, "tt"), 60, 50)
    assert stage["width_n_um"] == pytest.approx(2.0, rel=1e-9)
    assert stage["width_p_um"] == pytest.approx(4.0, rel=1e-9)
    assert stage["rise_ps"] == pytest.approx(60.0, rel=1e-9)
    assert stage["fall_ps"] == pytest.approx(45.5, rel=1e-9)
    assert stage["input_ff"] == pytest.approx(7.6, rel=1e-9)


def test_stage_between_table_widths(tables):
    # 10 + 2 * 84 / W = 66 ps gives W = 3 um
    stage = sizer.stage_widths(sizer.delay_table(tables, "tt"), 66, 84)
    assert stage["width_n_um"] == pytest.approx(3.0, rel=1e-9)
    assert stage["fall_ps"] == pytest.approx(8 + 1.5 * 84 / 3, rel=1e-9)
    assert stage["input_ff"] == pytest.approx(3 * INPUT_FF_UM, rel=1e-9)


@pytest.mark.parametrize("corner, width", [("ss_cold", 10 / 3), ("ff_hot", 2.0)])
def test_stage_corner_and_worse_edge(tables, corner, width):
    # ss_cold: rise 15 + 3 * 50 / W = 60 ps. ff_hot: the fall, 6 + 2 * 50 / W.
    stage = sizer.stage_widths(sizer.delay_table(tables, corner), 60 if corner == "ss_cold" else 56, 50)
    assert stage["width_n_um"] == pytest.approx(width, rel=1e-9)
    assert max(stage["rise_ps"], stage["fall_ps"]) == pytest.approx(60 if corner == "ss_cold" else 56, rel=1e-9)


def test_stage_edges_read_their_own_device(tables):
    # Ratio 2.5: the rise is read at 7.5 / 2 um of nfet, the fall at 3 um
    delays = sizer.stage_delay(sizer.delay_table(tables, "tt"), 3.0, 7.5, 84)
    assert delays["rise_ps"] == pytest.approx(10 + 2 * 84 / 3.75, rel=1e-9)
    assert delays["fall_ps"] == pytest.approx(8 + 1.5 * 84 / 3, rel=1e-9)


def test_chain(tables):
    # The first stage drives the second's 7.6 fF. The output rise is the last
    # rise after the first fall, and the other way round.
    figures, totals = sizer.chain_delay(sizer.delay_table(tables, "tt"), [(1, 2), (2, 4)], 50)
    assert figures[0]["load_ff"] == pytest.approx(7.6, rel=1e-9)
    assert figures[0]["rise_ps"] == pytest.approx(10 + 2 * 7.6, rel=1e-9)
    assert figures[0]["fall_ps"] == pytest.approx(8 + 1.5 * 7.6, rel=1e-9)
    assert totals["output_rise_ps"] == pytest.approx(60 + 19.4, rel=1e-9)
    assert totals["output_fall_ps"] == pytest.approx(45.5 + 25.2, rel=1e-9)


@pytest.mark.parametrize("delay, load", [(20, 50), (300, 50), (60, 2), (60, 200)])
def test_stage_outside_the_table_raises(tables, delay, load):
    with pytest.raises(SizerError, match="outside the table"):
        sizer.stage_widths(sizer.delay_table(tables, "tt"), delay, load)


def test_stage_width_outside_the_table_raises(tables):
    with pytest.raises(SizerError, match="outside the table"):
        sizer.stage_delay(sizer.delay_table(tables, "tt"), 0.5, 1.0, 50)


# ------------------------------------------------------------------------------
# Missing and garbled tables
# ------------------------------------------------------------------------------
def test_missing_table_raises(tmp_path):
    with pytest.raises(SizerError, match="no such table"):
        sizer.gmid_table(tmp_path, "tt")
    with pytest.raises(SizerError, match="no such table"):
        sizer.delay_table(tmp_path, "tt")


@pytest.mark.parametrize("case, words", [
    ("not_a_number", "'2O' is not a number"),
    ("short_line",   "line 3 has 7 fields"),
    ("wrong_header", "header is not"),
    ("vgs_falls",    "VGS does not rise"),
    ("no_current",   "'0' is not positive"),
    ("header_only",  "no rows"),
])
def test_garbled_gm_id_table_raises(case, words):
    with pytest.raises(SizerError, match=words):
        sizer.gmid_table(CASES / case, "tt")


@pytest.mark.parametrize("case, words", [
    ("delay_hole",         "do not form a grid"),
    ("delay_ratio",        "ratio is not the same"),
    ("delay_not_a_number", "'n/a' is not a number"),
])
def test_garbled_delay_table_raises(case, words):
    with pytest.raises(SizerError, match=words):
        sizer.delay_table(CASES / case, "tt")


# ------------------------------------------------------------------------------
# Command line
# ------------------------------------------------------------------------------
def test_command_prints_the_width(tables):
    result = run("--tables", tables, "--corner", "tt", "--corner", "ss_cold",
                 "device", "nfet_01v8", "--length-um", 1, "--current-ua", 1, "--gm-id", 25)
    assert result.returncode == 0, result.stderr
    rows = {line.split()[0]: line.split()[1:] for line in result.stdout.splitlines()[2:]}
    assert [float(value) for value in rows["width_um"]] == pytest.approx([100.0, 250.0], rel=1e-3)


@pytest.mark.parametrize("arguments, words", [
    (["device", "nfet_01v8", "--length-um", 1, "--current-ua", 1, "--gm-id", 40], "outside the table"),
    (["--corner", "nokit", "device", "nfet_01v8", "--length-um", 1, "--current-ua", 1, "--gm-id", 20],
     "no such table"),
    (["stage", "--load-ff", 50, "--delay-ps", 20], "outside the table"),
])
def test_command_fails_clearly(tables, arguments, words):
    result = run("--tables", tables, *arguments)
    assert result.returncode != 0
    assert result.stdout == ""
    assert words in result.stderr
