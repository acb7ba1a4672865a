# ==============================================================================
# test_measure.py             measurement figures on synthetic waveforms
# ==============================================================================
import re
import struct
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

from waveforms import write_columns
from kazbo import measure
from kazbo.measure import MeasureError

ROOT  = Path(__file__).resolve().parents[1]
CASES = Path(__file__).resolve().parent / "cases"

US = 1e-6
NS = 1e-9


# ------------------------------------------------------------------------------
# Helpers
# ------------------------------------------------------------------------------
def uneven_grid(start, stop, count, breaks=(), seed=1):
    generator = np.random.default_rng(seed)
    steps = generator.uniform(0.1, 3.0, count)
    time = start + (stop - start) * np.concatenate(([0.0], np.cumsum(steps) / steps.sum()))
    time[-1] = stop
    breaks = np.asarray(breaks, dtype=float)
    return np.union1d(time, breaks[(breaks > start) & (breaks < stop)])


def write_wave(path, columns):
    return write_columns(path, columns)


def run(module, *arguments):
    return subprocess.run([sys.executable, "-m", module, *map(str, arguments)],
                          cwd=ROOT, capture_output=True, text=True)


def printed(result):
    assert result.returncode == 0, result.stderr
    figures = []
    for line in result.stdout.splitlines():
        name, value = line.split(" = ")
        figures.append((name, float(value)))
    return figures


def assert_fails(result, *words):
    assert result.returncode != 0
    assert result.stdout == ""
    message = result.stderr.strip()
    assert len(message.splitlines()) == 1, message
    for word in words:
        assert word in message, message


# ------------------------------------------------------------------------------
# Mean and ripple
# ------------------------------------------------------------------------------
def triangle(time, low=1.76, high=1.84, rise=0.2 * US, period=1 * US):
    phase = np.mod(time, period)
    up = low + (high - low) * phase / rise
    down = high - (high - low) * (phase - rise) / (period - rise)
    return np.where(phase < rise, up, down)


def triangle_grid(periods=20, period=1 * US, rise=0.2 * US):
    corners = np.concatenate([[k * period, k * period + rise] for k in range(periods + 1)])
    # Crowd samples near each peak so that a plain sample average reads high.
    crowd = np.concatenate([k * period + np.linspace(0.15, 0.25, 80) * US for k in range(periods)])
    return uneven_grid(0.0, periods * period, 40 * periods, np.union1d(corners, crowd))


def test_triangle_mean_and_ripple():
    time = triangle_grid()
    vout = triangle(time)
    assert abs(np.mean(vout) - 1.80) > 5e-3
    assert measure.vout_mean_v(time, vout) == pytest.approx(1.80, abs=1e-9)
    assert measure.ripple_mv(vout) == pytest.approx(80.0, abs=1e-9)
    assert measure.vout_min_v(vout) == pytest.approx(1.76, abs=1e-12)


@pytest.mark.parametrize("start, stop, mean, ripple, low", [
    (3.37 * US, 13.37 * US, 1.80, 80.0, 1.76),
    (0.1 * US,  0.2 * US,   1.82, 40.0, 1.80),
    (0.6 * US,  1.1 * US,   1.78, 40.0, 1.76),
])
def test_window_edges_are_interpolated(start, stop, mean, ripple, low):
    time = triangle_grid()
    part = measure.window({"time": time, "vout": triangle(time)}, start, stop)
    assert part["time"][0] == start and part["time"][-1] == stop
    assert measure.vout_mean_v(part["time"], part["vout"]) == pytest.approx(mean, abs=1e-9)
    assert measure.ripple_mv(part["vout"]) == pytest.approx(ripple, abs=1e-9)
    assert measure.vout_min_v(part["vout"]) == pytest.approx(low, abs=1e-9)


def test_sine_mean_on_uneven_steps():
    period = 5 * US
    # dense upper half cycles
    upper = np.concatenate([k * period + np.linspace(0, 0.5, 400) * period for k in range(10)])
    lower = np.concatenate([k * period + np.linspace(0.5, 1, 40) * period for k in range(10)])
    peaks = (np.arange(10) + 0.25) * period
    troughs = (np.arange(10) + 0.75) * period
    time = np.unique(np.concatenate((upper, lower, peaks, troughs)))
    vout = 1.8 + 0.05 * np.sin(2 * np.pi * time / period)
    assert np.mean(vout) > 1.82
    assert measure.vout_mean_v(time, vout) == pytest.approx(1.8, abs=2e-5)
    assert measure.ripple_mv(vout) == pytest.approx(100.0, abs=1e-9)


# ------------------------------------------------------------------------------
# Start-up and control rail
# ------------------------------------------------------------------------------
def ramp(time, corners):
    return np.interp(time, *zip(*corners))


STARTUP_CORNERS = [(0, 0.0), (20 * US, 1.2), (40 * US, 1.70), (50 * US, 1.78), (100 * US, 1.80)]


def test_startup_crossing():
    time = uneven_grid(0, 100 * US, 900, [corner[0] for corner in STARTUP_CORNERS])
    vout = ramp(time, STARTUP_CORNERS)
    assert measure.reach_us(time, vout) == pytest.approx(45.0, abs=1e-9)


def test_startup_takes_the_first_crossing():
    corners = [(0, 0.0), (30 * US, 1.76), (35 * US, 1.70), (60 * US, 1.80)]
    time = uneven_grid(0, 60 * US, 700, [corner[0] for corner in corners])
    vout = ramp(time, corners)
    assert measure.reach_us(time, vout) == pytest.approx(30 * 1.74 / 1.76, abs=1e-9)


def test_startup_never_reached():
    time = uneven_grid(0, 100 * US, 500)
    with pytest.raises(MeasureError, match="never reaches 1.74"):
        measure.reach_us(time, 1.7 * time / time[-1])


def test_recovery_from_the_window_start():
    corners = [(0, 1.78), (5 * US, 0.80), (16 * US, 0.75), (66 * US, 1.76), (90 * US, 1.78)]
    time = uneven_grid(0, 90 * US, 800, [corner[0] for corner in corners])
    vout = ramp(time, corners)
    inside = time >= 16 * US
    expected = (0.99 / 1.01) * 50.0
    assert measure.reach_us(time[inside], vout[inside]) == pytest.approx(expected, abs=1e-6)


def test_recovery_never_reached():
    time = uneven_grid(0, 50 * US, 400)
    with pytest.raises(MeasureError, match="never reaches 1.74 V after 0 us"):
        measure.reach_us(time, 0.8 + 0.9 * time / time[-1])


RELEASE_CORNERS = [(0, 1.78), (2 * US, 1.78), (5 * US, 1.10), (6 * US, 1.12), (36 * US, 1.76), (60 * US, 1.78)]


def test_recovery_from_the_release():
    time = uneven_grid(0, 60 * US, 800, [corner[0] for corner in RELEASE_CORNERS])
    vout = ramp(time, RELEASE_CORNERS)
    expected = 1.0 + 30.0 * (1.74 - 1.12) / (1.76 - 1.12)
    assert measure.recovery_us(time, vout, 5 * US, 60 * US) == pytest.approx(expected, abs=1e-6)


