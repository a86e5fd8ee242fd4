#!/usr/bin/env python3
# ============================================================================
# measure.py    figures from the testbenches' waveform tables
# ============================================================================
"""Figures of the irolux testbenches.

Each deck writes its waveforms with wrdata (one time or frequency column,
named vectors) into its run folder, and signoff runs this script after the
deck as its post command. A figure is printed as "name = value". A figure
whose event is missing, early or of the wrong polarity is not printed, and a
missing or unreadable table stops the script with a non-zero exit.
"""

import math
import os
import sys


class MeasureError(Exception):
    """A table or an argument that cannot be used."""


# ---------------------------------------------------------------- tables

def read_table(path, increasing=True):
    """Columns of a wrdata table with vector names, as a dict of lists.

    The first column is the scale; it must not fall unless the table comes
    from a nested sweep (increasing=False). Two time points closer than the
    eleven digits that wrdata prints come out equal, so equal values pass.
    """
    if not os.path.isfile(path):
        raise MeasureError(f"missing table {path}")
    with open(path) as handle:
        lines = [line.split() for line in handle if line.strip()]
    if len(lines) < 2:
        raise MeasureError(f"table {path} has no data")
    names = lines[0]
    columns = {name: [] for name in names}
    if len(columns) != len(names):
        raise MeasureError(f"table {path} repeats a column name")
    for number, fields in enumerate(lines[1:], start=2):
        if len(fields) != len(names):
            raise MeasureError(f"{path} line {number}: {len(fields)} fields, {len(names)} expected")
        try:
            values = [float(field) for field in fields]
        except ValueError:
            raise MeasureError(f"{path} line {number}: not a number") from None
        if not all(math.isfinite(value) for value in values):
            raise MeasureError(f"{path} line {number}: not finite")
        for name, value in zip(names, values):
            columns[name].append(value)
    scale = columns[names[0]]
    if increasing and any(later < earlier for earlier, later in zip(scale, scale[1:])):
        raise MeasureError(f"{path}: {names[0]} falls")
    return columns


def column(table, name):
    if name not in table:
        raise MeasureError(f"table has no column {name}")
    return table[name]


def run_folder():
    folder = os.environ.get("SIGNOFF_DIR")
    if not folder:
        raise MeasureError("SIGNOFF_DIR is not set")
    return folder


def logic_threshold():
    supply = os.environ.get("SIGNOFF_VDD")
    if not supply:
        raise MeasureError("SIGNOFF_VDD is not set")
    return 0.5 * float(supply)


# ---------------------------------------------------------------- waveforms

def rising_edges(time, signal, threshold):
    """Times at which the signal rises through the threshold, interpolated."""
    edges = []
    for index in range(1, len(time)):
        before, after = signal[index - 1], signal[index]
        if before < threshold <= after:
            share = (threshold - before) / (after - before)
            edges.append(time[index - 1] + share * (time[index] - time[index - 1]))
    return edges


def value_at(time, signal, moment):
    """Linear interpolation of a sampled signal."""
    if not time[0] <= moment <= time[-1]:
        raise MeasureError(f"time {moment} outside the table")
    low, high = 0, len(time) - 1
    while high - low > 1:
        middle = (low + high) // 2
        if time[middle] <= moment:
            low = middle
        else:
            high = middle
    span = time[high] - time[low]
    share = 0.0 if span == 0 else (moment - time[low]) / span
    return signal[low] + share * (signal[high] - signal[low])


def steps(time, current, window=50e-6, least=0.02):
    """Steps of a stimulus current, as (time, ratio) pairs.

    A step is a change of at least `least` (relative) completed within
    `window`; its time is where the change begins.
    """
    found = []
    index = 1
    while index < len(time):
        if current[index - 1] != 0 and abs(current[index] / current[index - 1] - 1) > 1e-6:
            start = index - 1
            end = index
            while end + 1 < len(time) and time[end + 1] - time[start] <= window:
                end += 1
            base = current[start]
            ratio = current[end] / base if base else math.inf
            if abs(ratio - 1) >= least:
                found.append((time[start], ratio))
                index = end + 1
                continue
        index += 1
    return found


def average(time, signal, start, stop):
    """Time average of a sampled signal between two moments."""
    if not time[0] <= start < stop <= time[-1]:
        raise MeasureError(f"window {start} to {stop} outside the table")
    moments = [start] + [moment for moment in time if start < moment < stop] + [stop]
    values = [value_at(time, signal, moment) for moment in moments]
    area = sum(0.5 * (values[i] + values[i + 1]) * (moments[i + 1] - moments[i])
               for i in range(len(moments) - 1))
    return area / (stop - start)


def count_between(edges, start, stop):
    return sum(1 for edge in edges if start <= edge < stop)


def first_between(edges, start, stop):
    inside = [edge for edge in edges if start <= edge < stop]
    return inside[0] if inside else None


def event_edges(table, threshold):
    time = column(table, "time")
    return (rising_edges(time, column(table, "req_on"), threshold),
            rising_edges(time, column(table, "req_off"), threshold))


