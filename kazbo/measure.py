# ==============================================================================
# measure.py                  figures from a converter waveform
# ==============================================================================
import argparse
import sys
import warnings

import numpy as np

# ------------------------------------------------------------------------------
# Settings
# ------------------------------------------------------------------------------
STARTUP_LEVEL_V    = 1.74
VDDC_LEVEL_V       = 1.0
GATE_OFFSET_V      = 0.5
BURST_GAP_PERIODS  = 1.5
PERIOD_S           = 1e-6
COUT_F             = 1e-9
TIME_SLACK_S       = 1e-12
RATING_V           = 1.95

# The switch's channel conducts while it carries more than this share of the
# cycle's peak. Its current falls from there to nanoamperes within a few tens
# of picoseconds at turn-off, so the share read is within 2 points of where
# the channel stops.
CHANNEL_SHARE      = 0.02

# A phase starts where LX rises through half of VOUT after the low side has
# held it down this long. The ring after a turn-off stays below for a few
# nanoseconds only.
LOW_SIDE_MIN_S     = 100e-9
PEAK_SEARCH_S      = 50e-9

# zero of the inductor current after a turn-on
LOOK_AHEAD_S       = 100e-9

# benches/record.spice adds the sense slice's current by the slice's device
# name in the extracted core, which a new drawing can give to another device.
SLICE_CELL         = "kazbo_core"
SLICE_DEVICE       = "X83"

# A bench that starts in regulation holds the VOUT pin at the control current
# until the first rising clock edge at 250 ns. The window opens at 50 ns
# because the light bench starts with the high side forced on, which the IP
# must end within a few nanoseconds. The pin current is averaged, because
# after that start the switch node rings and puts peaks of 24 uA on the pin
# through the switch capacitance (light bench, ff_hot).
START_OPEN_S       = 50e-9
START_CLOSE_S      = 240e-9
START_PIN_A        = 30e-6

# The selector's kick hold is on while its gate is below this share of VDDC
# and off above the upper one. Below the lower VDDC level its logic has no
# defined state and is not read.
KICK_ON_SHARE      = 0.3
KICK_OFF_SHARE     = 0.7
SELECTOR_VDDC_V    = 0.6

# Benches whose end must also find VOUT past the hand-over level, with the
# VOUT domain's power-on output high
HANDED_OVER_BENCHES = ["kick_lost"]

BENCH_FIGURES = {
    "light":    ["vout_mean_v", "ripple_mv", "hs_off_pct", "diode_phases", "duty_pct", "lx_max_v", "lx_min_v",
                 "lx_over_ns"],
    "heavy":    ["vout_mean_v", "ripple_mv", "hs_off_pct", "diode_phases", "efficiency_pct", "lx_max_v",
                 "lx_min_v", "lx_over_ns"],
    "function": ["vout_mean_v", "vddc_min_v"],
    "startup":  ["startup_us", "vddc_min_v", "lx_max_v", "lx_min_v", "lx_over_ns", "swaps"],
    "holdup":   ["vout_min_v", "vddc_min_v", "swaps"],
    "idle":     ["control_ua"],
    "sustain":  ["vout_min_v"],
    "interrupt": ["vout_min_v", "vddc_min_v", "swaps", "vout_end_v"],
    "recover":  ["vout_min_v", "vddc_min_v", "recovery_us", "swaps"],
    "overload": ["vout_min_v", "vddc_min_v", "hs_off_pct", "diode_phases", "lx_max_v", "lx_over_ns", "swaps"],
    "kick_lost": ["vout_min_v", "vddc_min_v", "swaps", "vout_end_v"],
    "droop":    ["vout_min_v", "vddc_min_v", "swaps", "vout_end_v"],
    "oneshot":  ["zero_ns", "zero_mean_ns"],
}
STEADY_BENCHES = ["light", "heavy", "function", "holdup", "sustain", "interrupt", "recover", "overload",
                  "kick_lost", "droop"]



class MeasureError(Exception):
    pass


class NotReached(MeasureError):
    pass