def test_recovery_release_after_the_return_reads_zero():
    time = uneven_grid(0, 60 * US, 800, [corner[0] for corner in RELEASE_CORNERS])
    vout = ramp(time, RELEASE_CORNERS)
    assert measure.recovery_us(time, vout, 50 * US, 60 * US) == pytest.approx(0.0, abs=1e-9)


@pytest.mark.parametrize("release, words", [
    (None,       "needs the load's release"),
    (-1 * US,    "lies outside"),
    (60 * US,    "lies outside"),
])
def test_recovery_without_a_valid_release_fails(release, words):
    time = uneven_grid(0, 60 * US, 400)
    with pytest.raises(MeasureError, match=words):
        measure.recovery_us(time, ramp(time, RELEASE_CORNERS), release, 60 * US)


def test_recovery_stops_at_the_window_end():
    time = uneven_grid(0, 60 * US, 800, [corner[0] for corner in RELEASE_CORNERS])
    vout = ramp(time, RELEASE_CORNERS)
    with pytest.raises(measure.NotReached, match="never reaches 1.74 V after 5 us"):
        measure.recovery_us(time, vout, 5 * US, 30 * US)


VDDC_CORNERS = [(0, 0.0), (2 * US, 0.6), (3 * US, 0.4), (5 * US, 1.1),
                (20 * US, 1.1), (22 * US, 0.97), (24 * US, 1.1), (60 * US, 1.1)]


@pytest.mark.parametrize("start, stop, expected", [
    (0,        60 * US, 0.97),
    (21 * US,  60 * US, 0.97),
    (23 * US,  60 * US, 1.035),
    (30 * US,  60 * US, 1.1),
])
def test_vddc_minimum_after_reaching_one_volt(start, stop, expected):
    time = uneven_grid(0, 60 * US, 800, [corner[0] for corner in VDDC_CORNERS])
    vddc = ramp(time, VDDC_CORNERS)
    assert measure.vddc_min_v(time, vddc, start, stop) == pytest.approx(expected, abs=1e-9)


def test_vddc_clean_ramp_reads_at_least_one_volt():
    time = uneven_grid(0, 20 * US, 300, seed=4)
    vddc = ramp(time, [(0, 0.0), (10 * US, 1.2), (20 * US, 1.2)])
    first_above = vddc[vddc >= 1.0][0]
    assert first_above < 1.02
    assert measure.vddc_min_v(time, vddc, 0, 20 * US) == first_above


def test_vddc_never_reaches_one_volt():
    time = uneven_grid(0, 20 * US, 300)
    with pytest.raises(MeasureError, match="vddc never reaches"):
        measure.vddc_min_v(time, np.full_like(time, 0.98), 0, 20 * US)


def test_control_current_of_pulses():
    pulses = 0.3 * US + np.arange(12) * US
    corners = np.concatenate([pulse + np.array([0, 1, 25, 26]) * NS for pulse in pulses])
    levels = np.tile([2e-6, 50e-6, 50e-6, 2e-6], len(pulses))
    crowd = np.concatenate([pulse + np.linspace(0, 26, 60) * NS for pulse in pulses])
    time = uneven_grid(0, 12 * US, 600, np.union1d(corners, crowd))
    ivout = np.interp(time, corners, levels)
    part = measure.window({"time": time, "ivout": ivout}, 0.5 * US, 10.5 * US)
    assert np.mean(ivout) > 10e-6
    assert measure.control_ua(part["time"], part["ivout"]) == pytest.approx(3.2, abs=1e-9)


# ------------------------------------------------------------------------------
# High-side turn-off
# ------------------------------------------------------------------------------
RISE       = 500 * NS
FALL       = 50 * NS
EDGE       = 10 * NS
CUT        = 1e-12
RING_SHARE = 0.04
RING_HZ    = 70e6
RING_TAU   = 200 * NS
CONTROL_A  = 3e-6
SPIKE_A    = -1.4e-3
NETLIST    = CASES / "slice_netlist.spice"


def phase_train(cycles, period=1 * US, lx_high=0.3, lx_low=-0.4, extra_breaks=()):
    # Each cycle is (peak, share at the gate edge, share where the channel
    # stops, VOUT), or None for a period without a phase. A channel share of
    # None is a phase that the body diode carries alone.
    il_points, gate_points, vout_points, lx_points, phases = [], [], [], [], []
    for k, cycle in enumerate(cycles):
        if cycle is None:
            continue
        peak, gate_share, end_share, level = cycle
        diode = end_share is None
        end_share = 0.0 if diode else end_share
        begin = (k + 0.2) * period
        release = begin + RISE
        crossing = release + FALL * (1 - gate_share)
        cut = release + FALL * (1 - end_share)
        edge_start = crossing - EDGE * (1 - measure.GATE_OFFSET_V / level)
        il_points += [(begin, 0), (release, peak), (cut, peak * end_share), (cut + 5 * NS, 0)]
        if not diode:
            gate_points += [(release, 1), (release + 2 * NS, 0), (edge_start, 0), (edge_start + EDGE, 1)]
        vout_points += [(begin, level), (begin + 0.9 * period, level)]
        lx_points += [(begin, level), (begin + 1 * NS, 0), (release, 0),
                      (release + 1 * NS, level + lx_high), (cut + 5 * NS, level),
                      (cut + 7 * NS, lx_low), (cut + 9 * NS, level)]
        phases.append((release, cut, peak, diode))
    stop = (len(cycles) + 0.2) * period
    breaks = [point[0] for point in il_points + gate_points + vout_points + lx_points]
    breaks += [cut + CUT for _, cut, _, _ in phases] + list(extra_breaks)
    time = uneven_grid(0, stop, 3000 * len(cycles), breaks, seed=len(cycles))
    vout = np.interp(time, *zip(*vout_points))
    gate = np.interp(time, *zip(*gate_points), left=1, right=1) if gate_points else np.ones_like(time)
    il = np.interp(time, *zip(*il_points), left=0, right=0)

    # The channel carries the inductor current until its cut. The pin carries
    # it too, then the switch node's ring through the switch capacitance, less
    # the control current, with the driver's spike 2 ns after the cut.
    isw = np.zeros_like(time)
    ipin = np.full_like(time, -CONTROL_A)
    for release, cut, peak, diode in phases:
        conducting = (time >= release) & (time <= cut)
        ipin[conducting] += il[conducting]
        if not diode:
            isw[conducting] = il[conducting]
        ipin += SPIKE_A * np.interp(time, [cut + 1 * NS, cut + 2 * NS, cut + 3 * NS], [0, 1, 0], left=0, right=0)
        lag = time - cut - CUT
        ringing = lag >= 0
        ipin[ringing] += (RING_SHARE * peak * np.sin(2 * np.pi * RING_HZ * lag[ringing])
                          * np.exp(-lag[ringing] / RING_TAU))
    return {
        "time": time,
        "vout": vout,
        "lx":   np.interp(time, *zip(*lx_points)),
        "il":   il,
        "hsg":  vout * gate,
        "rg":   vout.copy(),
        "ipin": ipin,
        "isw":  isw,
    }


