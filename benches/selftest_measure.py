#!/usr/bin/env python3
# ============================================================================
# selftest_measure.py    sequencer codes against the DAC staircases
# ============================================================================
"""Figures of the selftest testbench.

The deck writes one table, selftest.txt, whose phase column is 0 while the
sequencer runs, 1 on the ON staircase, 2 on the OFF staircase, and 3 and 4
on the ON and OFF single code steps. The sequencer's codes are read from its
output pins at the end of phase 0. A staircase code is the code held at the
first event of its polarity. The OFF staircase runs down from code 48, so
its contrast x is converted to the sequencer's OFF scale, where code k steps
from k to 0, as k = 256 x/(1 - x). A single-step code is the smallest trial
code that fires, from trials at the sequencer's code less 2 to plus 1.
"""

import os
import re
import sys

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import measure  # noqa: E402
from measure import MeasureError, column, show  # noqa: E402

ON_START = 0
OFF_START = 48
PHASES = 5
TRIAL_OFFSETS = (-2, -1, 0, 1)

SEQUENCER = os.path.join(os.path.dirname(os.path.abspath(__file__)), "..", "rtl", "irolux_selftest.sv")
CLOCK_PERIOD = 100e-6


# ---------------------------------------------------------------- tables

def phases(table):
    """The table cut into its five phases, each a table of its own."""
    marks = [round(value) for value in column(table, "phase")]
    parts = {}
    for number in range(PHASES):
        rows = [index for index, mark in enumerate(marks) if mark == number]
        if len(rows) < 2:
            raise MeasureError(f"phase {number} has no data")
        if rows[-1] - rows[0] + 1 != len(rows):
            raise MeasureError(f"phase {number} is not one stretch of time")
        parts[number] = {name: values[rows[0]:rows[-1] + 1] for name, values in table.items()}
    return parts


def pin_code(table, prefix, index, threshold):
    """Code on the eight pins prefix0 to prefix7 at one row."""
    return sum(1 << bit for bit in range(8) if column(table, f"{prefix}{bit}")[index] > threshold)


# ---------------------------------------------------------------- sequencer

def sequencer_result(table, threshold):
    """code_on, code_off and pass at the end of the sequencer's phase."""
    if column(table, "done")[-1] <= threshold:
        raise MeasureError("the sequencer has not finished by the end of its phase")
    return (pin_code(table, "on", -1, threshold), pin_code(table, "off", -1, threshold),
            int(column(table, "pass")[-1] > threshold))


def first_on_latency(table, threshold):
    """Time from the code step before the first ON event to that event.

    None when there is no ON event or when the last change of code before it
    was not a step up.
    """
    time = column(table, "time")
    on, _ = measure.event_edges(table, threshold)
    if not on:
        return None
    codes = [measure.decode(table, moment, threshold) for moment in time]
    change = None
    for index in range(1, len(time)):
        if time[index] > on[0]:
            break
        if codes[index] != codes[index - 1]:
            change = index
    if change is None or codes[change] < codes[change - 1]:
        return None
    return on[0] - time[change]


# ---------------------------------------------------------------- staircases

def staircase_code(table, threshold, polarity):
    """Starting code and the code held at the first event of the polarity.

    None when that event comes before the first step, when an event of the
    other polarity fires, or when no event fires.
    """
    time = column(table, "time")
    start = measure.decode(table, time[0], threshold)
    moves = [moment for moment in time if measure.decode(table, moment, threshold) != start]
    if not moves:
        raise MeasureError("staircase code never moves")
    on, off = measure.event_edges(table, threshold)
    wanted, other = (on, off) if polarity > 0 else (off, on)
    if other or not wanted or wanted[0] < moves[0]:
        return None
    return start, measure.decode(table, wanted[0], threshold)


def off_code(start, code):
    """Staircase OFF code on the sequencer's scale, k = 256 x/(1 - x)."""
    contrast = (start - code) / (256 + start)
    return 256 * contrast / (1 - contrast)


def code_error(sequencer, staircase):
    """Largest difference of the ON and OFF codes, in LSB."""
    return max(abs(found - reference) for found, reference in zip(sequencer, staircase))


# ---------------------------------------------------------------- single code steps

def step_trials(table, threshold, polarity):
    """Trial code and whether an event of the polarity fired, for each trial.

    A trial is one release of arst and the first code change after it, ON
    from code 0 up to the trial code and OFF from the trial code down to 0.
    Its window runs from that step to the next assertion of arst or the end
    of the table.
    """
    time = column(table, "time")
    arst = column(table, "arst")
    releases = measure.falling_edges(time, arst, threshold)
    asserts = measure.rising_edges(time, arst, threshold)
    on, off = measure.event_edges(table, threshold)
    wanted = on if polarity > 0 else off
    trials = []
    for release in releases:
        held = measure.decode(table, release, threshold)
        step = next((moment for moment in time
                     if moment > release and measure.decode(table, moment, threshold) != held), None)
        if step is None:
            raise MeasureError(f"no code step after the release of arst at {release}")
        stepped = measure.decode(table, step, threshold)
        before, after = (held, stepped) if polarity > 0 else (stepped, held)
        if before != 0 or after == 0:
            raise MeasureError(f"trial at {release} steps from code {held} to {stepped}")
        end = min([edge for edge in asserts if edge > step] + [time[-1]])
        trials.append((after, measure.count_between(wanted, step, end) > 0))
    return trials