# ------------------------------------------------------------------------------
# Waveform file
# ------------------------------------------------------------------------------
def is_number(text):
    try:
        float(text)
    except ValueError:
        return False
    return True


def header_of(handle):
    for number, line in enumerate(handle, 1):
        if line.strip():
            return number, line.split()
    return None, []


def data_lines(path, header_line):
    with open(path) as handle:
        return [number for number, line in enumerate(handle, 1) if number > header_line and line.strip()]


def parse_rows(path, header_line, width):
    with open(path) as handle:
        numbered = [(number, line.split()) for number, line in enumerate(handle, 1)
                    if number > header_line and line.strip()]
    rows = []
    for number, fields in numbered:
        if len(fields) != width:
            raise MeasureError(f"{path}: line {number} has {len(fields)} fields, the header has {width}")
        try:
            rows.append([float(field) for field in fields])
        except ValueError:
            raise MeasureError(f"{path}: line {number} is not numeric: {' '.join(fields)}")
    return np.array(rows).reshape(-1, width)


def read_waveform(path):
    try:
        with open(path) as handle:
            header_line, names = header_of(handle)
            if header_line is None:
                raise MeasureError(f"{path}: empty file")
            if any(is_number(name) for name in names):
                raise MeasureError(f"{path}: line {header_line} is not a header of column names")

            # Parse in numpy first and line by line only to name a faulty line.
            try:
                with warnings.catch_warnings():
                    warnings.simplefilter("ignore")
                    table = np.loadtxt(handle, comments=None, ndmin=2)
            except ValueError:
                table = None
        if table is None or (table.size and table.shape[1] != len(names)):
            table = parse_rows(path, header_line, len(names))
    except (OSError, UnicodeDecodeError) as error:
        raise MeasureError(f"cannot read {path}: {getattr(error, 'strerror', None) or error}")

    repeated = sorted({name for name in names if names.count(name) > 1})
    if repeated:
        raise MeasureError(f"{path}: column {' '.join(repeated)} appears more than once")
    if "time" not in names:
        raise MeasureError(f"{path}: no time column (columns: {' '.join(names)})")
    if len(table) < 2:
        raise MeasureError(f"{path}: fewer than two rows of data")

    bad = np.nonzero(~np.isfinite(table))
    if bad[0].size:
        row, column = bad[0][0], bad[1][0]
        line = data_lines(path, header_line)[row]
        raise MeasureError(f"{path}: line {line} has a non-finite {names[column]}")
    stalls = np.nonzero(np.diff(table[:, names.index("time")]) <= 0)[0]
    if stalls.size:
        line = data_lines(path, header_line)[stalls[0] + 1]
        raise MeasureError(f"{path}: time does not increase at line {line}")

    return {name: table[:, index].copy() for index, name in enumerate(names)}


def require(wave, columns, user):
    missing = [name for name in columns if name not in wave]
    if missing:
        raise MeasureError(f"missing column {' '.join(missing)} needed by {user} (columns: {' '.join(wave)})")


# ------------------------------------------------------------------------------
# Window and integrals
# ------------------------------------------------------------------------------
def resolve_window(time, start=None, stop=None):
    first, last = time[0], time[-1]
    start = first if start is None else start
    stop = last if stop is None else stop

    # Allow a picosecond of slack at the ends because printed times are rounded.
    if start < first - TIME_SLACK_S or stop > last + TIME_SLACK_S:
        raise MeasureError(f"window {start:.6g} to {stop:.6g} s lies outside the data, {first:.6g} to {last:.6g} s")
    start, stop = max(start, first), min(stop, last)
    if not start < stop:
        raise MeasureError(f"window {start:.6g} to {stop:.6g} s is empty")
    return start, stop


def clip(time, values, start, stop):
    inside = (time > start) & (time < stop)
    edges = np.interp([start, stop], time, values)
    return (np.concatenate(([start], time[inside], [stop])),
            np.concatenate(([edges[0]], values[inside], [edges[1]])))


def window(wave, start, stop):
    time = wave["time"]
    return {name: clip(time, values, start, stop)[1] for name, values in wave.items()}