def shares_of(wave, start=None, stop=None):
    start, stop = measure.resolve_window(wave["time"], start, stop)
    return measure.hs_off_pct(wave["time"], wave["lx"], wave["vout"], wave["il"], wave["isw"], start, stop)


def diodes_of(wave, start=None, stop=None):
    start, stop = measure.resolve_window(wave["time"], start, stop)
    return measure.diode_phases(wave["time"], wave["lx"], wave["vout"], wave["il"], wave["isw"], wave["hsg"], wave["rg"],
                                start, stop)


REVERSE = (2e-3, 0.05, -0.50, 1.80)
FORWARD = (4e-3, 0.60, 0.20, 1.80)
DIODE   = (3e-3, 0.00, None, 1.80)


@pytest.mark.parametrize("cycle, expected", [
    (REVERSE,                    -50.0),
    (FORWARD,                    20.0),
    ((3e-3, -0.25, -0.25, 1.80), -25.0),
    ((3e-3, 0.30, 0.30, 1.80),   30.0),
])
def test_turn_off_where_the_channel_stops(cycle, expected):
    wave = phase_train([cycle])
    assert shares_of(wave) == pytest.approx((expected, expected), abs=0.01)


def test_control_spike_after_the_edge_leaves_the_share():
    # The pin's driver spike and ring follow the cut. Read at the pin with a
    # band of 10 % of the peak, the spike would end the phase 3 ns late.
    wave = phase_train([(2e-3, 0.25, 0.25, 1.80)])
    assert shares_of(wave) == pytest.approx((25.0, 25.0), abs=0.01)
    after = wave["time"] > (0.2 + 0.5) * US + 0.75 * FALL + 1 * NS
    assert np.min(wave["ipin"][after]) < -0.5 * 2e-3


def test_channel_to_zero_reads_the_threshold():
    # A channel that carries the current down through zero and stops there
    # reads the edge of its band.
    wave = phase_train([(4e-3, 0.0, 0.0, 1.80)])
    wave["isw"] = np.where(wave["isw"] > 0, wave["il"], 0.0)
    expected = 100 * measure.CHANNEL_SHARE
    assert shares_of(wave) == pytest.approx((expected, expected), abs=0.01)


@pytest.mark.parametrize("cycles, expected", [
    ([REVERSE, FORWARD], (-50.0, 20.0)),
    ([FORWARD, REVERSE], (-50.0, 20.0)),
    ([(4e-3, 0.30, 0.30, 1.85), (2e-3, 0.60, 0.15, 1.75)], (15.0, 30.0)),
    ([(2e-3, 0.60, 0.15, 1.75), (4e-3, 0.30, 0.30, 1.85)], (15.0, 30.0)),
    ([(3e-3, 0.05, -0.15, 1.80), (1e-3, -0.20, -0.20, 1.80), (2e-3, 0.50, 0.35, 1.80)], (-20.0, 35.0)),
])
def test_turn_off_shares_worst_both_ways(cycles, expected):
    assert shares_of(phase_train(cycles)) == pytest.approx(expected, abs=0.01)


def test_turn_off_window_keeps_its_own_cycles():
    wave = phase_train([FORWARD, REVERSE])
    assert shares_of(wave, 1.0 * US, 2.2 * US) == pytest.approx((-50.0, -50.0), abs=0.01)
    assert shares_of(wave, 0.0, 1.0 * US) == pytest.approx((20.0, 20.0), abs=0.01)


def test_each_phase_takes_its_own_peak():
    wave = phase_train([(4e-3, 0.60, 0.20, 1.75), (1e-3, 0.05, -0.50, 1.85)])
    assert shares_of(wave) == pytest.approx((-50.0, 20.0), abs=0.01)


def test_turn_off_missing_in_window():
    wave = phase_train([FORWARD])
    with pytest.raises(MeasureError, match="no high-side turn-off"):
        shares_of(wave, 0.0, 0.6 * US)


def test_channel_still_conducting_at_the_end_fails():
    wave = phase_train([FORWARD])
    wave["isw"] = np.where(wave["time"] > 0.71 * US, 1e-3, wave["isw"])
    with pytest.raises(MeasureError, match="still conducts"):
        shares_of(wave)


@pytest.mark.parametrize("cycles, diodes, expected", [
    ([DIODE, FORWARD],          1, (20.0, 20.0)),
    ([REVERSE, DIODE, DIODE],   2, (-50.0, -50.0)),
    ([FORWARD, REVERSE],        0, (-50.0, 20.0)),
])
def test_diode_phases_counted_apart(cycles, diodes, expected):
    wave = phase_train(cycles)
    assert diodes_of(wave) == diodes
    assert shares_of(wave) == pytest.approx(expected, abs=0.01)


def test_held_off_gate_with_a_conducting_channel_counts_as_diode_phase():
    # The gate stays at VOUT, but LX about 0.7 V above VOUT turns the channel
    # on with LX as its source. The phase counts as diode-ended, and where its
    # channel stops is still a share.
    wave = phase_train([DIODE, FORWARD])
    held = (wave["time"] > 0.7 * US) & (wave["time"] < 0.7 * US + FALL)
    wave["isw"][held] = wave["il"][held]
    assert diodes_of(wave) == 1
    assert shares_of(wave) == pytest.approx((100 * measure.CHANNEL_SHARE, 20.0), abs=0.05)


def test_rectifier_phase_counts_as_channel_ended():
    # Below the hold-off level the main gate stays at VOUT and the rectifier's
    # gate carries the phase. Its channel's cut gives the share, and the phase
    # is not diode-ended.
    wave = phase_train([DIODE, (3e-3, 0.25, -0.10, 1.40)])
    held = wave["time"] > 1.0 * US
    wave["rg"] = np.where(held, wave["hsg"], wave["vout"])
    wave["hsg"] = np.where(held, wave["vout"], wave["hsg"])
    assert diodes_of(wave) == 1
    assert shares_of(wave) == pytest.approx((-10.0, -10.0), abs=0.01)


def test_rectifier_gate_in_another_phase_leaves_a_diode_phase():
    wave = phase_train([FORWARD, DIODE])
    wave["rg"] = wave["hsg"].copy()
    assert diodes_of(wave) == 1
    wave["rg"] = np.where(wave["time"] > 1.0 * US, 0.0, wave["vout"])
    assert diodes_of(wave) == 0


def test_diode_phases_alone_give_no_share():
    wave = phase_train([DIODE, DIODE])
    assert diodes_of(wave) == 2
    with pytest.raises(MeasureError, match="no high-side turn-off"):
        shares_of(wave)