def show(name, value):
    print(f"{name} = {value:.6g}")


# ---------------------------------------------------------------- contrast threshold

def ramp_threshold(table, threshold, polarity):
    """Contrast at the first event of a ramp, I/I0 - 1 (ON) or 1 - I/I0 (OFF).

    None when an event fires before the ramp starts, when an event of the
    other polarity fires, or when no event fires.
    """
    time = column(table, "time")
    current = column(table, "ipd")
    start = current[0]
    if start <= 0:
        raise MeasureError("ramp current does not start positive")
    moved = next((moment for moment, value in zip(time, current)
                  if abs(value / start - 1) > 1e-4), None)
    if moved is None:
        raise MeasureError("ramp current never moves")
    on, off = event_edges(table, threshold)
    wanted, other = (on, off) if polarity > 0 else (off, on)
    if other or any(edge < moved for edge in wanted) or not wanted:
        return None
    ratio = value_at(time, current, wanted[0]) / start
    contrast = 100 * (ratio - 1) if polarity > 0 else 100 * (1 - ratio)
    return contrast, 1000 * (wanted[0] - moved)


def bench_ramp(folder, threshold):
    for polarity, name in ((1, "on"), (-1, "off")):
        table = read_table(os.path.join(folder, f"ramp_{name}.txt"))
        result = ramp_threshold(table, threshold, polarity)
        if result is not None:
            show(f"theta_{name}_pct", result[0])
            show(f"ramp_{name}_ms", result[1])


def drop_pixel(table, prefix):
    """The columns of a second pixel in a ramp table, under the names of the first."""
    return {"time": column(table, "time"), "ipd": column(table, "ipd"),
            "req_on": column(table, f"{prefix}_req_on"), "req_off": column(table, f"{prefix}_req_off")}


def first_event_level(table, prefix, level, threshold):
    """A level at the first event of a pixel, and the event's polarity (1 ON, -1 OFF)."""
    time = column(table, "time")
    on, off = event_edges(drop_pixel(table, prefix), threshold)
    if not on and not off:
        return None
    first, sign = min([(edge, 1) for edge in on] + [(edge, -1) for edge in off])
    return value_at(time, column(table, level), first), sign


def bench_vdd_drop(folder, threshold):
    for polarity, name in ((1, "on"), (-1, "off")):
        table = read_table(os.path.join(folder, f"ramp_{name}.txt"))
        drop = column(table, "steady_drop")[-1]
        if drop <= 0:
            raise MeasureError("vdd_drop: the steady drop is not positive")
        plain = ramp_threshold(table, threshold, polarity)
        lowered = ramp_threshold(drop_pixel(table, "steady"), threshold, polarity)
        if plain is None or lowered is None:
            continue
        show(f"theta_{name}_pct", plain[0])
        show(f"drop_theta_{name}_pct", lowered[0])
        show(f"{name}_shift_pct_per_mv", (lowered[0] - plain[0]) / (1000 * drop))
        if polarity > 0:
            found = first_event_level(table, "grow", "grow_drop", threshold)
            if found is not None:
                show("grow_event_mv", 1000 * found[0])
                show("grow_event_polarity", found[1])


def ramp_reach(table, polarity):
    """Contrast that a ramp has reached at its end, in %."""
    current = column(table, "ipd")
    ratio = current[-1] / current[0]
    return 100 * (ratio - 1) if polarity > 0 else 100 * (1 - ratio)


def slow_ratio(usual, slow, slow_table, threshold, polarity):
    """Slow-ramp contrast over the usual one, and whether the slow ramp fired.

    A slow ramp without any event gives the contrast reached at its end,
    a lower bound on the ratio. An event of the other polarity gives None.
    """
    if usual is None:
        return None, False
    if slow is not None:
        return slow[0] / usual[0], True
    on, off = event_edges(slow_table, threshold)
    if on or off:
        return None, False
    return ramp_reach(slow_table, polarity) / usual[0], False


def bench_slow_ramp(folder, threshold):
    for name, polarity in (("on", 1), ("off", -1)):
        usual = ramp_threshold(read_table(os.path.join(folder, f"ramp_{name}.txt")), threshold, polarity)
        slow_table = read_table(os.path.join(folder, f"slow_{name}.txt"))
        slow = ramp_threshold(slow_table, threshold, polarity)
        if usual is not None:
            show(f"theta_{name}_pct", usual[0])
        if slow is not None:
            show(f"slow_theta_{name}_pct", slow[0])
        ratio, fired = slow_ratio(usual, slow, slow_table, threshold, polarity)
        show(f"slow_{name}_fired", int(fired))
        if ratio is not None:
            show(f"{name}_ratio", ratio)


# ---------------------------------------------------------------- leak events

def leak_interval(table, threshold):
    """Time from the release of arst to the first event, with the events counted.

    With no event the interval is the whole window after the release, which
    is what a lower bound on it can claim.
    """
    time = column(table, "time")
    falls = falling_edges(time, column(table, "arst"), threshold)
    if not falls:
        raise MeasureError("leak: arst never falls")
    release = falls[-1]
    on, off = event_edges(table, threshold)
    events = sorted(edge for edge in on + off if edge > release)
    first = events[0] if events else time[-1]
    return first - release, len(events), bool(events)