def integral(time, values):
    return float(np.sum(0.5 * (values[1:] + values[:-1]) * np.diff(time)))


def time_mean(time, values):
    return integral(time, values) / float(time[-1] - time[0])


def rising_zero_crossings(time, values):
    index = np.nonzero((values[:-1] < 0) & (values[1:] >= 0))[0]
    fraction = -values[index] / (values[index + 1] - values[index])
    return time[index] + fraction * (time[index + 1] - time[index])


def first_reach(time, values, level):
    if values[0] >= level:
        return float(time[0])
    crossings = rising_zero_crossings(time, values - level)
    return float(crossings[0]) if crossings.size else None


# ------------------------------------------------------------------------------
# Start of a bench that claims regulation
# ------------------------------------------------------------------------------
def start_check(time, vout, ipin, opening=START_OPEN_S, closing=START_CLOSE_S,
                pin_limit=START_PIN_A, level=STARTUP_LEVEL_V):
    if time[0] > opening + TIME_SLACK_S or time[-1] < closing - TIME_SLACK_S:
        raise MeasureError(f"the record, {time[0]:.6g} to {time[-1]:.6g} s, does not cover the start check "
                           f"from {1e9 * opening:.6g} to {1e9 * closing:.6g} ns")
    current = time_mean(*clip(time, ipin, opening, closing))
    if abs(current) > pin_limit:
        raise MeasureError(f"false start: the VOUT pin carries {1e6 * current:.6g} uA on average from "
                           f"{1e9 * opening:.6g} to {1e9 * closing:.6g} ns, more than {1e6 * pin_limit:.6g} uA")
    times, level_v = clip(time, vout, opening, closing)
    lowest = int(np.argmin(level_v))
    if level_v[lowest] < level:
        raise MeasureError(f"false start: vout is {level_v[lowest]:.6g} V at {1e9 * times[lowest]:.6g} ns, "
                           f"below {level} V before the first clock edge")


# ------------------------------------------------------------------------------
# Output voltage and switch node
# ------------------------------------------------------------------------------
def vout_mean_v(time, vout):
    return time_mean(time, vout)


def ripple_mv(vout):
    return 1e3 * float(np.max(vout) - np.min(vout))


def vout_min_v(vout):
    return float(np.min(vout))


def lx_max_v(lx):
    return float(np.max(lx))


def lx_min_v(lx):
    return float(np.min(lx))


def lx_over_ns(time, lx, level=RATING_V):
    # Longest single stay of LX above the devices' rating
    excess = lx - level
    above = excess > 0
    stays, start = [], time[0]
    for index in np.flatnonzero(above[1:] != above[:-1]):
        fraction = -excess[index] / (excess[index + 1] - excess[index])
        crossing = time[index] + fraction * (time[index + 1] - time[index])
        if above[index + 1]:
            start = crossing
        else:
            stays.append(crossing - start)
    if above[-1]:
        stays.append(time[-1] - start)
    return 1e9 * max(stays, default=0.0)


def reach_us(time, vout, level=STARTUP_LEVEL_V):
    reached = first_reach(time, vout, level)
    if reached is None:
        raise NotReached(f"vout never reaches {level} V after {1e6 * time[0]:.6g} us")
    return 1e6 * (reached - time[0])


def recovery_us(time, vout, release, stop, level=STARTUP_LEVEL_V):
    if release is None:
        raise MeasureError("recovery needs the load's release time (--release)")
    if not time[0] <= release < stop:
        raise MeasureError(f"release at {1e6 * release:.6g} us lies outside "
                           f"{1e6 * time[0]:.6g} to {1e6 * stop:.6g} us")
    return reach_us(*clip(time, vout, release, stop), level)


# ------------------------------------------------------------------------------
# Control rail and control current
# ------------------------------------------------------------------------------
def vddc_min_v(time, vddc, start, stop, level=VDDC_LEVEL_V):
    reached = first_reach(time, vddc, level)
    if reached is None:
        raise MeasureError(f"vddc never reaches {level} V")
    if reached >= stop:
        raise MeasureError(f"vddc reaches {level} V only after the window closes")

    # Drop the point interpolated at the crossing, which sits on the level itself,
    # so that a clean ramp reads its first sample above the level.
    _, values = clip(time, vddc, max(start, reached), stop)
    if reached > start:
        values = values[1:]
    return float(np.min(values))