def test_channel_back_on_during_the_tail_is_one_phase():
    # The channel conducts again from 2 to 4 ns after its cut, while the body
    # diode carries the rest of a 20 % tail down to zero in 5 ns.
    cut = (0.2 + 0.5) * US + FALL * 0.8
    wave = phase_train([FORWARD], extra_breaks=[cut + 2 * NS, cut + 4 * NS, cut + 4 * NS + CUT])
    again = (wave["time"] >= cut + 2 * NS) & (wave["time"] <= cut + 4 * NS)
    wave["isw"][again] = wave["il"][again]
    assert shares_of(wave) == pytest.approx((4.0, 4.0), abs=0.01)
    assert duty_of(wave, 0.0, 1.0 * US) == pytest.approx(100.0, abs=1e-9)


def test_switch_node_edge_without_a_current_rise_fails():
    wave = phase_train([FORWARD, OFF])
    low = (wave["time"] > 1.3 * US) & (wave["time"] < 1.6 * US)
    wave["lx"] = np.where(low, 0.0, wave["lx"])
    with pytest.raises(MeasureError, match="no rise of the inductor current"):
        shares_of(wave)


def test_light_bench_prints_its_figures(tmp_path):
    wave = phase_train([(4e-3, 0.60, 0.20, 1.75), (2e-3, 0.05, -0.50, 1.85)])
    path = write_wave(tmp_path / "light.dat", wave)
    vout_corners = [(0, 1.75), (0.2 * US, 1.75), (1.1 * US, 1.75), (1.2 * US, 1.85), (2.2 * US, 1.85)]
    times, levels = zip(*vout_corners)
    mean = np.sum(0.5 * np.diff(times) * (np.array(levels[1:]) + np.array(levels[:-1]))) / (2.2 * US)

    # The second phase: LX rises to 2.15 V in 1 ns, then falls to 1.85 V over
    # the 75 ns of its current's fall and 5 ns more.
    over = 1e9 * (1 * NS * (1 - measure.RATING_V / 2.15) + (0.75 * FALL / 0.5 + 4 * NS) * (2.15 - measure.RATING_V) / 0.3)
    assert printed(run("kazbo.measure", "light", path, "--netlist", NETLIST)) == [
        ("vout_mean_v",  pytest.approx(mean, abs=1e-5)),
        ("ripple_mv",    pytest.approx(100.0, abs=1e-3)),
        ("hs_off_pct",   pytest.approx(-50.0, abs=0.01)),
        ("hs_off_pct",   pytest.approx(20.0, abs=0.01)),
        ("diode_phases", 0.0),
        ("duty_pct",     pytest.approx(200 / 2.2, abs=1e-4)),
        ("lx_max_v",     pytest.approx(2.15, abs=1e-5)),
        ("lx_min_v",     pytest.approx(-0.4, abs=1e-5)),
        ("lx_over_ns",   pytest.approx(over, abs=1e-3)),
    ]


def test_single_turn_off_prints_twice(tmp_path):
    wave = phase_train([(4e-3, 0.60, 0.20, 1.80)])
    path = write_wave(tmp_path / "single.dat", wave)
    figures = printed(run("kazbo.measure", "light", path, "--netlist", NETLIST))
    assert [value for name, value in figures if name == "hs_off_pct"] == \
        [pytest.approx(20.0, abs=0.01)] * 2


# ------------------------------------------------------------------------------
# Slice probe
# ------------------------------------------------------------------------------
@pytest.mark.parametrize("name, words", [
    ("slice_netlist_moved.spice",  ["X83 of kazbo_core", "not the sense slice", "gate xph_clkb"]),
    ("slice_netlist_missing.spice", ["no device X83 in kazbo_core"]),
    ("absent.spice",               ["cannot read the netlist"]),
])
def test_slice_probe_on_another_device_fails(tmp_path, name, words):
    path = write_wave(tmp_path / "light.dat", phase_train([FORWARD]))
    assert_fails(run("kazbo.measure", "light", path, "--netlist", CASES / name), *words)


def test_switch_current_needs_the_netlist(tmp_path):
    path = write_wave(tmp_path / "light.dat", phase_train([FORWARD]))
    assert_fails(run("kazbo.measure", "light", path), "needs --netlist")


def test_slice_probe_passes_on_the_slice():
    measure.check_slice_probe(NETLIST)


# ------------------------------------------------------------------------------
# Start of a bench that claims regulation
# ------------------------------------------------------------------------------
FORCED_A   = -14.7e-3
FORCED_TAU = 3 * NS
CONTROL_UA = -1.5


def start_wave(pin=1e-6 * CONTROL_UA, vout=None, stop=1 * US, steps=(), ring=0.0):
    # The light bench's forced high side draws -14.7 mA at t = 0 and is over
    # within 20 ns. After it the pin carries the control current 'pin', each
    # step adds (from, to, current), and 'ring' is the amplitude of a 70 MHz
    # ring through the switch capacitance.
    edges = [instant + offset for begin, end, _ in steps for instant in (begin, end) for offset in (0, 0.01 * NS)]
    time = uneven_grid(0, stop, 3000, edges + list(np.linspace(0, 40 * NS, 200)), seed=3)
    ipin = pin + FORCED_A * np.exp(-time / FORCED_TAU) + ring * np.sin(2 * np.pi * RING_HZ * time)
    for begin, end, current in steps:
        ipin += current * np.interp(time, [begin, begin + 0.01 * NS, end, end + 0.01 * NS], [0, 1, 1, 0])
    level = np.full_like(time, 1.79) if vout is None else vout(time)
    return {"time": time, "vout": level, "ipin": ipin}


def ring_mean(amplitude, opening=50 * NS, closing=240 * NS):
    omega = 2 * np.pi * RING_HZ
    return amplitude * (np.cos(omega * opening) - np.cos(omega * closing)) / (omega * (closing - opening))


def start_of(wave):
    measure.start_check(wave["time"], wave["vout"], wave["ipin"])


def start_failure(wave, pattern):
    # The figures of the message, as numbers
    with pytest.raises(MeasureError) as caught:
        start_of(wave)
    found = re.search(pattern, str(caught.value))
    assert found, str(caught.value)
    return [float(value) for value in found.groups()]


PIN_FAILURE  = r"false start: the VOUT pin carries (\S+) uA on average from 50 to 240 ns, more than 30 uA"
VOUT_FAILURE = r"false start: vout is (\S+) V at (\S+) ns, below 1.74 V"


def test_start_after_the_forced_high_side_passes():
    wave = start_wave(ring=200e-6)
    assert np.min(wave["ipin"]) < -14e-3
    start_of(wave)


@pytest.mark.parametrize("pin, fails", [
    (-25e-6,  False),
    (25e-6,   False),
    (-40e-6,  True),
    (40e-6,   True),
    (-5.3e-3, True),
])
def test_start_pin_current_limit(pin, fails):
    wave = start_wave(pin=pin, ring=100e-6)
    if not fails:
        start_of(wave)
        return
    assert start_failure(wave, PIN_FAILURE) == [pytest.approx(1e6 * (pin + ring_mean(100e-6)), abs=0.05)]


