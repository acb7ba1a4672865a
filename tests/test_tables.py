# ==============================================================================
# test_tables.py              table figures from synthetic ngspice output
# ==============================================================================
import numpy as np
import pytest

from waveforms import write_columns
from kazbo import tables
from kazbo.tables import TableError

NS = 1e-9


def write_wrdata(path, columns):
    return write_columns(path, columns, digits=7)


# ------------------------------------------------------------------------------
# Deck
# ------------------------------------------------------------------------------
def test_deck_holds_every_device_and_stage():
    deck = tables.DECK.read_text()
    found = {(model, length) for _, model, width, length in tables.devices(deck)}
    assert found == {(model, length) for model in ("nfet_01v8", "pfet_01v8") for length in (0.15, 0.5, 1, 2, 4)} \
        | {("nfet_01v8_lvt", length) for length in (0.35, 0.5, 1, 2, 4)}
    assert all(width == 5 for _, _, width, _ in tables.devices(deck))
    stages = tables.stages(deck)
    assert len(stages) == 30
    assert {(width, load) for *_, width, load in stages} == \
        {(width, load) for width in (0.42, 1, 2, 4, 8, 16) for load in (5, 20, 50, 150, 300)}


# ------------------------------------------------------------------------------
# gm/ID rows
# ------------------------------------------------------------------------------
def device_columns(name, model, current, scale=1.0):
    vector = f"@m.{name}.msky130_fd_pr__{model}"
    return {f"{vector}[id]":    current,
            f"{vector}[gm]":    np.abs(current) * 10 * scale,
            f"{vector}[gds]":   np.abs(current) * 0.1,
            f"{vector}[cgg]":   np.full(3, 4e-15),
            f"{vector}[cgso]":  np.full(3, 0.5e-15),
            f"{vector}[cgdo]":  np.full(3, 0.5e-15),
            f"{vector}[cgbo]":  np.full(3, 0.0),
            f"{vector}[cdd]":   np.full(3, 0.1e-15),
            f"{vector}[capbd]": np.full(3, 1.9e-15)}


def test_gm_id_rows(tmp_path):
    # 5 um wide: 5 uA is 1 uA/um, gate 5 fF is 1 fF/um, drain 2.5 fF is 0.5 fF/um
    current = np.array([5e-8, 5e-7, 5e-6])
    path = write_wrdata(tmp_path / "gmid.txt", {"v-sweep": np.array([0.0, 0.4, 0.8]),
                                                **device_columns("xn100", "nfet_01v8", current),
                                                **device_columns("xp100", "pfet_01v8", -current, 2.0)})
    rows = tables.gmid_rows(path, [("xn100", "nfet_01v8", 5.0, 1.0), ("xp100", "pfet_01v8", 5.0, 1.0)])
    assert len(rows) == 6
    assert rows[2] == ["nfet_01v8", 1.0, 0.8, pytest.approx(1.0), pytest.approx(10.0), pytest.approx(0.1),
                       pytest.approx(1.0), pytest.approx(0.5)]
    assert rows[5][:5] == ["pfet_01v8", 1.0, 0.8, pytest.approx(1.0), pytest.approx(20.0)]


def test_gm_id_rows_without_current_raise(tmp_path):
    path = write_wrdata(tmp_path / "gmid.txt", {"v-sweep": np.array([0.0, 0.4, 0.8]),
                                                **device_columns("xn100", "nfet_01v8", np.array([0, 5e-7, 5e-6]))})
    with pytest.raises(TableError, match="no current"):
        tables.gmid_rows(path, [("xn100", "nfet_01v8", 5.0, 1.0)])


def test_gm_id_rows_missing_vector_raise(tmp_path):
    path = write_wrdata(tmp_path / "gmid.txt", {"v-sweep": np.array([0.0, 0.4, 0.8]),
                                                **device_columns("xn100", "nfet_01v8", np.full(3, 5e-6))})
    with pytest.raises(TableError, match=r"no vector @m.xn200"):
        tables.gmid_rows(path, [("xn200", "nfet_01v8", 5.0, 2.0)])


# ------------------------------------------------------------------------------
# Delay rows
# ------------------------------------------------------------------------------
def edges(out_rise=(0.6, 0.8), out_fall=(10.7, 10.74), out_high=1.8):
    # The input falls through 0.9 V at 0.55 ns and rises through it at 10.65 ns
    time = np.array([0, 0.5, 0.55, 0.6, 0.8, 10.5, 10.6, 10.65, 10.7, 10.74, 20.5]) * NS
    wave_in = np.interp(time, np.array([0, 0.5, 0.6, 10.6, 10.7, 20.5]) * NS, [1.8, 1.8, 0, 0, 1.8, 1.8])
    wave_out = np.interp(time, np.array([0, *out_rise, *out_fall, 20.5]) * NS,
                         [0, 0, out_high, out_high, 0, 0])

    # Triangles 0.1 ns wide: 1.8 fC out of the input, then 3.6 fC into it
    current = np.zeros(len(time))
    current[2] = -36e-6
    current[7] = 72e-6
    return time, wave_in, wave_out, current