def control_ua(time, ivout):
    return 1e6 * time_mean(time, ivout)


# ------------------------------------------------------------------------------
# Selector state
# ------------------------------------------------------------------------------
def selector_states(gkick, vddc):
    # 1 where the kick side carries the control, 0 where VOUT does, and -1
    # before the first defined state. Between the two shares the last state
    # holds.
    states = np.full(len(gkick), -1)
    state = -1
    for index, (gate, rail) in enumerate(zip(gkick, vddc)):
        if rail >= SELECTOR_VDDC_V:
            if gate < KICK_ON_SHARE * rail:
                state = 1
            elif gate > KICK_OFF_SHARE * rail:
                state = 0
        states[index] = state
    return states


def selector_swaps(gkick, vddc):
    states = selector_states(gkick, vddc)
    defined = states[states >= 0]
    steps = np.diff(defined)
    return int(np.sum(steps > 0)), int(np.sum(steps < 0))


def kick_carries(time, gkick, vddc, instant):
    states = selector_states(gkick, vddc)
    index = int(np.searchsorted(time, instant, side="right")) - 1
    if index < 0 or states[index] < 0:
        raise MeasureError(f"the selector has no defined state at {1e6 * instant:.6g} us")
    return bool(states[index] == 1)


def vout_end_v(time, vout, vkick, gkick, vddc, vok, handed_over):
    # VOUT at the end of a run whose control must be back on VOUT, with VOUT
    # past the hand-over level or above the kick pin
    if kick_carries(time, gkick, vddc, time[-1]):
        raise NotReached(f"the kick side still carries the control at the end, {1e6 * time[-1]:.6g} us")
    awake = vok[-1] > 0.5 * vout[-1]
    if handed_over and not awake:
        raise NotReached(f"vout ends at {vout[-1]:.6g} V, below the hand-over level")
    if not awake and vout[-1] <= vkick[-1]:
        raise NotReached(f"vout ends at {vout[-1]:.6g} V, below the hand-over level and below the kick pin "
                         f"at {vkick[-1]:.6g} V")
    return float(vout[-1])


# ------------------------------------------------------------------------------
# High-side phases and turn-off
# ------------------------------------------------------------------------------
def turn_offs(time, hsg, vout):
    return rising_zero_crossings(time, hsg - (vout - GATE_OFFSET_V))


def turn_ons(time, hsg, vout):
    return rising_zero_crossings(time, (vout - GATE_OFFSET_V) - hsg)


def cycle_peak(time, il, begin, end):
    times, current = clip(time, il, begin, end)
    index = int(np.argmax(current))
    return float(times[index]), float(current[index])


def phase_spans(time, lx, vout):
    # A phase runs from LX's rise through half of VOUT, after the low side has
    # held it below for a while, to the low side's next turn-on.
    level = lx - 0.5 * vout
    rises = rising_zero_crossings(time, level)
    falls = rising_zero_crossings(time, -level)
    starts, ends = [], []
    for rise in rises:
        earlier = falls[falls < rise]
        low_since = earlier[-1] if earlier.size else (time[0] if level[0] < 0 else rise)
        if rise - low_since >= LOW_SIDE_MIN_S:
            if starts:
                ends.append(low_since)
            starts.append(rise)
    if starts:
        ends.append(time[-1])
    return list(zip(starts, ends))


def channel_end(time, isw, begin, end, threshold):
    times, current = clip(time, isw, begin, end)
    above = np.nonzero(np.abs(current) > threshold)[0]
    if not above.size:
        return None
    last = above[-1]
    if last == len(times) - 1:
        return end

    # Interpolate where |isw| falls back through the threshold.
    level = np.copysign(threshold, current[last])
    fraction = (current[last] - level) / (current[last] - current[last + 1])
    return float(times[last] + fraction * (times[last + 1] - times[last]))