@pytest.mark.parametrize("begin, end, current, expected", [
    (30 * NS,  45 * NS,  -2e-3,   None),
    (120 * NS, 1 * US,   -100e-6, CONTROL_UA - 100 * 120 / 190),
    (50 * NS,  145 * NS, 200e-6,  CONTROL_UA + 100),
    (245 * NS, 1 * US,   -2e-3,   None),
])
def test_start_window_before_the_first_clock_edge(begin, end, current, expected):
    wave = start_wave(steps=[(begin, end, current)])
    if expected is None:
        start_of(wave)
        return
    assert start_failure(wave, PIN_FAILURE) == [pytest.approx(expected, abs=0.05)]


@pytest.mark.parametrize("low, fails", [(1.745, False), (1.70, True)])
def test_start_vout_stays_in_regulation(low, fails):
    wave = start_wave(vout=lambda time: np.interp(time, [0, 200 * NS, 1 * US], [1.79, low, low]))
    if not fails:
        start_of(wave)
        return
    level, when = start_failure(wave, VOUT_FAILURE)
    assert level == pytest.approx(low, abs=1e-6)
    assert 200 <= when <= 240


def test_start_needs_the_record_from_time_zero():
    wave = start_wave()
    late = wave["time"] > 100 * NS
    with pytest.raises(MeasureError, match="does not cover the start check"):
        measure.start_check(wave["time"][late], wave["vout"][late], wave["ipin"][late])


@pytest.mark.parametrize("bench", ["heavy", "sustain", "function", "holdup"])
def test_false_start_fails_the_bench(tmp_path, bench):
    # The first 500 ns of the heavy bench at ss, 70 C and a 1.1 V kick rail
    # that started from rt at -257 V, every 25 ns. That run saved no switch
    # or rectifier gate, so a column of zeros and VOUT stand in for them. The
    # start check does not read them.
    wave = measure.read_waveform(CASES / "false_start.dat")
    wave["isw"] = np.zeros_like(wave["time"])
    wave["rg"] = wave["vout"].copy()
    wave["gkick"] = np.full_like(wave["time"], 1.8)
    result = run("kazbo.measure", bench, write_wave(tmp_path / "false_start.dat", wave), "--netlist", NETLIST)
    assert_fails(result, "false start", "on average from 50 to 240 ns")
    current = float(re.search(r"carries (\S+) uA", result.stderr).group(1))
    assert current == pytest.approx(-4990, abs=30)


@pytest.mark.parametrize("bench", ["sustain", "light"])
def test_start_check_needs_the_pin_current(tmp_path, bench):
    wave = phase_train([FORWARD])
    del wave["ipin"]
    assert_fails(run("kazbo.measure", bench, write_wave(tmp_path / "no_pin.dat", wave), "--netlist", NETLIST),
                 "missing column ipin")


def test_light_bench_with_the_forced_start_prints_its_figures(tmp_path):
    wave = phase_train([(4e-3, 0.60, 0.20, 1.80)])
    clean = printed(run("kazbo.measure", "light", write_wave(tmp_path / "clean.dat", wave), "--netlist", NETLIST))
    wave["ipin"] = wave["ipin"] + FORCED_A * np.exp(-wave["time"] / FORCED_TAU)
    assert printed(run("kazbo.measure", "light", write_wave(tmp_path / "forced.dat", wave), "--netlist", NETLIST)) == clean


# ------------------------------------------------------------------------------
# Light-load duty
# ------------------------------------------------------------------------------
ON  = (2e-3, 0.30, 0.30, 1.80)
OFF = None


def duty_of(wave, start, stop):
    return measure.duty_pct(wave["time"], wave["lx"], wave["vout"], wave["il"], wave["isw"], start, stop)


def test_duty_of_bursts():
    wave = phase_train([ON, ON, OFF, OFF, OFF, ON, OFF, OFF, OFF, OFF])
    assert duty_of(wave, 0.0, 10 * US) == pytest.approx(30.0, abs=1e-9)
    assert duty_of(wave, 1.0 * US, 6.0 * US) == pytest.approx(40.0, abs=1e-9)


def test_duty_of_every_cycle():
    wave = phase_train([ON] * 8)
    assert duty_of(wave, 0.0, 8 * US) == pytest.approx(100.0, abs=1e-9)
    assert duty_of(wave, 2.0 * US, 6.0 * US) == pytest.approx(100.0, abs=1e-9)


def test_duty_counts_diode_phases():
    wave = phase_train([ON, DIODE, OFF, DIODE])
    assert duty_of(wave, 0.0, 4 * US) == pytest.approx(75.0, abs=1e-9)


def test_duty_of_a_window_without_phases():
    # No high-side phase between 2 and 5 us reads 0 %, which is what the
    # converter did. The light bench still fails on such a window, because
    # hs_off_pct finds no turn-off in it.
    wave = phase_train([ON, ON, OFF, OFF, OFF, ON])
    assert duty_of(wave, 2.0 * US, 5.0 * US) == 0.0
    with pytest.raises(MeasureError, match="no high-side turn-off"):
        shares_of(wave, 2.0 * US, 5.0 * US)


# ------------------------------------------------------------------------------
# Turn-on to zero current
# ------------------------------------------------------------------------------
# The gate crosses VOUT - 0.5 V a share 0.5 / 1.8 into its 2 ns fall. A reverse
# tail crosses zero one FALL after the release, a forward tail 5 ns after its cut.
TURN_ON  = 2 * NS * measure.GATE_OFFSET_V / 1.80
REVERSE_ZERO_NS = 1e9 * (FALL - TURN_ON)
FORWARD_ZERO_NS = 1e9 * (FALL * (1 - FORWARD[2]) + 5 * NS - TURN_ON)


def spans_of(wave, start=None, stop=None):
    start, stop = measure.resolve_window(wave["time"], start, stop)
    return measure.zero_spans_ns(wave["time"], wave["hsg"], wave["vout"], wave["il"], start, stop)


@pytest.mark.parametrize("cycles, expected", [
    ([REVERSE, FORWARD], [REVERSE_ZERO_NS, FORWARD_ZERO_NS]),
    ([FORWARD, REVERSE], [FORWARD_ZERO_NS, REVERSE_ZERO_NS]),
])
def test_zero_after_turn_on(cycles, expected):
    assert spans_of(phase_train(cycles)) == pytest.approx(expected, abs=0.01)


def test_oneshot_bench_prints_extremes_and_mean(tmp_path):
    path = write_wave(tmp_path / "function.dat", phase_train([FORWARD, REVERSE, OFF, REVERSE]))
    assert printed(run("kazbo.measure", "oneshot", path)) == [
        ("zero_ns",      pytest.approx(44.444, abs=0.01)),
        ("zero_ns",      pytest.approx(49.444, abs=0.01)),
        ("zero_mean_ns", pytest.approx((44.444 + 2 * 49.444) / 3, abs=0.01)),
    ]


def test_zero_window_keeps_its_own_turn_ons():
    wave = phase_train([FORWARD, REVERSE, REVERSE])
    assert spans_of(wave, 0.9 * US, 3.2 * US) == pytest.approx([REVERSE_ZERO_NS] * 2, abs=0.01)