def bench_leak(folder, threshold):
    table = read_table(os.path.join(folder, "leak.txt"))
    interval, count, fired = leak_interval(table, threshold)
    show("leak_interval_s", interval)
    show("leak_events", count)
    time = column(table, "time")
    for name in ("vamp", "vdiff"):
        signal = column(table, name)
        show(f"leak_{name}_drift_mv", 1000 * (signal[-1] - value_at(time, signal, 0.1 * time[-1])))


# ---------------------------------------------------------------- step latency

def step_latencies(table, threshold):
    """For every stimulus step, the first event after it and its polarity.

    Returns a list of (step time, ratio, latency or None, polarity of the
    first event or 0, events of the wrong polarity before the next step).
    """
    time = column(table, "time")
    found = steps(time, column(table, "ipd"))
    on, off = event_edges(table, threshold)
    results = []
    for number, (moment, ratio) in enumerate(found):
        stop = found[number + 1][0] if number + 1 < len(found) else time[-1] + 1
        first_on = first_between(on, moment, stop)
        first_off = first_between(off, moment, stop)
        candidates = [(edge, sign) for edge, sign in ((first_on, 1), (first_off, -1)) if edge is not None]
        wanted = 1 if ratio > 1 else -1
        wrong = count_between(off if wanted > 0 else on, moment, stop)
        if candidates:
            edge, sign = min(candidates)
            results.append((moment, ratio, edge - moment, sign, wrong))
        else:
            results.append((moment, ratio, None, 0, wrong))
    return results


def bench_quiet(folder, threshold):
    table = read_table(os.path.join(folder, "quiet.txt"))
    time = column(table, "time")
    results = step_latencies(table, threshold)
    if len(results) != 2:
        raise MeasureError(f"quiet: {len(results)} steps found, 2 expected")
    on, off = event_edges(table, threshold)
    first_step = results[0][0]
    quiet_start = first_step - 20e-3
    show("quiet_events", count_between(on + off, quiet_start, first_step))
    for name in ("vamp", "vdiff"):
        signal = column(table, name)
        drift = value_at(time, signal, first_step) - value_at(time, signal, quiet_start)
        show(f"quiet_{name}_drift_mv", 1000 * drift)
    early = count_between(on + off, 0, first_step)
    show("wrong_events", sum(result[4] for result in results))
    for (moment, ratio, latency, sign, wrong), name in zip(results, ("on", "off")):
        wanted = 1 if name == "on" else -1
        if (ratio > 1) != (wanted > 0):
            raise MeasureError(f"quiet: step at {moment} has the wrong direction")
        if early == 0 and latency is not None and sign == wanted:
            show(f"{name}_latency_ms", 1000 * latency)


def worst_latency(results, polarity, limit):
    """Largest latency of the test steps of one polarity.

    None when any of them has no event of its polarity within the limit.
    """
    chosen = [result for result in results if (result[1] > 1) == (polarity > 0)]
    if not chosen:
        return None
    worst = 0.0
    for moment, ratio, latency, sign, wrong in chosen:
        if latency is None or sign != polarity or wrong or latency > limit:
            return None
        worst = max(worst, latency)
    return worst


def bench_recovery(folder, threshold):
    table = read_table(os.path.join(folder, "recovery.txt"))
    results = step_latencies(table, threshold)
    tests = [result for result in results if 0.1 < abs(result[1] - 1) < 0.2]
    if len(tests) != 4:
        raise MeasureError(f"recovery: {len(tests)} test steps found, 4 expected")
    for moment, ratio, latency, sign, wrong in tests:
        if latency is not None:
            show(f"recovery_{1000 * moment:.0f}ms_latency_ms", 1000 * latency)
    for polarity, name in ((1, "on"), (-1, "off")):
        worst = worst_latency(tests, polarity, 20e-3)
        if worst is not None:
            show(f"{name}_latency_ms", 1000 * worst)


def bench_startup(folder, threshold):
    table = read_table(os.path.join(folder, "startup.txt"))
    time = column(table, "time")
    falls = rising_edges(time, [-value for value in column(table, "arst")], -threshold)
    if not falls:
        raise MeasureError("startup: arst never falls")
    release = falls[-1]
    results = [result for result in step_latencies(table, threshold) if result[0] > release]
    if len(results) != 1:
        raise MeasureError(f"startup: {len(results)} steps after arst, 1 expected")
    moment, ratio, latency, sign, wrong = results[0]
    on, off = event_edges(table, threshold)
    early = count_between(on + off, release, moment)
    show("startup_early_events", early)
    show("startup_arst_release_ms", 1000 * release)
    if early == 0 and latency is not None and sign == 1 and not wrong:
        show("latency_ms", 1000 * latency)


# ---------------------------------------------------------------- reference sequence