def phases(time, lx, vout, il, isw, start, stop):
    # Each phase in the window as (start, end, share at the channel's end),
    # with a share of None where the body diode alone carried the current.
    for begin, limit in phase_spans(time, lx, vout):
        if not start <= begin <= stop:
            continue
        peak_time, peak = cycle_peak(time, il, max(time[0], begin - PEAK_SEARCH_S), begin)
        if peak <= 0 or peak_time == max(time[0], begin - PEAK_SEARCH_S):
            raise MeasureError(f"no rise of the inductor current before the phase at {1e6 * begin:.6g} us")
        instant = channel_end(time, isw, begin, limit, CHANNEL_SHARE * peak)
        if instant is None:
            yield begin, limit, None
            continue
        if instant == limit:
            raise MeasureError(f"switch channel still conducts at {1e6 * limit:.6g} us, "
                               f"in the phase from {1e6 * begin:.6g} us")
        yield begin, limit, 100 * float(np.interp(instant, time, il)) / peak


def gate_on(time, hsg, vout, begin, end):
    _, gate = clip(time, hsg, begin, end)
    _, level = clip(time, vout, begin, end)
    return bool(np.any(gate < level - GATE_OFFSET_V))


def turn_off_shares(time, lx, vout, il, isw, start, stop):
    shares = np.array([share for _, _, share in phases(time, lx, vout, il, isw, start, stop) if share is not None])
    if not shares.size:
        raise MeasureError("no high-side turn-off in the window")
    return shares


def hs_off_pct(time, lx, vout, il, isw, start, stop):
    shares = turn_off_shares(time, lx, vout, il, isw, start, stop)
    return float(np.min(shares)), float(np.max(shares))


def diode_phases(time, lx, vout, il, isw, hsg, rg, start, stop):
    # Phases that neither the high side's gate nor the rectifier's turned on.
    # With the gates held at VOUT the switches can still conduct with LX as
    # their source, about 0.7 V up, so these phases may have a share as well.
    return sum(1 for begin, end, _ in phases(time, lx, vout, il, isw, start, stop)
               if not (gate_on(time, hsg, vout, begin, end) or gate_on(time, rg, vout, begin, end)))


def duty_pct(time, lx, vout, il, isw, start, stop, period=PERIOD_S):
    count = sum(1 for _ in phases(time, lx, vout, il, isw, start, stop))
    return 100 * count * period / (stop - start)


def check_slice_probe(path):
    try:
        lines = open(path).read().splitlines()
    except (OSError, UnicodeDecodeError) as error:
        raise MeasureError(f"cannot read the netlist {path}: {getattr(error, 'strerror', None) or error}")
    inside = False
    for line in lines:
        fields = line.split()
        if not fields:
            continue
        keyword = fields[0].lower()
        if keyword == ".subckt":
            inside = len(fields) > 1 and fields[1] == SLICE_CELL
        elif keyword == ".ends":
            inside = False
        elif inside and fields[0].upper() == SLICE_DEVICE:
            drain, gate, source = (fields[1:4] + ["", "", ""])[:3]
            if gate != "hs_gate" or "lx" not in (drain, source):
                raise MeasureError(f"device {SLICE_DEVICE} of {SLICE_CELL} in {path} is not the sense slice "
                                   f"(drain {drain}, gate {gate}, source {source})")
            return
    raise MeasureError(f"{path} holds no device {SLICE_DEVICE} in {SLICE_CELL}")


# ------------------------------------------------------------------------------
# Turn-on to zero current, the target of the reference one-shot
# ------------------------------------------------------------------------------
def zero_spans_ns(time, hsg, vout, il, start, stop):
    ons = turn_ons(time, hsg, vout)
    ons = ons[(ons >= start) & (ons <= stop)]
    zeros = rising_zero_crossings(time, -il)
    spans = []
    for on in ons:
        if np.interp(on, time, il) <= 0:
            raise MeasureError(f"no forward inductor current at the turn-on at {1e6 * on:.6g} us")
        following = zeros[zeros > on]
        if not following.size or following[0] > on + LOOK_AHEAD_S:
            raise MeasureError(f"no zero of the inductor current within {1e9 * LOOK_AHEAD_S:.6g} ns "
                               f"of the turn-on at {1e6 * on:.6g} us")
        spans.append(1e9 * (following[0] - on))
    if not spans:
        raise MeasureError("no high-side turn-on in the window")
    return np.array(spans)