def delay_file(path, *arguments, **keywords):
    time, wave_in, wave_out, current = edges(*arguments, **keywords)
    return write_wrdata(path, {"time": time, "in01": wave_in, "out01": wave_out,
                               "v.xd01.vsense#branch": current})


STAGE = [("xd01", "in01", "out01", 2.0, 50.0)]


def test_delay_rows(tmp_path):
    # Rise: 0.55 ns to 0.7 ns. Fall: 10.65 ns to 10.72 ns.
    rows = tables.delay_rows(delay_file(tmp_path / "delay.txt"), STAGE)
    width_n, width_p, load, rise, fall, input_ff = rows[0]
    assert (width_n, width_p, load) == (2.0, 4.0, 50.0)
    assert rise == pytest.approx(150.0, abs=1e-6)
    assert fall == pytest.approx(70.0, abs=1e-6)
    assert input_ff == pytest.approx((1.8 + 3.6) / 2 / 1.8, rel=1e-6)


def test_delay_not_settled_raises(tmp_path):
    with pytest.raises(TableError, match="not settled"):
        tables.delay_rows(delay_file(tmp_path / "delay.txt", out_high=1.5), STAGE)


def test_delay_without_edge_raises(tmp_path):
    time, wave_in, wave_out, current = edges()
    path = write_wrdata(tmp_path / "delay.txt", {"time": time, "in01": np.full(len(time), 1.8),
                                                 "out01": wave_out, "v.xd01.vsense#branch": current})
    with pytest.raises(TableError, match="in01 never crosses"):
        tables.delay_rows(path, STAGE)


# ------------------------------------------------------------------------------
# Garbled and missing output
# ------------------------------------------------------------------------------
@pytest.mark.parametrize("text, words", [
    ("",                                      "no data"),
    (" time in01\n",                          "no data"),
    (" time in01\n 0 1.8\n 1e-9\n",           "line 3 has 1 fields"),
    (" time in01\n 0 1.8\n 1e-9 nan\n",       "not finite"),
    (" time in01\n 0 1.8\n 1e-9 1.8x\n",      "not numeric"),
])
def test_garbled_output_raises(tmp_path, text, words):
    path = tmp_path / "delay.txt"
    path.write_text(text)
    with pytest.raises(TableError, match=words):
        tables.read_wrdata(path)


def test_missing_output_raises(tmp_path):
    with pytest.raises(TableError, match="not written"):
        tables.read_wrdata(tmp_path / "gmid.txt")


LIBRARY = """* made-up kit
.lib tt
.param MC_MM_SWITCH=0
.include continuous/parameters_fet_tt.spice
.include continuous/parameters_res_nom.spice
.include continuous/models_global.spice
.include continuous/models_fet.spice
.include continuous/models_bjt.spice
.include corners/tt.spice
.endl tt

.lib ss
.param MC_MM_SWITCH=0
.include continuous/parameters_fet_ss.spice
.include continuous/models_global.spice
.endl ss
"""


def fake_kit(folder, monkeypatch):
    library = folder / "nokit" / "sky130A" / "libs.tech" / "combined" / "sky130.lib.spice"
    library.parent.mkdir(parents=True)
    library.write_text(LIBRARY)
    monkeypatch.setenv("PDK_ROOT", str(folder / "nokit"))
    return library.parent


def test_fet_models_keep_the_fet_part_of_the_section(tmp_path, monkeypatch):
    combined = fake_kit(tmp_path, monkeypatch)
    assert tables.fet_models("tt") == [".param MC_MM_SWITCH=0",
                                       f".include {combined}/continuous/parameters_fet_tt.spice",
                                       f".include {combined}/continuous/parameters_res_nom.spice",
                                       f".include {combined}/continuous/models_global.spice",
                                       f".include {combined}/continuous/models_fet.spice"]


@pytest.mark.parametrize("process, words", [("ss", "does not include models_fet.spice"), ("ff", "no section ff")])
def test_fet_models_incomplete_section_raises(tmp_path, monkeypatch, process, words):
    fake_kit(tmp_path, monkeypatch)
    with pytest.raises(TableError, match=words):
        tables.fet_models(process)


def test_missing_simulator_raises(tmp_path, monkeypatch):
    fake_kit(tmp_path, monkeypatch)
    monkeypatch.setenv("PATH", str(tmp_path))
    with pytest.raises(TableError, match="ngspice not found"):
        tables.simulate(tmp_path / "run", "tt", 27)


def test_missing_kit_raises(tmp_path, monkeypatch):
    monkeypatch.setenv("PDK_ROOT", str(tmp_path / "nokit"))
    with pytest.raises(TableError, match="no such model library"):
        tables.fet_models("tt")