def sequence_errors(table, expected, threshold):
    """Missing, extra and wrong events over windows of allowed counts.

    Each window gives the least and most ON and OFF events; every event
    short of the least or beyond the most counts as one error.
    """
    on, off = event_edges(table, threshold)
    errors = 0
    for start, stop, on_least, on_most, off_least, off_most in expected:
        for edges, least, most in ((on, on_least, on_most), (off, off_least, off_most)):
            count = count_between(edges, start, stop)
            errors += max(0, least - count) + max(0, count - most)
    return errors, len(on) + len(off)


def read_windows(path):
    table = read_table(path)
    names = ("begin", "finish", "on_least", "on_most", "off_least", "off_most")
    rows = list(zip(*(column(table, name) for name in names)))
    for begin, finish, on_least, on_most, off_least, off_most in rows:
        if finish <= begin or not 0 <= on_least <= on_most or not 0 <= off_least <= off_most:
            raise MeasureError(f"{path}: bad window {begin} to {finish}")
    return rows


def bench_events(folder, threshold):
    table = read_table(os.path.join(folder, "events.txt"))
    windows = read_windows(os.path.join(folder, "events_windows.txt"))
    errors, total = sequence_errors(table, windows, threshold)
    show("events_total", total)
    show("errors", errors)
    time = column(table, "time")
    quiet = max((window for window in windows if window[3] == window[5] == 0),
                key=lambda window: window[1] - window[0])
    for name in ("vamp", "vdiff"):
        signal = column(table, name)
        drift = value_at(time, signal, quiet[1]) - value_at(time, signal, quiet[0])
        show(f"events_{name}_drift_mv", 1000 * drift)


# ---------------------------------------------------------------- supply current

def bench_supply(folder, threshold):
    table = read_table(os.path.join(folder, "supply.txt"))
    time = column(table, "time")
    on, off = event_edges(table, threshold)
    show("supply_events", len(on) + len(off))
    stop = time[-1]
    current = average(time, column(table, "idd"), stop - 2e-3, stop)
    show("idd_na", -1e9 * current)


# ---------------------------------------------------------------- test code

def decode(table, moment, threshold):
    time = column(table, "time")
    code = 0
    for bit in range(8):
        if value_at(time, column(table, f"b{bit}"), moment) > threshold:
            code += 1 << bit
    return code


def staircase_threshold(table, threshold, polarity):
    """Contrast of the code at the first event, from the starting code.

    (code - start)/(256 + start) for ON, (start - code)/(256 + start) for
    OFF, in %. None when the first event is early, of the other polarity,
    or missing.
    """
    time = column(table, "time")
    start = decode(table, time[0], threshold)
    moves = [moment for moment in time if decode(table, moment, threshold) != start]
    if not moves:
        raise MeasureError("staircase code never moves")
    on, off = event_edges(table, threshold)
    wanted, other = (on, off) if polarity > 0 else (off, on)
    if other or not wanted or wanted[0] < moves[0]:
        return None
    code = decode(table, wanted[0], threshold)
    return 100 * polarity * (code - start) / (256 + start)


def bench_test_code(folder, threshold):
    found = {}
    for name, polarity in (("dac_on", 1), ("light_on", 1), ("dac_off", -1), ("light_off", -1)):
        table = read_table(os.path.join(folder, f"test_code_{name}.txt"))
        found[name] = staircase_threshold(table, threshold, polarity)
        if found[name] is not None:
            show(f"test_code_{name}_pct", found[name])
    for name in ("on", "off"):
        dac, light = found[f"dac_{name}"], found[f"light_{name}"]
        if dac is not None and light is not None:
            show(f"error_{name}_pct", abs(dac - light))


# ---------------------------------------------------------------- small signal

def phase_margin(frequency, real, imag):
    """Phase margin and unity frequency of a loop gain T = real + j imag.

    The loop gain is positive at low frequency; the margin is 180 degrees
    plus the unwrapped phase where |T| first falls through 1.
    """
    if real[0] <= 0:
        raise MeasureError("loop gain is not positive at the lowest frequency")
    phase = [math.degrees(math.atan2(imag[0], real[0]))]
    for index in range(1, len(frequency)):
        step = math.degrees(math.atan2(imag[index], real[index])) - phase[-1]
        step -= 360 * round(step / 360)
        phase.append(phase[-1] + step)
    magnitude = [math.hypot(x, y) for x, y in zip(real, imag)]
    if magnitude[0] <= 1:
        raise MeasureError("loop gain is below 1 at the lowest frequency")
    for index in range(1, len(frequency)):
        if magnitude[index - 1] > 1 >= magnitude[index]:
            upper = math.log(magnitude[index - 1])
            lower = math.log(magnitude[index])
            share = upper / (upper - lower)
            low_f, high_f = math.log(frequency[index - 1]), math.log(frequency[index])
            unity = math.exp(low_f + share * (high_f - low_f))
            angle = phase[index - 1] + share * (phase[index] - phase[index - 1])
            return 180 + angle, unity
    raise MeasureError("loop gain never falls through 1")


