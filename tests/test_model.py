# ==============================================================================
# test_model.py               model parameters, deck composition, model runs
# ==============================================================================
import math
import shutil
from pathlib import Path

import numpy as np
import pytest

from kazbo import deck, measure, model, params
from kazbo.deck import DeckError
from kazbo.model import ModelError
from kazbo.params import ParameterError

ROOT  = Path(__file__).resolve().parents[1]
CASES = Path(__file__).resolve().parent / "cases" / "model"

NS = 1e-9
US = 1e-6


# ------------------------------------------------------------------------------
# SPICE values and testbench parts
# ------------------------------------------------------------------------------
@pytest.mark.parametrize("text, value", [
    ("100n", 100e-9), ("3.14", 3.14), ("0.2p", 0.2e-12), ("1u", 1e-6), ("2meg", 2e6),
    ("10k", 1e4), ("1e-3", 1e-3), ("47nF", 47e-9), ("-5m", -5e-3), (".5", 0.5),
])
def test_spice_number(text, value):
    assert params.spice_number(text) == pytest.approx(value, rel=1e-12)


@pytest.mark.parametrize("text", ["abc", "1.2.3", "", "n5", "{vdd}"])
def test_spice_number_garbled(text):
    with pytest.raises(ParameterError):
        params.spice_number(text)


def test_bench_parts_known_values():
    env = CASES / "bench_env.spice"
    assert params.element_value(env, "rteg") == pytest.approx(2.5)
    assert params.element_value(env, "cteg") == pytest.approx(47e-9)
    assert params.element_value(env, "rind") == pytest.approx(1.5e6)
    assert params.element_value(env, "cout") == pytest.approx(2.2e-9)
    assert params.initial_vout(env) == pytest.approx(1.81)
    given = params.deck_params(env)
    assert given["teg"] == pytest.approx(0.075) and given["iload"] == pytest.approx(5e-6)
    assert "kick" not in given


def test_clock_from_pulse():
    timing = params.clock(CASES / "bench_env.spice")
    assert timing["clock_period"] == pytest.approx(500 * NS)
    assert timing["clock_rise"] == pytest.approx(102 * NS)
    assert timing["clock_high"] == pytest.approx(249 * NS)


def test_missing_element_fails():
    with pytest.raises(ParameterError, match="no element lnone"):
        params.element_value(CASES / "bench_env.spice", "lnone")
    with pytest.raises(ParameterError, match="no element vnone"):
        params.clock(CASES / "bench_env.spice", "vnone")


def test_lx_wire_sums_loads_to_ground_only():
    assert params.lx_wire(CASES / "top_loads.spice") == pytest.approx(0.2e-12)


def test_project_environment():
    values = params.environment("benches/heavy.sp")
    assert values["r_teg"] == pytest.approx(2.0)
    assert values["c_teg"] == pytest.approx(100e-9)
    assert values["l_ind"] == pytest.approx(10e-6)
    assert values["r_ind"] == pytest.approx(3.14)
    assert values["c_out"] == pytest.approx(1e-9)
    assert values["teg"] == pytest.approx(0.1)
    assert values["load"] == pytest.approx(20e-6)
    assert values["clock_period"] == pytest.approx(1 * US)
    assert values["clock_high"] == pytest.approx(500 * NS)


# ------------------------------------------------------------------------------
# Block figures to model parameters
# ------------------------------------------------------------------------------
def block_figures():
    return {
        "r_ls_ohm": 1.2, "r_hs_ohm": 40.0, "off_10u_v": 0.45, "off_100u_v": 0.56, "off_1m_v": 0.72,
        "off_3m_v": 0.85, "off_6m_v": 0.90, "below_10u_v": 0.33, "below_100u_v": 0.41, "below_1m_v": 0.50,
        "c_lx_1_pf": 0.51, "c_lx_2_pf": 0.46, "c_lx_3_pf": 0.44, "c_lx_4_pf": 0.42, "ls_on_ns": 0.39,
        "ls_off_ns": 0.32, "ls_gate_pj": 7.2, "arm_ns": 0.18, "on_ns": 1.5, "blank_ns": 9.6, "off_ns": 1.3,
        "command_ns": 0.6, "driver_off_ns": 0.4, "zcd_trip_ua": 1200.0, "zcd_delay_ns": 4.4,
        "expire_ns": 110.0, "core_on_ua": 25.0, "core_lx_ua": 24.0, "core_phase_pc": 1.6,
        "stop_high_v": 1.80, "stop_low_v": 1.79, "hysteresis_mv": 10.0, "stop_rise_ns": 116.0,
        "stop_fall_ns": 830.0, "control_ua": 1.7,
    }