# ------------------------------------------------------------------------------
# Efficiency
# ------------------------------------------------------------------------------
def burst_ends(instants, record_end, period=PERIOD_S):
    gap = BURST_GAP_PERIODS * period
    following = np.append(instants[1:], np.inf)

    # A turn-off too close to the end of the record may still be followed by one.
    ended = (following - instants > gap) & (instants + gap <= record_end)
    return instants[ended]


def efficiency_pct(time, vteg, il, vout, iload, hsg, start, stop, period=PERIOD_S, cout=COUT_F):
    ends = burst_ends(turn_offs(time, hsg, vout), time[-1], period)
    ends = ends[(ends >= start) & (ends <= stop)]
    if ends.size < 2:
        raise MeasureError(f"{ends.size} burst end(s) in the window, two are needed for efficiency")
    first, last = ends[0], ends[-1]

    energy_teg = integral(*clip(time, vteg * il, first, last))
    vout_first, vout_last = np.interp([first, last], time, vout)
    energy_load = (integral(*clip(time, vout * iload, first, last))
                   + 0.5 * cout * (vout_last ** 2 - vout_first ** 2))
    if energy_teg <= 0:
        raise MeasureError("no energy drawn from the TEG between the burst ends")
    return 100 * energy_load / energy_teg


# ------------------------------------------------------------------------------
# Figures of a bench
# ------------------------------------------------------------------------------
FIGURE_COLUMNS = {
    "vout_mean_v":    ["vout"],
    "ripple_mv":      ["vout"],
    "vout_min_v":     ["vout"],
    "lx_max_v":       ["lx"],
    "lx_min_v":       ["lx"],
    "lx_over_ns":     ["lx"],
    "vddc_min_v":     ["vddc"],
    "startup_us":     ["vout"],
    "recovery_us":    ["vout"],
    "hs_off_pct":     ["lx", "vout", "il", "isw"],
    "diode_phases":   ["lx", "vout", "il", "isw", "hsg", "rg"],
    "duty_pct":       ["lx", "vout", "il", "isw"],
    "efficiency_pct": ["vteg", "il", "vout", "iload", "hsg"],
    "control_ua":     ["ivout"],
    "swaps":          ["gkick", "vddc"],
    "vout_end_v":     ["vout", "vkick", "gkick", "vddc", "vok"],
    "zero_ns":        ["hsg", "vout", "il"],
    "zero_mean_ns":   ["hsg", "vout", "il"],
}