def bench_loop(folder, threshold):
    table = read_table(os.path.join(folder, "loop.txt"))
    margin, unity = phase_margin(column(table, "frequency"), column(table, "loop_real"),
                                 column(table, "loop_imag"))
    show("phase_margin_deg", margin)
    show("unity_hz", unity)


# Bias line buffers by kind: nFET-input followers of pFET-gate lines,
# pFET-input followers of nFET-gate lines, and the flipped follower of vb_mirr
LINE_KINDS = {
    "p": ("pr", "diff", "on", "off", "refr"),
    "n": ("cas", "sf", "rst"),
    "f": ("mirr",),
}


def worst_margins(margins):
    """Smallest phase margin of each kind of line buffer, from margins by line."""
    worst = {}
    for kind, lines in LINE_KINDS.items():
        missing = [line for line in lines if line not in margins]
        if missing:
            raise MeasureError(f"no loop gain for line {', '.join(missing)}")
        worst[kind] = min(margins[line] for line in lines)
    return worst


def bench_line_loop(folder, threshold):
    margins = {}
    for lines in LINE_KINDS.values():
        for line in lines:
            table = read_table(os.path.join(folder, f"loop_{line}.txt"))
            margin, unity = phase_margin(column(table, "frequency"), column(table, "loop_real"),
                                         column(table, "loop_imag"))
            margins[line] = margin
            show(f"phase_margin_{line}_deg", margin)
            show(f"unity_{line}_hz", unity)
    for kind, margin in worst_margins(margins).items():
        show(f"phase_margin_{kind}_deg", margin)


def settle_time(time, signal, start, stop, band, lead=20e-6):
    """Time from start until signal stays within band of its level lead before start.

    The signal must be back inside the band by stop.
    """
    base = value_at(time, signal, start - lead)
    inside = [(when, value) for when, value in zip(time, signal) if start < when <= stop]
    if not inside:
        raise MeasureError(f"no time point after {start}")
    if abs(inside[-1][1] - base) > band:
        raise MeasureError(f"the line has not returned within {band} V by {stop}")
    last = start
    for when, value in inside:
        if abs(value - base) > band:
            last = when
    return last - start


def bench_line_dump(folder, threshold):
    table = read_table(os.path.join(folder, "line_dump.txt"))
    time = column(table, "time")
    far = column(table, "far")
    half = max(far) / 2
    ups, downs = rising_edges(time, far, half), falling_edges(time, far, half)
    if len(ups) != 1 or len(downs) != 1 or downs[0] < ups[0]:
        raise MeasureError("line_dump: the charge must step up once and then down once")
    up, down = ups[0], downs[0]
    line = column(table, "vb_mirr")
    base = value_at(time, line, up - 20e-6)
    peak = max(abs(value - base) for when, value in zip(time, line) if up < when < down - 20e-6)
    show("dump_up_peak_mv", 1000 * peak)
    show("dump_up_settle_us", 1e6 * settle_time(time, line, up, down - 20e-6, 1e-3))
    show("dump_down_settle_us", 1e6 * settle_time(time, line, down, time[-1], 1e-3))


def cutoff(frequency, real, imag):
    """Frequency where |H| falls 3 dB below its value at the lowest frequency."""
    level = [20 * math.log10(math.hypot(x, y)) for x, y in zip(real, imag)]
    target = level[0] - 3
    for index in range(1, len(frequency)):
        if level[index - 1] > target >= level[index]:
            share = (level[index - 1] - target) / (level[index - 1] - level[index])
            low_f, high_f = math.log(frequency[index - 1]), math.log(frequency[index])
            return math.exp(low_f + share * (high_f - low_f))
    raise MeasureError("response never falls by 3 dB")


def bench_buffer_ac(folder, threshold):
    table = read_table(os.path.join(folder, "buffer_ac.txt"))
    show("f3db_hz", cutoff(column(table, "frequency"), column(table, "response_real"),
                           column(table, "response_imag")))


def bench_noise(folder, threshold):
    response = read_table(os.path.join(folder, "noise_cutoff.txt"))
    show("noise_cutoff_hz", cutoff(column(response, "frequency"), column(response, "response_real"),
                                   column(response, "response_imag")))
    table = read_table(os.path.join(folder, "noise.txt"))
    rms = column(table, "rms")[-1]
    slope = column(table, "slope")[-1]
    if slope <= 0 or rms < 0:
        raise MeasureError("noise: gain or noise not positive")
    show("noise_pct", 100 * rms / slope)


# ---------------------------------------------------------------- preamp headroom