def test_model_parameters_units():
    values = params.model_parameters(block_figures())
    assert values["r_ls"] == pytest.approx(1.2)
    assert values["ls_gate_energy"] == pytest.approx(7.2e-12)
    assert values["trip_current"] == pytest.approx(1.2e-3)
    assert values["detector_delay"] == pytest.approx(4.4e-9)
    assert values["expire_delay"] == pytest.approx(110e-9)
    assert values["core_phase_charge"] == pytest.approx(1.6e-12)
    assert values["control_current"] == pytest.approx(1.7e-6)
    assert values["c_lx1"] == pytest.approx(0.51e-12) and values["c_lx4"] == pytest.approx(0.42e-12)
    assert [values[f"off_i{k}"] for k in range(1, 6)] == pytest.approx([1e-5, 1e-4, 1e-3, 3e-3, 6e-3])
    assert [values[f"off_v{k}"] for k in range(1, 6)] == pytest.approx([0.45, 0.56, 0.72, 0.85, 0.90])
    assert [values[f"below_v{k}"] for k in range(1, 4)] == pytest.approx([0.33, 0.41, 0.50])
    assert values["oneshot_delay"] == 0.0


@pytest.mark.parametrize("name, value", [
    ("r_hs_ohm", -40.0), ("zcd_delay_ns", 0.0), ("control_ua", math.nan), ("c_lx_2_pf", math.inf),
])
def test_model_parameters_reject_bad_figures(name, value):
    figures = block_figures()
    figures[name] = value
    with pytest.raises(ParameterError, match=name):
        params.model_parameters(figures)


@pytest.mark.parametrize("high, low", [(1.79, 1.80), (1.80, 1.80)])
def test_thresholds_must_open_a_window(high, low):
    figures = block_figures()
    figures["stop_high_v"], figures["stop_low_v"] = high, low
    with pytest.raises(ParameterError, match="upper threshold"):
        params.model_parameters(figures)


@pytest.mark.parametrize("first, second", [("off_1m_v", "off_3m_v"), ("below_10u_v", "below_1m_v")])
def test_curves_must_rise(first, second):
    figures = block_figures()
    figures[first], figures[second] = figures[second], figures[first]
    with pytest.raises(ParameterError, match="does not rise"):
        params.model_parameters(figures)


def test_oneshot_delay_counts_from_hs_on():
    # command 0.6 + one-shot 14.0 + driver 0.4 - trip path 1.3
    assert params.oneshot_delay(block_figures(), 14.0) == pytest.approx(13.7e-9)
    for bad in (0.0, -3.0, math.nan):
        with pytest.raises(ParameterError):
            params.oneshot_delay(block_figures(), bad)


# ------------------------------------------------------------------------------
# Deck composition and printed figures
# ------------------------------------------------------------------------------
def site_for(tmp_path):
    header = tmp_path / "header.spice"
    header.write_text(".param vdd=1.1\n")
    netlist = tmp_path / "cells.spice"
    shutil.copy(CASES / "deck_cells.spice", netlist)
    return {"header": header, "netlist": netlist, "dir": tmp_path, "name": "ss_cold", "vdd": 1.1}


def test_compose_drops_models_and_listed_cells(tmp_path):
    site = site_for(tmp_path)
    text = deck.compose(CASES / "deck_main.sp", site, {"held": 1.75})
    lines = text.splitlines()
    assert lines[0] == "Composition test deck"
    assert lines[1] == f".include {site['header']}" and lines[2] == f".include {site['netlist']}"
    assert ".lib" not in text
    assert "5k" not in text and "7k" in text
    assert lines[-3:] == [".param vdd=1.1", ".param held=1.75", ".end"]