@pytest.mark.parametrize("current, words", [
    (1e-3,  "no zero of the inductor current"),
    (-1e-3, "no forward inductor current"),
])
def test_zero_needs_a_falling_forward_current(current, words):
    wave = phase_train([FORWARD])
    wave["il"] = np.full_like(wave["time"], current)
    with pytest.raises(MeasureError, match=words):
        spans_of(wave)


def test_zero_without_turn_on_fails():
    wave = phase_train([FORWARD, OFF, OFF])
    with pytest.raises(MeasureError, match="no high-side turn-on"):
        spans_of(wave, 1.5 * US, 3.0 * US)


def test_oneshot_bench_needs_the_inductor_current():
    assert_fails(run("kazbo.measure", "oneshot", CASES / "missing_column.dat"), "missing column il")


# ------------------------------------------------------------------------------
# Efficiency over a burst train
# ------------------------------------------------------------------------------
EFFICIENCY = 0.62
VTEG       = 0.1
PEAK       = 4e-3
LOAD_W     = 36e-6
COUT       = 1e-9
PULSE_J    = VTEG * 0.5 * PEAK * (RISE + FALL)


def burst_train(bursts, gaps, period=1 * US):
    slots = []
    for pulses, idle in zip(bursts, gaps):
        slots += [True] * pulses + [False] * idle
    il_points, gate_points, energy_points = [(0.0, 0.0)], [], [(0.0, 0.5 * COUT * 1.8 ** 2)]
    ends = []
    for k, switching in enumerate(slots):
        if not switching:
            continue
        begin = (k + 0.1) * period
        release = begin + RISE
        done = release + FALL
        il_points += [(begin, 0.0), (release, PEAK), (done, 0.0)]
        gate_points += [(release, 1), (release + 2 * NS, 0), (done + 1 * NS, 0), (done + 6 * NS, 1)]
        last_time, last_energy = energy_points[-1]
        at_release = last_energy - LOAD_W * (release - last_time)
        at_done = at_release + (EFFICIENCY * PULSE_J / FALL - LOAD_W) * FALL
        energy_points += [(release, at_release), (done, at_done)]
        ends.append(done)
    stop = len(slots) * period
    last_time, last_energy = energy_points[-1]
    energy_points.append((stop, last_energy - LOAD_W * (stop - last_time)))

    breaks = [point[0] for point in il_points + gate_points + energy_points]
    time = uneven_grid(0, stop, 400 * len(slots), breaks, seed=7)
    vout = np.sqrt(2 * np.interp(time, *zip(*energy_points)) / COUT)
    gate = np.interp(time, *zip(*gate_points), left=1, right=1)
    il = np.interp(time, *zip(*il_points), right=0)
    ipin = np.full_like(time, -CONTROL_A)
    for end in ends:
        falling = (time >= end - FALL) & (time <= end)
        ipin[falling] += il[falling]
    wave = {
        "time":  time,
        "vout":  vout,
        "lx":    np.where(gate < 1, vout + 0.2, np.where(il > 0, 0.0, VTEG)),
        "il":    il,
        "hsg":   vout * gate,
        "rg":    vout.copy(),
        "vteg":  np.full_like(time, VTEG),
        "iload": LOAD_W / vout,
        "ipin":  ipin,
        "isw":   np.where(gate < 1, il, 0.0),
    }
    return wave, np.array(ends)


BURSTS = [3, 1, 2, 4, 2, 3, 1, 2, 1]
GAPS   = [3, 1, 2, 3, 2, 3, 1, 2, 0]


def efficiency_of(wave, start=None, stop=None, cout=COUT):
    start, stop = measure.resolve_window(wave["time"], start, stop)
    return measure.efficiency_pct(wave["time"], wave["vteg"], wave["il"], wave["vout"],
                                  wave["iload"], wave["hsg"], start, stop, cout=cout)


def test_burst_train_is_plausible():
    wave, _ = burst_train(BURSTS, GAPS)
    assert 1.70 < wave["vout"].min() and wave["vout"].max() < 1.90


def test_burst_ends_found():
    wave, ends = burst_train(BURSTS, GAPS)
    instants = measure.turn_offs(wave["time"], wave["hsg"], wave["vout"])
    assert len(instants) == sum(BURSTS)
    found = measure.burst_ends(instants, wave["time"][-1])

    # The final pulse ends less than 1.5 periods before the record does.
    last_of_burst = np.cumsum(BURSTS)[:-1] - 1
    assert found == pytest.approx(instants[last_of_burst], abs=1e-15)
    level = np.interp(ends[last_of_burst], wave["time"], wave["vout"])
    assert found == pytest.approx(ends[last_of_burst] + 1 * NS + 5 * NS * (1 - 0.5 / level), abs=1e-12)


@pytest.mark.parametrize("start, stop", [
    (0.0,       None),
    (2.3 * US,  None),
    (5.7 * US,  None),
    (9.05 * US, None),
    (12.4 * US, 30.9 * US),
    (0.0,       18.2 * US),
])
def test_efficiency_known_from_any_window(start, stop):
    wave, _ = burst_train(BURSTS, GAPS)
    assert efficiency_of(wave, start, stop) == pytest.approx(100 * EFFICIENCY, abs=1e-6)


def test_efficiency_depends_on_the_capacitor_term():
    wave, _ = burst_train(BURSTS, GAPS)
    windows = [(0.0, None), (2.3 * US, None), (5.7 * US, None), (12.4 * US, 30.9 * US)]
    for cout in (0.0, 0.5 * COUT, 2 * COUT, -COUT):
        values = [efficiency_of(wave, start, stop, cout) for start, stop in windows]
        assert max(abs(value - 100 * EFFICIENCY) for value in values) > 0.5


def test_efficiency_needs_two_burst_ends():
    wave, _ = burst_train(BURSTS, GAPS)
    with pytest.raises(MeasureError, match="1 burst end"):
        efficiency_of(wave, 0.0, 6.0 * US)


def test_heavy_bench_prints_efficiency(tmp_path):
    wave, _ = burst_train(BURSTS, GAPS)
    path = write_wave(tmp_path / "heavy.dat", wave)
    figures = dict(printed(run("kazbo.measure", "heavy", path, "--from", 2.3e-6, "--netlist", NETLIST)))
    assert figures["efficiency_pct"] == pytest.approx(100 * EFFICIENCY, abs=1e-4)


# ------------------------------------------------------------------------------
# Command line and bad input
# ------------------------------------------------------------------------------
def test_startup_bench_ignores_the_window(tmp_path):
    lx_corners = [(0, 0.0), (50 * US, 2.1), (60 * US, -0.3), (100 * US, 0.1)]
    time = uneven_grid(0, 100 * US, 900, [corner[0] for corner in STARTUP_CORNERS + lx_corners])
    wave = {
        "time": time,
        "vout": ramp(time, STARTUP_CORNERS),
        "vddc": ramp(time, [(0, 0.0), (5 * US, 1.05), (100 * US, 1.05)]),
        "lx":   ramp(time, lx_corners),
        "gkick": ramp(time, [(0, 0.0), (30 * US, 0.0), (30.1 * US, 1.05), (100 * US, 1.05)]),
    }
    path = write_wave(tmp_path / "startup.dat", wave)
    assert printed(run("kazbo.measure", "startup", path, "--from", 60e-6)) == [
        ("startup_us", pytest.approx(45.0, abs=1e-4)),
        ("vddc_min_v", pytest.approx(1.05, abs=1e-5)),
        ("lx_max_v",   pytest.approx(0.1, abs=1e-5)),
        ("lx_min_v",   pytest.approx(-0.3, abs=1e-5)),
        ("lx_over_ns", pytest.approx(0.0, abs=1e-9)),
        ("swaps",      1),
    ]