def follow_range(inputs, outputs, tails, tolerance=10e-3, saturation=0.1, least_span=0.1):
    """Widest span of inputs that the follower tracks with its tail saturated.

    The follower's own offset, the median of output less input over the
    points with a saturated tail, is taken out first, so a mismatch sample
    with an offset above the tolerance is still judged by its slope.
    """
    saturated = sorted(out - inp for inp, out, tail in zip(inputs, outputs, tails) if tail >= saturation)
    if not saturated:
        raise MeasureError("the buffer's tail never saturates")
    offset = saturated[len(saturated) // 2]
    good = [abs(out - inp - offset) <= tolerance and tail >= saturation
            for inp, out, tail in zip(inputs, outputs, tails)]
    if not any(good):
        raise MeasureError("the buffer follows no input")
    runs, start = [], None
    for index, flag in enumerate(good + [False]):
        if flag and start is None:
            start = index
        elif not flag and start is not None:
            runs.append((start, index - 1))
            start = None
    first, last = max(runs, key=lambda run: run[1] - run[0])
    low, high = sorted((inputs[first], inputs[last]))
    if high - low < least_span:
        raise MeasureError("the buffer follows no input range")
    return low, high


def headroom(centre, gain, low, high):
    """Margins of the centre plus and minus a 60% excursion inside the range."""
    if gain <= 0:
        raise MeasureError("preamp gain not positive")
    excursion = gain * math.log(1.6)
    return 1000 * (centre - excursion - low), 1000 * (high - centre - excursion)


def bench_preamp_range(folder, threshold):
    follow = read_table(os.path.join(folder, "preamp_follow.txt"), increasing=False)
    low, high = follow_range(column(follow, "v-sweep"), column(follow, "follow"),
                             column(follow, "tail"))
    point = read_table(os.path.join(folder, "preamp_centre.txt"))
    centre, gain = column(point, "centre")[0], column(point, "gain")[0]
    show("buffer_follow_low_v", low)
    show("buffer_follow_high_v", high)
    low_margin, high_margin = headroom(centre, gain, low, high)
    show("low_margin_mv", low_margin)
    show("high_margin_mv", high_margin)


# ---------------------------------------------------------------- test DAC

def dac_off(table):
    """Largest current into or out of pd with test_en low, in pA."""
    return 1e12 * max(abs(value) for value in column(table, "ipd"))


def dac_linearity(table, nominal_pd=0.45):
    """Gain error and steps of the DAC over a nested code and pd sweep.

    Gain error is |I/(ibase (1 + code/256)) - 1| in %, worst over every
    point and at the nominal pd. Steps between adjacent codes at one pd are
    in % of the ideal LSB (ibase/256); a falling step is counted.
    """
    codes, levels = column(table, "code"), column(table, "pdv")
    currents, bases = column(table, "ipd"), column(table, "ibase")
    if any(base <= 0 for base in bases):
        raise MeasureError("DAC base current not positive")
    errors = [100 * abs(current / (base * (1 + round(code) / 256)) - 1)
              for code, current, base in zip(codes, currents, bases)]
    nominal = [error for error, level in zip(errors, levels) if abs(level - nominal_pd) < 1e-3]
    if not nominal:
        raise MeasureError(f"DAC sweep has no point at pd = {nominal_pd} V")
    steps = []
    for index in range(1, len(codes)):
        if round(codes[index]) == round(codes[index - 1]) + 1 and abs(levels[index] - levels[index - 1]) < 1e-6:
            lsb = bases[index] / 256
            steps.append(100 * (currents[index] - currents[index - 1]) / lsb)
    if not steps:
        raise MeasureError("DAC sweep has no adjacent codes")
    return {"gain_err": max(errors), "gain_err_nom": max(nominal), "step_min": min(steps),
            "step_max": max(steps), "steps_down": sum(1 for step in steps if step < 0)}


def bench_dac_check(folder, threshold):
    off = read_table(os.path.join(folder, "dac_off.txt"))
    show("dac_off_pa", dac_off(off))
    show("dac_idd_off_pa", 1e12 * value_at(column(off, "v-sweep"), column(off, "iddp"), 0.45))
    on = read_table(os.path.join(folder, "dac_on.txt"), increasing=False)
    result = dac_linearity(on)
    show("dac_gain_err_pct", result["gain_err"])
    show("dac_gain_err_nom_pct", result["gain_err_nom"])
    show("dac_step_min_pct", result["step_min"])
    show("dac_step_max_pct", result["step_max"])
    show("dac_steps_down", result["steps_down"])
    codes, levels = column(on, "code"), column(on, "pdv")
    first = next(index for index, (code, level) in enumerate(zip(codes, levels))
                 if round(code) == 0 and abs(level - 0.45) < 1e-3)
    show("dac_idd_on_na", 1e9 * column(on, "iddp")[first])


# ---------------------------------------------------------------- handshake

def falling_edges(time, signal, threshold):
    return rising_edges(time, [-value for value in signal], -threshold)


def first_after(edges, moment):
    later = [edge for edge in edges if edge > moment]
    if not later:
        raise MeasureError(f"no edge after {moment}")
    return later[0]


def handshake_figures(table, marks, threshold):
    """Timing, request counts and leakage ratio of the handshake testbench.

    The refractory time runs from ack falling to rst_ca falling after the ON
    pulse, the rst_mirr width from its rise to its fall there, and the gap
    from the end of rst_mirr to the end of rst_ca.
    """
    time = column(table, "time")
    release = column(marks, "arst_release")[0]
    blocked = column(marks, "blocked_off")[0]
    pulse = column(marks, "on_pulse")[0]
    late = column(marks, "late_off")[0]
    if not release < blocked < pulse < late < time[-1]:
        raise MeasureError("handshake marks out of order")
    on, off = event_edges(table, threshold)
    figures = {}
    probe = release * 2 / 3
    figures["arst_errors"] = sum((
        value_at(time, column(table, "req_on"), probe) > threshold,
        value_at(time, column(table, "req_off"), probe) > threshold,
        value_at(time, column(table, "rst_ca"), probe) < threshold,
        value_at(time, column(table, "rst_mirr"), probe) < threshold))
    figures["blocked_count"] = count_between(off, blocked - 0.1e-3, pulse - 0.1e-3)
    figures["req_count"] = count_between(on + off, pulse - 0.1e-3, late - 0.1e-3)
    figures["req_off_count"] = count_between(off, late - 0.1e-3, time[-1] + 1)
    ca_falls = falling_edges(time, column(table, "rst_ca"), threshold)
    figures["arst_refr_ms"] = 1000 * (first_after(ca_falls, release) - release)
    ack_end = first_after(falling_edges(time, column(table, "ack"), threshold), pulse)
    mirr_start = first_after(rising_edges(time, column(table, "rst_mirr"), threshold), pulse - 0.1e-3)
    mirr_end = first_after(falling_edges(time, column(table, "rst_mirr"), threshold), mirr_start)
    ca_end = first_after(ca_falls, ack_end)
    figures["refr_ms"] = 1000 * (ca_end - ack_end)
    figures["mirr_us"] = 1e6 * (mirr_end - mirr_start)
    figures["mirr_gap_ms"] = 1000 * (ca_end - mirr_end)
    figures["idle_na"] = -1e9 * average(time, column(table, "idd"), pulse - 0.3e-3, pulse - 0.05e-3)
    charge, leak = column(marks, "charge")[0], column(marks, "leak")[0]
    figures["refr_leak_fa"] = 1e15 * leak
    if leak > 0:
        figures["refr_leak_ratio"] = charge / leak
    return figures


SHORTEST = ("arst_refr_ms", "refr_ms", "mirr_us", "mirr_gap_ms")


def worst_of_responders(fast, slow):
    """Figures of the fast responder, with each time taken as the shorter of the two.

    The request and error counts of the slow responder follow under slow_ names.
    """
    if set(fast) != set(slow):
        raise MeasureError("the two handshake copies give different figures")
    worst = dict(fast)
    for name in SHORTEST:
        worst[name] = min(fast[name], slow[name])
    for name in ("arst_errors", "blocked_count", "req_count", "req_off_count"):
        worst[f"slow_{name}"] = slow[name]
    return worst


def bench_handshake_check(folder, threshold):
    marks = read_table(os.path.join(folder, "handshake_marks.txt"))
    fast = handshake_figures(read_table(os.path.join(folder, "handshake.txt")), marks, threshold)
    slow = handshake_figures(read_table(os.path.join(folder, "handshake_slow.txt")), marks, threshold)
    for name, value in worst_of_responders(fast, slow).items():
        show(name, value)


# ---------------------------------------------------------------- array

ARRAY_OTHERS = 16383


def supply_ratio(table, moment, pixels, span=2e-3):
    """Array supply current over that of the pixel under test times the count.

    Both are averaged over span before moment. A ratio away from 1 means that
    the instance's m did not reach every device.
    """
    time = column(table, "time")
    pixel = average(time, column(table, "idd"), moment - span, moment)
    array = average(time, column(table, "idd_array"), moment - span, moment)
    if pixel <= 0:
        raise MeasureError("pixel supply current not positive")
    return array / (pixels * pixel)


def line_drop(time, line, moment, stop=math.inf):
    """Fall of a line from its value at moment to its lowest value up to stop."""
    later = [value for when, value in zip(time, line) if moment < when <= stop]
    if not later:
        raise MeasureError(f"no time point after {moment}")
    return value_at(time, line, moment) - min(later)


def openings(time, reset, vamp, threshold, delay):
    """vamp a fixed delay after each fall of a pixel's rst_mirr."""
    return [value_at(time, vamp, edge + delay) for edge in falling_edges(time, reset, threshold)]


def centre_shift(table, threshold, delay=20e-6):
    """vamp of the pixel under test less that of the lone pixel as rst_mirr opens.

    The k-th opening of one is paired with the k-th of the other, each
    sampled delay after its own edge. Returns the difference of largest size,
    with its sign, and the number of openings.
    """
    time = column(table, "time")
    array = openings(time, column(table, "rst_mirr"), column(table, "vamp"), threshold, delay)
    lone = openings(time, column(table, "lone_rst_mirr"), column(table, "lone_vamp"), threshold, delay)
    if not array or not lone:
        raise MeasureError("rst_mirr never opens")
    if len(array) != len(lone):
        raise MeasureError(f"rst_mirr opens {len(array)} times in the array and {len(lone)} times alone")
    worst = max((here - alone for here, alone in zip(array, lone)), key=abs)
    return worst, len(array)


def bench_array_global(folder, threshold):
    table = read_table(os.path.join(folder, "array_global.txt"))
    windows = read_windows(os.path.join(folder, "array_global_windows.txt"))
    time = column(table, "time")
    found = steps(time, column(table, "ipd"))
    if not found:
        raise MeasureError("array_global: the light never changes")
    first = found[0][0]

    # The array instance stands for 16 383 pixels only if m reached every
    # device, so the figures are not printed when its current disagrees.
    ratio = supply_ratio(table, first, ARRAY_OTHERS)
    show("array_supply_ratio", ratio)
    if abs(ratio - 1) > 0.01:
        raise MeasureError(f"array supply current is {ratio:.4f} times that of {ARRAY_OTHERS} pixels")

    errors, total = sequence_errors(table, windows, threshold)
    lone = {"time": time, "req_on": column(table, "lone_req_on"), "req_off": column(table, "lone_req_off")}
    show("array_events", total)
    show("errors", errors)
    show("lone_errors", sequence_errors(lone, windows, threshold)[0])
    show("vb_mirr_arst_drop_mv", 1000 * line_drop(time, column(table, "vb_mirr"), time[0], first))
    show("vb_mirr_drop_mv", 1000 * line_drop(time, column(table, "vb_mirr"), first))
    show("lone_vb_mirr_drop_mv", 1000 * line_drop(time, column(table, "lone_vb_mirr"), first))

    shift, count = centre_shift(table, threshold)
    show("centre_edges", count)
    show("centre_shift_mv", 1000 * shift)
    show("centre_mv", 1000 * abs(shift))


ARRAY_GROUPS = ("main", "second")


def largest_change(time, signal, moment):
    """Largest size of signal less its value at moment, over the time after it."""
    base = value_at(time, signal, moment)
    later = [abs(value - base) for when, value in zip(time, signal) if when > moment]
    if not later:
        raise MeasureError(f"no time point after {moment}")
    return max(later)


def group_table(table, group):
    """The requests of one array group, under the names that event_edges reads."""
    return {"time": column(table, "time"), "req_on": column(table, f"{group}_req_on"),
            "req_off": column(table, f"{group}_req_off")}


def bench_array_quiet(folder, threshold, name):
    """Events of the pixel under test and of the array where every window is quiet."""
    table = read_table(os.path.join(folder, f"{name}.txt"))
    windows = read_windows(os.path.join(folder, f"{name}_windows.txt"))
    time = column(table, "time")
    settled = windows[0][1]

    ratio = supply_ratio(table, settled, ARRAY_OTHERS)
    show("array_supply_ratio", ratio)
    if abs(ratio - 1) > 0.01:
        raise MeasureError(f"array supply current is {ratio:.4f} times that of {ARRAY_OTHERS} pixels")

    groups = [group for group in ARRAY_GROUPS if f"{group}_req_on" in table]
    if not groups:
        raise MeasureError(f"{name}: no array requests in the table")
    show("array_events", sum(sequence_errors(group_table(table, group), windows, threshold)[0]
                             for group in groups))
    show("events", sequence_errors(table, windows, threshold)[0])
    show("vdiff_swing_mv", 1000 * largest_change(time, column(table, "vdiff"), settled))
    if "vb_rst" in table:
        show("vb_rst_drop_mv", 1000 * line_drop(time, column(table, "vb_rst"), settled))
    if "vb_pr_drop" in table:
        show("vb_pr_error_mv", 1000 * largest_change(time, column(table, "vb_pr_drop"), settled))


def bench_array_supply(folder, threshold):
    bench_array_quiet(folder, threshold, "array_supply")


def bench_array_hot(folder, threshold):
    bench_array_quiet(folder, threshold, "array_hot")


BENCHES = {
    "ramp": bench_ramp,
    "slow_ramp": bench_slow_ramp,
    "leak": bench_leak,
    "quiet": bench_quiet,
    "recovery": bench_recovery,
    "startup": bench_startup,
    "events": bench_events,
    "supply": bench_supply,
    "test_code": bench_test_code,
    "loop": bench_loop,
    "line_loop": bench_line_loop,
    "line_dump": bench_line_dump,
    "buffer_ac": bench_buffer_ac,
    "noise": bench_noise,
    "preamp_range": bench_preamp_range,
    "dac_check": bench_dac_check,
    "handshake_check": bench_handshake_check,
    "array_global": bench_array_global,
    "array_supply": bench_array_supply,
    "vdd_drop": bench_vdd_drop,
    "array_hot": bench_array_hot,
}


def main(arguments):
    if len(arguments) != 1 or arguments[0] not in BENCHES:
        print(f"usage: measure.py {{{','.join(BENCHES)}}}", file=sys.stderr)
        return 2
    try:
        folder = run_folder()
        threshold = logic_threshold() if arguments[0] not in ("loop", "line_loop", "line_dump", "buffer_ac", "noise", "preamp_range", "dac_check") else 0.0
        BENCHES[arguments[0]](folder, threshold)
    except MeasureError as error:
        print(f"measure.py {arguments[0]}: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
