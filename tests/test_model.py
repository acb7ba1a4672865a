# ==============================================================================
# test_model.py               model parameters, deck composition, model runs
# ==============================================================================
import math
import shutil
from pathlib import Path

import numpy as np
import pytest

from kazbo import deck, measure, model, params, sweep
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
        "burst_end_pc": 1.3, "stop_high_v": 1.80, "stop_low_v": 1.79, "hysteresis_mv": 10.0,
        "stop_rise_ns": 116.0, "stop_fall_ns": 830.0, "assert_pc": 0.4, "release_fast_pc": 1.4,
        "release_fast_mv_us": 20.0, "release_slow_pc": 3.1, "release_slow_mv_us": 5.0, "control_ua": 1.7,
    }


def test_model_parameters_units():
    values = params.model_parameters(block_figures())
    assert values["r_ls"] == pytest.approx(1.2)
    assert values["ls_gate_charge"] == pytest.approx(4.0e-12)
    assert values["trip_current"] == pytest.approx(1.2e-3)
    assert values["detector_delay"] == pytest.approx(4.4e-9)
    assert values["expire_delay"] == pytest.approx(110e-9)
    assert values["core_phase_charge"] == pytest.approx(1.6e-12)
    assert values["control_current"] == pytest.approx(1.7e-6)
    assert values["burst_end_charge"] == pytest.approx(1.3e-12)
    assert values["release_slow"] == pytest.approx(3.1e-12)
    assert values["release_fast_rate"] == pytest.approx(20e3)
    assert values["release_slow_rate"] == pytest.approx(5e3)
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


@pytest.mark.parametrize("fast, slow", [(5.0, 20.0), (5.0, 5.0)])
def test_release_ramps_must_differ(fast, slow):
    figures = block_figures()
    figures["release_fast_mv_us"], figures["release_slow_mv_us"] = fast, slow
    with pytest.raises(ParameterError, match="release ramp"):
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


def test_run_prints_the_corner_figure(tmp_path):
    # 1.1 V over 3 k and 1 k
    site = site_for(tmp_path)
    found = deck.run(CASES / "divider.sp", site, tmp_path / "run", ["mid_v"])
    assert found["mid_v"] == pytest.approx(0.275, abs=1e-6)
    assert (tmp_path / "run" / "run.log").is_file()


def test_run_without_the_figure_fails(tmp_path):
    with pytest.raises(DeckError, match="no figure other_v"):
        deck.run(CASES / "divider.sp", site_for(tmp_path), tmp_path / "run", ["other_v"])


def test_run_of_a_broken_deck_fails(tmp_path):
    with pytest.raises(DeckError):
        deck.run(CASES / "broken.sp", site_for(tmp_path), tmp_path / "run", ["mid_v"])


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


# ------------------------------------------------------------------------------
# Current at the gate's turn-off edge
# ------------------------------------------------------------------------------
def cycle_wave(edges_ns, peak=4.0e-3, fall=0.175e-3 / NS):
    # Cycles of 1 us: the current rises for 500 ns to the peak, falls at the
    # given slope and stays at zero. The gate is low from 501 ns to each
    # cycle's edge.
    time = np.union1d(np.linspace(0, len(edges_ns) * US, 20001),
                      [k * US + edge * NS for k, edge in enumerate(edges_ns)])
    il = np.zeros_like(time)
    hsg = np.full_like(time, 1.8)
    for k, edge in enumerate(edges_ns):
        phase = time - k * US
        rising = (phase >= 0) & (phase < 500 * NS)
        il[rising] = peak * phase[rising] / (500 * NS)
        falling = (phase >= 500 * NS) & (phase < 1 * US)
        il[falling] = np.maximum(peak - fall * (phase[falling] - 500 * NS), -1e-3)
        hsg[(phase >= 501 * NS) & (phase < edge * NS)] = 0.0
    return time, hsg, np.full_like(time, 1.8), il


def test_edge_currents_known_answer():
    # The gate edge falls between two samples, which costs up to one sample
    # of 150 ps on the slope.
    time, hsg, vout, il = cycle_wave([520.0, 526.0, 510.0])
    shares, currents = model.edge_currents(time, hsg, vout, il, 0, 3 * US)
    expected = np.array([4.0e-3 - 0.175e-3 * 20, 4.0e-3 - 0.175e-3 * 26, 4.0e-3 - 0.175e-3 * 10])
    assert currents == pytest.approx(expected, abs=30e-6)
    assert shares == pytest.approx(100 * expected / 4.0e-3, abs=0.75)
    assert shares[1] < 0 < shares[0]