def figure(name, wave, part, start, stop, period, cout, release, bench=None):
    full = wave["time"]
    if name == "vout_mean_v":
        return [vout_mean_v(part["time"], part["vout"])]
    if name == "ripple_mv":
        return [ripple_mv(part["vout"])]
    if name == "vout_min_v":
        return [vout_min_v(part["vout"])]
    if name == "lx_max_v":
        return [lx_max_v(part["lx"])]
    if name == "lx_min_v":
        return [lx_min_v(part["lx"])]
    if name == "lx_over_ns":
        return [lx_over_ns(part["time"], part["lx"])]
    if name == "vddc_min_v":
        return [vddc_min_v(full, wave["vddc"], start, stop)]
    if name == "startup_us":
        return [reach_us(full, wave["vout"])]
    if name == "recovery_us":
        # A VOUT that never returns prints as a failed figure, so that the
        # bench's other rows are still judged.
        try:
            return [recovery_us(full, wave["vout"], release, stop)]
        except NotReached as error:
            print(f"kazbo.measure: recovery_us: {error}", file=sys.stderr)
            return [None]
    if name == "hs_off_pct":
        return list(hs_off_pct(full, wave["lx"], wave["vout"], wave["il"], wave["isw"], start, stop))
    if name == "diode_phases":
        return [diode_phases(full, wave["lx"], wave["vout"], wave["il"], wave["isw"], wave["hsg"], wave["rg"],
                             start, stop)]
    if name == "duty_pct":
        return [duty_pct(full, wave["lx"], wave["vout"], wave["il"], wave["isw"], start, stop, period)]
    if name == "efficiency_pct":
        return [efficiency_pct(full, wave["vteg"], wave["il"], wave["vout"], wave["iload"], wave["hsg"],
                               start, stop, period, cout)]
    if name == "control_ua":
        return [control_ua(part["time"], part["ivout"])]
    if name == "swaps":
        # The larger count of the two ways
        return [max(selector_swaps(wave["gkick"], wave["vddc"]))]
    if name == "vout_end_v":
        try:
            return [vout_end_v(full, wave["vout"], wave["vkick"], wave["gkick"], wave["vddc"], wave["vok"],
                               bench in HANDED_OVER_BENCHES)]
        except NotReached as error:
            print(f"kazbo.measure: vout_end_v: {error}", file=sys.stderr)
            return [None]
    if name == "zero_ns":
        spans = zero_spans_ns(full, wave["hsg"], wave["vout"], wave["il"], start, stop)
        return [float(np.min(spans)), float(np.max(spans))]
    if name == "zero_mean_ns":
        return [float(np.mean(zero_spans_ns(full, wave["hsg"], wave["vout"], wave["il"], start, stop)))]
    raise MeasureError(f"unknown figure {name}")


def measure(bench, wave, start=None, stop=None, period=PERIOD_S, cout=COUT_F, release=None, removal=None):
    names = BENCH_FIGURES[bench]
    columns = {column for name in names for column in FIGURE_COLUMNS[name]}
    if bench in STEADY_BENCHES:
        columns |= {"vout", "ipin"}
    require(wave, sorted(columns), f"bench {bench}")
    if bench in STEADY_BENCHES:
        start_check(wave["time"], wave["vout"], wave["ipin"])
    if removal is not None and not kick_carries(wave["time"], wave["gkick"], wave["vddc"], removal):
        raise MeasureError(f"the kick side does not carry the control when the kick rail goes, "
                           f"{1e6 * removal:.6g} us, so the run shows no loss of the kick rail")

    start, stop = resolve_window(wave["time"], start, stop)
    part = window(wave, start, stop)
    return [(name, value) for name in names
            for value in figure(name, wave, part, start, stop, period, cout, release, bench)]


# ------------------------------------------------------------------------------
# Command line
# ------------------------------------------------------------------------------
def main(arguments=None):
    parser = argparse.ArgumentParser(prog="python3 -m kazbo.measure")
    parser.add_argument("bench", choices=list(BENCH_FIGURES))
    parser.add_argument("file")
    parser.add_argument("--from", dest="start", type=float)
    parser.add_argument("--to", dest="stop", type=float)
    parser.add_argument("--period", type=float, default=PERIOD_S)
    parser.add_argument("--cout", type=float, default=COUT_F)
    parser.add_argument("--release", type=float)
    parser.add_argument("--removal", type=float)
    parser.add_argument("--netlist")
    options = parser.parse_args(arguments)

    try:
        if any("isw" in FIGURE_COLUMNS[name] for name in BENCH_FIGURES[options.bench]):
            if options.netlist is None:
                raise MeasureError("the switch current needs --netlist, the run's netlist with the slice probe")
            check_slice_probe(options.netlist)
        if not (0 < options.period < np.inf and 0 < options.cout < np.inf):
            raise MeasureError("period and cout must be positive and finite")
        if options.bench == "kick_lost" and options.removal is None:
            raise MeasureError("the kick-lost bench needs the time the kick rail starts to go (--removal)")
        results = measure(options.bench, read_waveform(options.file), options.start, options.stop,
                          options.period, options.cout, options.release, options.removal)
    except MeasureError as error:
        print(f"kazbo.measure: {options.bench}: {error}", file=sys.stderr)
        return 1

    for name, value in results:
        print(f"{name} = failed" if value is None else f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