def test_compose_fills_the_corner_names(tmp_path):
    site = site_for(tmp_path)
    deck_path = tmp_path / "named.sp"
    deck_path.write_text("Named deck\n.include $SIGNOFF_HEADER\n.include $SIGNOFF_NETLIST\n.end\n")
    text = deck.compose(deck_path, site)
    assert "$SIGNOFF" not in text
    assert text.count(str(site["netlist"])) == 1


def test_compose_without_end_fails(tmp_path):
    with pytest.raises(DeckError, match="no .end"):
        deck.compose(CASES / "deck_no_end.sp", site_for(tmp_path))


def test_compose_missing_include_fails(tmp_path):
    deck_path = tmp_path / "broken.sp"
    deck_path.write_text("Broken deck\n.include nowhere.spice\n.end\n")
    with pytest.raises(DeckError, match="not found"):
        deck.compose(deck_path, site_for(tmp_path))


def test_figures_from_a_log():
    log = (CASES / "log_figures.txt").read_text()
    found = deck.figures(log, ["r_ls_ohm", "arm_ns", "stop_high_v"])
    assert found == {"r_ls_ohm": pytest.approx(1.204515), "arm_ns": pytest.approx(0.17831),
                     "stop_high_v": pytest.approx(1.800387)}


def test_figures_missing_or_garbled_fail():
    log = (CASES / "log_figures.txt").read_text()
    with pytest.raises(DeckError, match="no figure expire_ns"):
        deck.figures(log, ["r_ls_ohm", "expire_ns"])
    with pytest.raises(DeckError, match="not a number"):
        deck.figures((CASES / "log_garbled.txt").read_text(), ["r_ls_ohm", "arm_ns"])


def test_corner_needs_signoff(monkeypatch):
    monkeypatch.delenv("SIGNOFF_HEADER", raising=False)
    with pytest.raises(DeckError, match="SIGNOFF_HEADER"):
        deck.corner()


# ------------------------------------------------------------------------------
# Agreement figure
# ------------------------------------------------------------------------------
@pytest.mark.parametrize("model_pct, transistor_pct", [(61.5, 59.0), (59.0, 61.5)])
def test_error_is_absolute_in_both_orders(model_pct, transistor_pct):
    assert model.error_pts(model_pct, transistor_pct) == pytest.approx(2.5)


def test_error_of_a_missing_figure_fails():
    with pytest.raises(ModelError):
        model.error_pts(math.nan, 60.0)


# ------------------------------------------------------------------------------
# Model runs
# ------------------------------------------------------------------------------
def model_values(**changes):
    values = params.model_parameters(block_figures())
    values.update(params.environment("benches/heavy.sp"))
    values["run_time"] = 3 * US
    values.update(changes)
    return values


@pytest.fixture(scope="module")
def image(tmp_path_factory):
    return model.build(tmp_path_factory.mktemp("model"))


def test_low_side_ramp_follows_the_inductor(image, tmp_path):
    # One cycle from 100 mV: the peak is the RL rise over the clock's high
    # phase, from the TEG node less its sag across 2 ohm.
    wave_path = tmp_path / "wave.txt"
    model.run(image, model_values(), wave_path)
    wave = measure.read_waveform(wave_path)
    resistance = 3.14 + 1.2
    rise = (0.1 / resistance) * (1 - np.exp(-500 * NS * resistance / 10e-6))
    peak = float(np.max(wave["il"]))
    assert peak == pytest.approx(rise, rel=0.04)
    assert peak < 0.98 * rise


def test_oneshot_gate_time(image, tmp_path):
    # The gate is on from the drive delay after arming to the one-shot delay
    # plus the trip path's delay.
    wave_path = tmp_path / "wave.txt"
    model.run(image, model_values(oneshot_delay=12 * NS), wave_path)
    wave = measure.read_waveform(wave_path)
    ons = measure.turn_ons(wave["time"], wave["hsg"], wave["vout"])
    offs = measure.turn_offs(wave["time"], wave["hsg"], wave["vout"])
    assert len(ons) >= 1 and len(offs) >= 1
    assert (offs[0] - ons[0]) == pytest.approx((12 + 1.3 - 1.5) * NS, abs=0.06 * NS)


def test_missing_parameter_fails(image, tmp_path):
    values = model_values()
    del values["trip_current"]
    with pytest.raises(ModelError, match="trip_current"):
        model.run(image, values, tmp_path / "wave.txt")