def test_efficiency_between_turn_offs():
    # 0.1 V and 5 mA from the TEG over 2 us give 1 nJ. The load takes
    # 1.8 V at 100 uA, 360 pJ, and the capacitor gains 1.8 V * 10 mV * 1 nF
    # plus half of 1 nF * (10 mV)^2.
    time = np.linspace(0, 4 * US, 4001)
    vout = 1.8 + 0.01 * time / (4 * US)
    values = dict(vteg=np.full_like(time, 0.1), il=np.full_like(time, 5e-3), vout=vout,
                  iload=np.full_like(time, 100e-6))
    first, last = 1 * US, 3 * US
    load = 100e-6 * (1.8 + 0.01 * 2 / 4) * 2 * US
    capacitor = 0.5 * 1e-9 * ((1.8 + 0.0075) ** 2 - (1.8 + 0.0025) ** 2)
    assert model.efficiency_between(time, first=first, last=last, **values) == \
        pytest.approx(100 * (load + capacitor) / 1e-9, rel=1e-6)
    with pytest.raises(measure.MeasureError, match="empty"):
        model.efficiency_between(time, first=last, last=first, **values)
    values["il"] = -values["il"]
    with pytest.raises(measure.MeasureError, match="no energy"):
        model.efficiency_between(time, first=first, last=last, **values)


def test_edge_currents_without_an_edge_fail():
    time, hsg, vout, il = cycle_wave([520.0])
    with pytest.raises(measure.MeasureError, match="no high-side turn-off"):
        model.edge_currents(time, np.full_like(time, 1.8), vout, il, 0, 1 * US)


@pytest.mark.parametrize("shares, currents, text", [
    ([5.2, 5.4], [0.21, 0.22], ("+5", "+0.21 to +0.22")),
    ([-12.0, 3.0], [-0.3, 0.07], ("-12 to +3", "-0.30 to +0.07")),
    ([3.0, -12.0], [0.07, -0.3], ("+3 to -12", "+0.07 to -0.30")),
])
def test_turn_off_text(shares, currents, text):
    assert sweep.turn_off_text({"edge_share_pct": shares, "edge_current_ma": currents}) == text


def test_report_needs_every_corner(tmp_path):
    folder = tmp_path / "tt" / "spec" / "sweep" / "tt"
    folder.mkdir(parents=True)
    (folder / "sweep.json").write_text('{"corner": "tt", "points": []}')
    with pytest.raises(sweep.SweepError, match="not a full sweep"):
        sweep.load_records(tmp_path)
    (folder / "sweep.json").write_text("{garbled")
    with pytest.raises(sweep.SweepError, match="cannot read"):
        sweep.load_records(tmp_path)


def fake_record(corner, offset):
    points = []
    for teg in sweep.INPUTS_V:
        for load in sweep.LOADS_A:
            efficiency = -64.0 if teg < 0.04 else 20.0 + 400 * teg + 1e6 * load + offset
            points.append({"teg_v": teg, "load_a": load, "efficiency_pct": efficiency,
                           "every_cycle": load > 15e-6, "vout_mean_v": 1.70 if teg < 0.04 else 1.78,
                           "vout_min_v": 1.65 if teg < 0.04 else 1.76,
                           "vout_end_v": 1.66 if teg < 0.04 else 1.77, "note": "",
                           "edge_share_pct": [4.0, 6.0], "edge_current_ma": [0.1, 0.2]})
    oneshot = [{"teg_v": teg, "edge_share_pct": [-20.0 + 120 * teg, -20.0 + 120 * teg],
                "edge_current_ma": [-0.3 + 2 * teg, -0.3 + 2 * teg], "vout_mean_v": 1.72, "vout_end_v": 1.70}
               for teg in sweep.INPUTS_V]
    figures = {name: 1.0 for _, name, _ in sweep.PARAMETER_ROWS}
    return {"corner": corner, "commit": "commit 0123abc", "figures": figures, "oneshot_delay_ns": 14.0 + offset, "points": points,
            "oneshot": oneshot, "model_cpu_s": 1.0}


@pytest.mark.parametrize("mean, end, expected", [(1.76, 1.75, True), (1.76, 1.73, False),
                                                 (1.73, 1.76, False)])
def test_held_needs_mean_and_end(mean, end, expected):
    assert sweep.held({"vout_mean_v": mean, "vout_end_v": end}) is expected


def test_report_tables(tmp_path, capsys):
    import json
    for offset, corner in enumerate(sweep.CORNERS):
        folder = tmp_path / corner / "spec" / "sweep" / corner
        folder.mkdir(parents=True)
        (folder / "sweep.json").write_text(json.dumps(fake_record(corner, offset)))
    rst, png = tmp_path / "sweep.rst", tmp_path / "sweep.png"
    assert sweep.main(["report", str(tmp_path), str(rst), str(png)]) == 0
    text = rst.read_text()
    # 20 + 400 * 0.1 + 20 at tt, one point more at ff_hot
    assert "80.0 (b)" in text and "82.0 (b)" in text and "70.0 " in text
    assert "made on commit 0123abc," in " ".join(text.split())
    assert "- (a)" in text and "-64.0" not in text
    assert "14.00 ns at tt" in text and "16.00 ns at ff_hot" in text
    assert png.stat().st_size > 1000
    assert (tmp_path / "model_turn_off.png").stat().st_size > 1000
    printed = capsys.readouterr().out.splitlines()
    assert printed[1].split() == ["tt", "35", "+4", "to", "+6", "+0.10", "to", "+0.20", "-16", "-0.23",
                                  "1.700", "(a)", "1.720", "(a)"]
    assert len(printed) == 1 + 3 * len(sweep.INPUTS_V)