def recover_wave():
    vddc_corners = [(0, 1.78), (2 * US, 1.78), (5 * US, 1.04), (6 * US, 1.09), (60 * US, 1.78)]
    time = uneven_grid(0, 60 * US, 900, [corner[0] for corner in RELEASE_CORNERS + vddc_corners])
    vddc = ramp(time, vddc_corners)
    return {"time": time, "vout": ramp(time, RELEASE_CORNERS), "vddc": vddc, "ipin": np.zeros_like(time),
            "gkick": vddc.copy()}


def test_recover_bench_reads_the_whole_run(tmp_path):
    path = write_wave(tmp_path / "recover.dat", recover_wave())
    assert printed(run("kazbo.measure", "recover", path, "--release", 5e-6)) == [
        ("vout_min_v",  pytest.approx(1.10, abs=1e-6)),
        ("vddc_min_v",  pytest.approx(1.04, abs=1e-6)),
        ("recovery_us", pytest.approx(1.0 + 30.0 * 0.62 / 0.64, abs=1e-4)),
        ("swaps",       0),
    ]


@pytest.mark.parametrize("arguments, words", [
    ([],                         ["needs the load's release"]),
    (["--release", 70e-6],       ["release at 70 us", "outside"]),
])
def test_recover_bench_needs_its_release(tmp_path, arguments, words):
    path = write_wave(tmp_path / "recover.dat", recover_wave())
    assert_fails(run("kazbo.measure", "recover", path, *arguments), *words)


def test_recover_bench_without_return_prints_a_failed_figure(tmp_path):
    wave = recover_wave()
    after = wave["time"] > 5 * US
    wave["vout"] = np.where(after, np.minimum(wave["vout"], 1.5), wave["vout"])
    wave["vddc"] = np.where(after, np.minimum(wave["vddc"], 1.3), wave["vddc"])
    path = write_wave(tmp_path / "recover.dat", wave)
    result = run("kazbo.measure", "recover", path, "--release", 5e-6)
    assert result.returncode == 0, result.stderr
    assert result.stdout.splitlines() == ["vout_min_v = 1.1", "vddc_min_v = 1.04", "recovery_us = failed", "swaps = 0"]
    assert "never reaches 1.74 V after 5 us" in result.stderr


def test_recover_bench_needs_vddc(tmp_path):
    wave = recover_wave()
    del wave["vddc"]
    path = write_wave(tmp_path / "recover.dat", wave)
    assert_fails(run("kazbo.measure", "recover", path, "--release", 5e-6), "missing column vddc")


def test_idle_bench_prints_microamperes(tmp_path):
    time = uneven_grid(0, 4 * US, 500)
    path = write_wave(tmp_path / "idle.dat", {"time": time, "ivout": np.full_like(time, 2.95e-6)})
    assert printed(run("kazbo.measure", "idle", path)) == [("control_ua", pytest.approx(2.95, abs=1e-5))]


@pytest.mark.parametrize("name, words", [
    ("absent.dat",         ["cannot read", "absent.dat"]),
    ("empty.dat",          ["empty file"]),
    ("garbled.dat",        ["line 4", "not numeric"]),
    ("short_line.dat",     ["line 4", "4 fields"]),
    ("missing_column.dat", ["missing column il"]),
    ("missing_isw.dat",    ["missing column isw"]),
    ("ipin_garbled.dat",   ["line 4", "not numeric"]),
    ("ipin_not_a_number.dat", ["line 3", "non-finite ipin"]),
    ("not_a_number.dat",   ["line 3", "non-finite lx"]),
    ("time_stalls.dat",    ["time does not increase", "line 4"]),
    ("no_header.dat",      ["not a header"]),
    ("header_only.dat",    ["fewer than two rows"]),
])
def test_bad_file_fails(name, words):
    assert_fails(run("kazbo.measure", "light", CASES / name, "--netlist", NETLIST), *words)


def test_heavy_bench_needs_the_switch_current():
    assert_fails(run("kazbo.measure", "heavy", CASES / "missing_isw.dat", "--netlist", NETLIST),
                 "missing column", "isw")


@pytest.mark.parametrize("arguments, words", [
    (["--to", 5e-6],                    ["outside the data"]),
    (["--from=-1e-6"],                  ["outside the data"]),
    (["--from", 2e-6, "--to", 1e-6],    ["empty"]),
])
def test_window_outside_data_fails(tmp_path, arguments, words):
    path = write_wave(tmp_path / "light.dat", phase_train([FORWARD]))
    assert_fails(run("kazbo.measure", "light", path, "--netlist", NETLIST, *arguments), *words)


def test_missing_figure_fails(tmp_path):
    time = uneven_grid(0, 20 * US, 300)
    wave = {"time": time, "vout": np.full_like(time, 1.5), "vddc": np.full_like(time, 1.1),
            "lx": np.zeros_like(time), "gkick": np.full_like(time, 1.1)}
    assert_fails(run("kazbo.measure", "startup", write_wave(tmp_path / "low.dat", wave)),
                 "never reaches 1.74")


def test_plot_writes_small_png(tmp_path):
    path = write_wave(tmp_path / "light.dat", phase_train([FORWARD]))
    out = tmp_path / "light.png"
    result = run("kazbo.plot", path, out, "--from", 0.5e-6)
    assert result.returncode == 0, result.stderr
    header = out.read_bytes()[:24]
    assert header[:8] == b"\x89PNG\r\n\x1a\n"
    assert struct.unpack(">II", header[16:24]) == (1000, 700)


def test_plot_missing_column_fails(tmp_path):
    out = tmp_path / "none.png"
    assert_fails(run("kazbo.plot", CASES / "missing_column.dat", out), "missing column il")
    assert not out.exists()


def png_size(path):
    header = path.read_bytes()[:24]
    assert header[:8] == b"\x89PNG\r\n\x1a\n"
    return struct.unpack(">II", header[16:24])


@pytest.mark.parametrize("panels, size", [
    ("vout,lx,il,vddc", (1000, 920)),
    ("vddc",            (1000, 260)),
    ("il, vout",        (1000, 480)),
])
def test_plot_panels_set_the_height(tmp_path, panels, size):
    wave = phase_train([FORWARD])
    wave["vddc"] = np.full_like(wave["time"], 1.8)
    path = write_wave(tmp_path / "startup.dat", wave)
    out = tmp_path / "startup.png"
    result = run("kazbo.plot", path, out, "--panels", panels)
    assert result.returncode == 0, result.stderr
    assert png_size(out) == size