def step_code(trials, found):
    """Single-step code and its distance from the sequencer's code.

    The trials must sit at found less 2 to plus 1 and fire from some code
    upward. The code is None where it lies outside that span, and the
    distance is then 2, which stands for 2 or more. None for both when the
    trials are not those codes or do not fire from one code upward.
    """
    codes = [code for code, _ in trials]
    if codes != [found + offset for offset in TRIAL_OFFSETS]:
        return None, None
    fired = [flag for _, flag in trials]
    if any(earlier and not later for earlier, later in zip(fired, fired[1:])):
        return None, None
    if fired[0] or not any(fired):
        return None, 2
    first = codes[fired.index(True)]
    return first, abs(found - first)


# ---------------------------------------------------------------- settle time

def default_parameter(path, name):
    """Default of one integer parameter of the sequencer's source."""
    if not os.path.isfile(path):
        raise MeasureError(f"missing sequencer source {path}")
    with open(path) as handle:
        text = handle.read()
    found = re.findall(rf"\bparameter\s+int\s+{name}\s*=\s*(\d+)\s*[,;)]", text)
    if len(found) != 1:
        raise MeasureError(f"{path}: {len(found)} defaults of {name}, one expected")
    return int(found[0])


def arst_refractory(table, threshold):
    """Time from the release of arst to the release of rst_ca after it.

    None when rst_ca is still asserted at the end of the table.
    """
    time = column(table, "time")
    releases = measure.falling_edges(time, column(table, "arst"), threshold)
    if len(releases) != 1:
        raise MeasureError(f"{len(releases)} releases of arst, one expected")
    reset = column(table, "rst_ca")
    if measure.value_at(time, reset, releases[0]) <= threshold:
        raise MeasureError("rst_ca is not asserted when arst is released")
    later = [edge for edge in measure.falling_edges(time, reset, threshold) if edge > releases[0]]
    if not later:
        return None
    return later[0] - releases[0]


def bench_selftest_settle(folder, threshold):
    settle = CLOCK_PERIOD * default_parameter(SEQUENCER, "SETTLE_CYCLES")
    refractory = arst_refractory(measure.read_table(os.path.join(folder, "selftest_settle.txt")), threshold)
    if refractory is None:
        print("selftest_measure.py: rst_ca still asserted at the end of the run", file=sys.stderr)
        return
    show("refractory_ms", 1000 * refractory)
    show("settle_margin_ms", 1000 * (settle - refractory))


# ---------------------------------------------------------------- bench

def bench_selftest(folder, threshold):
    parts = phases(measure.read_table(os.path.join(folder, "selftest.txt")))
    code_on, code_off, passed = sequencer_result(parts[0], threshold)
    show("selftest_code_on", code_on)
    show("selftest_code_off", code_off)
    show("pass", passed)
    latency = first_on_latency(parts[0], threshold)
    if latency is not None:
        show("selftest_on_latency_ms", 1000 * latency)

    stair_on = staircase_code(parts[1], threshold, 1)
    stair_off = staircase_code(parts[2], threshold, -1)
    if stair_on is not None:
        if stair_on[0] != ON_START:
            raise MeasureError(f"ON staircase starts at code {stair_on[0]}, not {ON_START}")
        show("staircase_code_on", stair_on[1])
    if stair_off is not None:
        if stair_off[0] != OFF_START:
            raise MeasureError(f"OFF staircase starts at code {stair_off[0]}, not {OFF_START}")
        show("staircase_code_off", off_code(*stair_off))
    if stair_on is not None and stair_off is not None:
        show("code_error_lsb", code_error((code_on, code_off), (stair_on[1], off_code(*stair_off))))

    errors = []
    for name, found, part, polarity in (("on", code_on, parts[3], 1), ("off", code_off, parts[4], -1)):
        code, error = step_code(step_trials(part, threshold, polarity), found)
        if error is None:
            print(f"selftest_measure.py: {name.upper()} single steps not about code {found}", file=sys.stderr)
        if code is not None:
            show(f"step_code_{name}", code)
        errors.append(error)
    if None not in errors:
        show("step_error_lsb", max(errors))


BENCHES = {
    "selftest": bench_selftest,
    "selftest_settle": bench_selftest_settle,
}


def main(arguments):
    if len(arguments) != 1 or arguments[0] not in BENCHES:
        print(f"usage: selftest_measure.py {{{','.join(BENCHES)}}}", file=sys.stderr)
        return 2
    try:
        BENCHES[arguments[0]](measure.run_folder(), measure.logic_threshold())
    except MeasureError as error:
        print(f"selftest_measure.py: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