@pytest.mark.parametrize("panels, words", [
    ("vout,vteg",    ["unknown panel vteg"]),
    ("vout,,il",     ["unknown panel"]),
    ("il,vout,il",   ["panel il", "more than once"]),
    ("vout,vddc",    ["missing column vddc"]),
])
def test_plot_bad_panels_fail(tmp_path, panels, words):
    path = write_wave(tmp_path / "light.dat", phase_train([FORWARD]))
    out = tmp_path / "none.png"
    assert_fails(run("kazbo.plot", path, out, "--panels", panels), *words)
    assert not out.exists()


# ------------------------------------------------------------------------------
# Switch node above the devices' rating
# ------------------------------------------------------------------------------
def lx_pulses(widths, level=1.8, peak=2.6, gap=100 * NS):
    # Triangles from level to peak, each 'width' long at its base
    corners, now = [(0, level)], gap
    for width in widths:
        corners += [(now, level), (now + width / 2, peak), (now + width, level)]
        now += width + gap
    time = uneven_grid(0, now, 4000, [corner[0] for corner in corners])
    return time, ramp(time, corners)


def above_rating(width, level=1.8, peak=2.6):
    return width * (peak - measure.RATING_V) / (peak - level)


@pytest.mark.parametrize("widths", [(2 * NS, 6 * NS), (6 * NS, 2 * NS)])
def test_lx_over_rating_takes_the_longest_stay(widths):
    time, lx = lx_pulses(widths)
    assert measure.lx_over_ns(time, lx) == pytest.approx(1e9 * above_rating(6 * NS), abs=1e-3)


def test_lx_over_rating_counts_a_stay_open_at_either_end():
    time = np.linspace(0, 10 * NS, 1001)
    lx = np.where(time < 3 * NS, 2.2, 1.8)
    assert measure.lx_over_ns(time, lx) == pytest.approx(3.0, abs=0.02)
    assert measure.lx_over_ns(time, 4.0 - lx) == pytest.approx(7.0, abs=0.02)


def test_lx_under_rating_is_zero():
    time, lx = lx_pulses([4 * NS], peak=1.9)
    assert measure.lx_over_ns(time, lx) == 0.0


# ------------------------------------------------------------------------------
# Selector moves and the kick-lost bench
# ------------------------------------------------------------------------------
def kick_lost_wave(give_back=16 * US, toggles=0, end_vout=1.45):
    # Regulation, a droop to 1.24 V from 5 us, the kick side carrying from
    # 6 us, the rail ramping down from 14 us and the control back on VOUT
    vout_corners = [(0, 1.79), (5 * US, 1.79), (12 * US, 1.24), (40 * US, end_vout)]
    vddc_corners = [(0, 1.79), (5 * US, 1.79), (6 * US, 1.3), (14 * US, 1.75), (16 * US, 1.25),
                    (40 * US, end_vout)]
    time = uneven_grid(0, 40 * US, 1500, [corner[0] for corner in vout_corners + vddc_corners])
    vddc = ramp(time, vddc_corners)
    on_kick = (time > 6 * US) & (time < give_back)
    for number in range(toggles):
        begin = give_back + (2 * number + 1) * US
        on_kick |= (time > begin) & (time < begin + US)
    vout = ramp(time, vout_corners)
    return {"time": time, "vout": vout, "vddc": vddc,
            "ipin": np.zeros_like(time), "gkick": np.where(on_kick, 0.0, vddc),
            "vkick": ramp(time, [(0, 1.79), (14 * US, 1.79), (15 * US, 0.0), (40 * US, 0.0)]),
            "vok": np.where(vout > 1.40, vout, 0.0)}


def test_kick_lost_bench_prints_its_figures(tmp_path):
    path = write_wave(tmp_path / "kick_lost.dat", kick_lost_wave())
    assert printed(run("kazbo.measure", "kick_lost", path, "--removal", 14e-6)) == [
        ("vout_min_v", pytest.approx(1.24, abs=1e-6)),
        ("vddc_min_v", pytest.approx(1.25, abs=1e-6)),
        ("swaps",      1),
        ("vout_end_v", pytest.approx(1.45, abs=1e-6)),
    ]


def test_selector_toggling_counts_every_move(tmp_path):
    path = write_wave(tmp_path / "kick_lost.dat", kick_lost_wave(toggles=2))
    assert dict(printed(run("kazbo.measure", "kick_lost", path, "--removal", 14e-6)))["swaps"] == 3


def test_kick_lost_bench_needs_the_kick_side_carrying_at_the_removal(tmp_path):
    path = write_wave(tmp_path / "kick_lost.dat", kick_lost_wave(give_back=13 * US))
    assert_fails(run("kazbo.measure", "kick_lost", path, "--removal", 14e-6),
                 "does not carry the control when the kick rail goes")


def test_kick_lost_bench_needs_its_removal_time(tmp_path):
    path = write_wave(tmp_path / "kick_lost.dat", kick_lost_wave())
    assert_fails(run("kazbo.measure", "kick_lost", path), "--removal")


def test_control_left_on_the_kick_side_fails_the_end_figure(tmp_path):
    path = write_wave(tmp_path / "kick_lost.dat", kick_lost_wave(give_back=41 * US))
    result = run("kazbo.measure", "kick_lost", path, "--removal", 14e-6)
    assert result.returncode == 0, result.stderr
    assert result.stdout.splitlines()[-1] == "vout_end_v = failed"
    assert "still carries the control at the end" in result.stderr


def test_vout_below_the_hand_over_level_fails_the_end_figure(tmp_path):
    wave = kick_lost_wave(end_vout=1.30)
    result = run("kazbo.measure", "kick_lost", write_wave(tmp_path / "kick_lost.dat", wave), "--removal", 14e-6)
    assert result.stdout.splitlines()[-1] == "vout_end_v = failed"
    assert "below the hand-over level" in result.stderr


def test_droop_ends_above_the_kick_pin_below_the_hand_over_level(tmp_path):
    wave = kick_lost_wave(end_vout=1.30)
    wave["vkick"] = np.full_like(wave["time"], 0.9)
    result = run("kazbo.measure", "droop", write_wave(tmp_path / "droop.dat", wave))
    assert result.stdout.splitlines()[-1] == "vout_end_v = 1.3"
    wave["vkick"] = np.full_like(wave["time"], 1.35)
    result = run("kazbo.measure", "droop", write_wave(tmp_path / "droop.dat", wave))
    assert result.stdout.splitlines()[-1] == "vout_end_v = failed"
    assert "below the kick pin" in result.stderr


def test_selector_state_is_not_read_below_its_rail():
    gate = np.array([0.0, 0.0, 0.0, 0.9, 0.9, 0.1])
    rail = np.array([0.2, 0.5, 0.9, 0.9, 1.2, 1.2])
    assert list(measure.selector_states(gate, rail)) == [-1, -1, 1, 0, 0, 1]
    assert measure.selector_swaps(gate, rail) == (1, 1)
