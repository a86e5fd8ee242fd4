# ============================================================================
# test_measure.py    known-answer tests of the testbench measurements
# ============================================================================

import cmath
import math
import os
import sys
import tempfile
import unittest

sys.path.insert(0, os.path.join(os.path.dirname(__file__), "..", "benches"))
import measure  # noqa: E402

VDD = 1.8
HALF = VDD / 2


def write_table(folder, name, columns):
    names = list(columns)
    rows = zip(*(columns[key] for key in names))
    with open(os.path.join(folder, name), "w") as handle:
        handle.write(" ".join(names) + "\n")
        for row in rows:
            handle.write(" ".join(f"{value:.12e}" for value in row) + "\n")


def run_measure(bench, tables):
    """Runs a bench's measurement on tables written to a fresh run folder.

    Returns the exit status and the printed figures by name.
    """
    from io import StringIO
    folder = tempfile.mkdtemp()
    for name, table in tables.items():
        write_table(folder, name, table)
    os.environ["SIGNOFF_DIR"] = folder
    os.environ["SIGNOFF_VDD"] = str(VDD)
    saved = sys.stdout, sys.stderr
    sys.stdout, sys.stderr = StringIO(), StringIO()
    try:
        status = measure.main([bench])
        printed = sys.stdout.getvalue()
    finally:
        sys.stdout, sys.stderr = saved
    return status, dict(line.split(" = ") for line in printed.splitlines())


def grid(stop, step):
    count = int(round(stop / step))
    return [index * step for index in range(count + 1)]


def pulse_train(time, starts, width=200e-6):
    """A request that rises at each start and falls after width."""
    signal = []
    for moment in time:
        level = 0.0
        for start in starts:
            if start <= moment < start + width:
                level = min(1.0, (moment - start) / 1e-7)
        signal.append(VDD * level)
    return signal


def pwl(time, points):
    values = []
    for moment in time:
        for (t0, v0), (t1, v1) in zip(points, points[1:]):
            if t0 <= moment <= t1:
                values.append(v0 + (v1 - v0) * (moment - t0) / (t1 - t0))
                break
        else:
            values.append(points[-1][1])
    return values


class Tables(unittest.TestCase):

    def setUp(self):
        self.folder = tempfile.mkdtemp()

    def test_missing_table_fails(self):
        with self.assertRaises(measure.MeasureError):
            measure.read_table(os.path.join(self.folder, "absent.txt"))

    def test_garbled_line_fails(self):
        path = os.path.join(self.folder, "bad.txt")
        with open(path, "w") as handle:
            handle.write("time ipd\n0 1e-10\n1e-3 nonsense\n")
        with self.assertRaises(measure.MeasureError):
            measure.read_table(path)

    def test_short_line_fails(self):
        path = os.path.join(self.folder, "short.txt")
        with open(path, "w") as handle:
            handle.write("time ipd req_on\n0 1e-10 0\n1e-3 1e-10\n")
        with self.assertRaises(measure.MeasureError):
            measure.read_table(path)

    def test_time_must_not_fall(self):
        path = os.path.join(self.folder, "back.txt")
        with open(path, "w") as handle:
            handle.write("time ipd\n0 1\n2e-3 1\n1e-3 1\n")
        with self.assertRaises(measure.MeasureError):
            measure.read_table(path)

    def test_equal_printed_times_pass(self):
        path = os.path.join(self.folder, "equal.txt")
        with open(path, "w") as handle:
            handle.write("time req_on\n0 0\n1e-3 0\n1e-3 1.8\n2e-3 1.8\n")
        table = measure.read_table(path)
        self.assertEqual(measure.rising_edges(table["time"], table["req_on"], HALF), [1e-3])

    def test_missing_column_fails(self):
        write_table(self.folder, "t.txt", {"time": [0, 1], "ipd": [1, 1]})
        table = measure.read_table(os.path.join(self.folder, "t.txt"))
        with self.assertRaises(measure.MeasureError):
            measure.column(table, "req_on")


class Waveforms(unittest.TestCase):

    def test_rising_edge_interpolated(self):
        time = [0, 1, 2, 3]
        signal = [0, 0, 2, 2]
        self.assertAlmostEqual(measure.rising_edges(time, signal, 0.5)[0], 1.25)
        self.assertEqual(measure.rising_edges(time, [2, 2, 0, 0], 0.5), [])

    def test_steps_found_and_ramp_ignored(self):
        time = grid(60e-3, 10e-6)
        base = 1e-9
        current = pwl(time, [(0, base), (25e-3, base), (25.01e-3, 1.15 * base),
                             (40e-3, 1.15 * base), (40.01e-3, 0.85 * 1.15 * base),
                             (45e-3, 0.85 * 1.15 * base)])
        # a slow ramp after 45 ms must not count
        current = [value * (math.exp(0.005e3 * (moment - 45e-3)) if moment > 45e-3 else 1)
                   for moment, value in zip(time, current)]
        found = measure.steps(time, current)
        self.assertEqual(len(found), 2)
        self.assertAlmostEqual(found[0][0], 25e-3, delta=20e-6)
        self.assertAlmostEqual(found[0][1], 1.15, places=3)
        self.assertAlmostEqual(found[1][1], 0.85, places=3)

    def test_average_known_area(self):
        time = grid(4e-3, 1e-5)
        signal = [-20e-9 if moment < 2e-3 else -40e-9 for moment in time]
        self.assertAlmostEqual(measure.average(time, signal, 2e-3, 4e-3) * 1e9, -40, places=6)
        self.assertAlmostEqual(measure.average(time, signal, 0, 4e-3) * 1e9, -30, delta=0.05)


class Ramp(unittest.TestCase):

    def ramp_table(self, direction, on_events, off_events):
        time = grid(32e-3, 20e-6)
        rate = 5.0
        start = 6e-3
        current = [1e-10 * math.exp(direction * rate * max(moment - start, 0)) for moment in time]
        return {"time": time, "ipd": current,
                "req_on": pulse_train(time, on_events), "req_off": pulse_train(time, off_events)}

    def test_on_threshold_known(self):
        table = self.ramp_table(1, [16e-3], [])
        theta, delay = measure.ramp_threshold(table, HALF, 1)
        self.assertAlmostEqual(theta, 100 * (math.exp(5.0 * 10e-3) - 1), delta=0.01)
        self.assertAlmostEqual(delay, 10.0, delta=0.05)

    def test_off_threshold_positive(self):
        table = self.ramp_table(-1, [], [16e-3])
        theta, delay = measure.ramp_threshold(table, HALF, -1)
        self.assertAlmostEqual(theta, 100 * (1 - math.exp(-5.0 * 10e-3)), delta=0.01)

    def test_early_or_wrong_event_gives_nothing(self):
        self.assertIsNone(measure.ramp_threshold(self.ramp_table(1, [3e-3, 16e-3], []), HALF, 1))
        self.assertIsNone(measure.ramp_threshold(self.ramp_table(1, [16e-3], [20e-3]), HALF, 1))
        self.assertIsNone(measure.ramp_threshold(self.ramp_table(1, [], []), HALF, 1))


class VddDrop(unittest.TestCase):

    def tables(self, steady_on=16.5e-3, steady_off=16.5e-3, grow=(), grow_off=(20e-3,), drop=5e-3):
        """Ramps of the plain pixel (events at 16 ms) and of the pixel 5 mV low."""
        tables = {}
        for direction, name in ((1, "on"), (-1, "off")):
            table = Ramp().ramp_table(direction, [16e-3] if direction > 0 else [],
                                      [16e-3] if direction < 0 else [])
            time = table["time"]
            steady = steady_on if direction > 0 else steady_off
            table["steady_req_on"] = pulse_train(time, [steady] if direction > 0 else [])
            table["steady_req_off"] = pulse_train(time, [steady] if direction < 0 else [])
            table["steady_drop"] = [drop] * len(time)
            if direction > 0:
                table["grow_req_on"] = pulse_train(time, list(grow))
                table["grow_req_off"] = pulse_train(time, list(grow_off))
                # the drop grows by 0.2 mV per ms from 6 ms
                table["grow_drop"] = [2e-4 * 1000 * max(moment - 6e-3, 0) for moment in time]
            tables[name] = table
        return tables

    def run_bench(self, tables):
        return run_measure("vdd_drop", {f"ramp_{name}.txt": table for name, table in tables.items()})

    def test_shift_per_mv_with_sign(self):
        status, found = self.run_bench(self.tables(steady_on=16.5e-3, steady_off=15.5e-3))
        self.assertEqual(status, 0)
        on = (100 * (math.exp(5.0 * 10.5e-3) - 1) - 100 * (math.exp(5.0 * 10e-3) - 1)) / 5
        off = (100 * (1 - math.exp(-5.0 * 9.5e-3)) - 100 * (1 - math.exp(-5.0 * 10e-3))) / 5
        self.assertAlmostEqual(float(found["on_shift_pct_per_mv"]), on, delta=0.002)
        self.assertAlmostEqual(float(found["off_shift_pct_per_mv"]), off, delta=0.002)
        self.assertGreater(float(found["on_shift_pct_per_mv"]), 0)
        self.assertLess(float(found["off_shift_pct_per_mv"]), 0)

    def test_grow_event_level_and_polarity(self):
        status, found = self.run_bench(self.tables())
        self.assertAlmostEqual(float(found["grow_event_mv"]), 2.8, delta=0.01)
        self.assertEqual(found["grow_event_polarity"], "-1")
        status, found = self.run_bench(self.tables(grow=(17e-3,), grow_off=(24e-3,)))
        self.assertAlmostEqual(float(found["grow_event_mv"]), 2.2, delta=0.01)
        self.assertEqual(found["grow_event_polarity"], "1")
        status, found = self.run_bench(self.tables(grow=(), grow_off=()))
        self.assertEqual(status, 0)
        self.assertNotIn("grow_event_mv", found)

    def test_bad_drop_fails(self):
        self.assertEqual(self.run_bench(self.tables(drop=0.0))[0], 1)
        tables = self.tables()
        del tables["off"]["steady_drop"]
        self.assertEqual(self.run_bench(tables)[0], 1)


class SlowRamp(unittest.TestCase):

    def test_ratio_of_fired_ramps(self):
        fast = Ramp().ramp_table(1, [16e-3], [])
        usual = measure.ramp_threshold(fast, HALF, 1)
        slow_table = Ramp().ramp_table(1, [26e-3], [])
        slow = measure.ramp_threshold(slow_table, HALF, 1)
        ratio, fired = measure.slow_ratio(usual, slow, slow_table, HALF, 1)
        self.assertTrue(fired)
        expected = (math.exp(5.0 * 20e-3) - 1) / (math.exp(5.0 * 10e-3) - 1)
        self.assertAlmostEqual(ratio, expected, delta=0.01)

    def test_silent_slow_ramp_gives_its_reach(self):
        for direction, polarity in ((1, 1), (-1, -1)):
            fast = Ramp().ramp_table(direction, *(([16e-3], []) if polarity > 0 else ([], [16e-3])))
            usual = measure.ramp_threshold(fast, HALF, polarity)
            silent = Ramp().ramp_table(direction, [], [])
            ratio, fired = measure.slow_ratio(usual, None, silent, HALF, polarity)
            self.assertFalse(fired)
            reach = math.exp(direction * 5.0 * 26e-3)
            reach = 100 * (reach - 1) if polarity > 0 else 100 * (1 - reach)
            self.assertAlmostEqual(ratio, reach / usual[0], delta=0.01)
            self.assertGreater(ratio, 2)

    def test_wrong_event_gives_nothing(self):
        fast = Ramp().ramp_table(1, [16e-3], [])
        usual = measure.ramp_threshold(fast, HALF, 1)
        wrong = Ramp().ramp_table(1, [], [20e-3])
        self.assertEqual(measure.slow_ratio(usual, None, wrong, HALF, 1), (None, False))


class Leak(unittest.TestCase):

    def table(self, events):
        time = grid(1.2, 1e-4)
        arst = [VDD if moment < 0.5e-3 else 0.0 for moment in time]
        return {"time": time, "ipd": [1e-10] * len(time), "arst": arst,
                "req_on": pulse_train(time, events), "req_off": [0.0] * len(time)}

    def test_first_event_after_release(self):
        interval, count, fired = measure.leak_interval(self.table([0.3005, 0.9]), HALF)
        self.assertAlmostEqual(interval, 0.3, delta=1e-4)
        self.assertEqual((count, fired), (2, True))

    def test_no_event_gives_the_window(self):
        interval, count, fired = measure.leak_interval(self.table([]), HALF)
        self.assertAlmostEqual(interval, 1.2 - 0.5e-3, delta=1e-4)
        self.assertEqual((count, fired), (0, False))

    def test_arst_never_falling_fails(self):
        table = self.table([])
        table["arst"] = [VDD] * len(table["time"])
        with self.assertRaises(measure.MeasureError):
            measure.leak_interval(table, HALF)


class Latency(unittest.TestCase):

    def table(self, on_events, off_events):
        time = grid(100e-3, 20e-6)
        base = 1e-10
        current = pwl(time, [(0, base), (20e-3, base), (20.01e-3, 1.15 * base),
                             (50e-3, 1.15 * base), (50.01e-3, 1.3 * base),
                             (80e-3, 1.3 * base), (80.01e-3, 0.85 * 1.3 * base),
                             (100e-3, 0.85 * 1.3 * base)])
        return {"time": time, "ipd": current,
                "req_on": pulse_train(time, on_events), "req_off": pulse_train(time, off_events)}

    def test_worst_in_both_orders(self):
        for first, second in ((3e-3, 7e-3), (7e-3, 3e-3)):
            results = measure.step_latencies(self.table([20e-3 + first, 50e-3 + second], [85e-3]), HALF)
            worst = measure.worst_latency(results, 1, 20e-3)
            self.assertAlmostEqual(worst, 7e-3, delta=3e-5)

    def test_off_latency_and_polarity(self):
        results = measure.step_latencies(self.table([25e-3, 55e-3], [84e-3]), HALF)
        self.assertAlmostEqual(measure.worst_latency(results, -1, 20e-3), 4e-3, delta=3e-5)
        self.assertEqual(results[2][3], -1)

    def test_missing_or_wrong_event_gives_nothing(self):
        results = measure.step_latencies(self.table([25e-3], [84e-3]), HALF)
        self.assertIsNone(measure.worst_latency(results, 1, 20e-3))
        results = measure.step_latencies(self.table([25e-3, 55e-3], [30e-3, 84e-3]), HALF)
        self.assertIsNone(measure.worst_latency(results, 1, 20e-3))
        results = measure.step_latencies(self.table([25e-3, 75e-3], [84e-3]), HALF)
        self.assertIsNone(measure.worst_latency(results, 1, 20e-3))


class Sequence(unittest.TestCase):

    def test_errors_counted(self):
        time = grid(40e-3, 20e-6)
        windows = [(0, 10e-3, 0, 0, 0, 0), (10e-3, 20e-3, 1, 1, 0, 0), (20e-3, 30e-3, 0, 0, 1, 1),
                   (30e-3, 40e-3, 0, 0, 0, 0)]
        clean = {"time": time, "req_on": pulse_train(time, [11e-3]), "req_off": pulse_train(time, [21e-3])}
        self.assertEqual(measure.sequence_errors(clean, windows, HALF), (0, 2))
        # one extra ON, one missing OFF, one OFF in a quiet window
        faulty = {"time": time, "req_on": pulse_train(time, [11e-3, 13e-3]),
                  "req_off": pulse_train(time, [35e-3])}
        self.assertEqual(measure.sequence_errors(faulty, windows, HALF)[0], 3)

    def test_allowed_range(self):
        time = grid(20e-3, 20e-6)
        windows = [(0, 20e-3, 1, 2, 0, 0)]
        for starts, errors in (([5e-3], 0), ([5e-3, 9e-3], 0), ([], 1), ([3e-3, 5e-3, 9e-3], 1)):
            table = {"time": time, "req_on": pulse_train(time, starts), "req_off": pulse_train(time, [])}
            self.assertEqual(measure.sequence_errors(table, windows, HALF)[0], errors)


class Staircase(unittest.TestCase):

    def table(self, start, direction, event, polarity):
        time = grid(46e-3, 20e-6)
        columns = {"time": time}
        codes = [start + direction * (0 if moment < 6e-3 else int((moment - 6e-3) / 1e-3) + 1)
                 for moment in time]
        for bit in range(8):
            columns[f"b{bit}"] = [VDD * ((code >> bit) & 1) for code in codes]
        columns["req_on"] = pulse_train(time, [event] if polarity > 0 else [])
        columns["req_off"] = pulse_train(time, [event] if polarity < 0 else [])
        return columns

    def test_on_contrast_from_code(self):
        # code 13 is applied from 18 ms to 19 ms
        value = measure.staircase_threshold(self.table(0, 1, 18.5e-3, 1), HALF, 1)
        self.assertAlmostEqual(value, 100 * 13 / 256, places=6)

    def test_off_contrast_from_start(self):
        # from code 48 down, code 35 is applied from 18 ms to 19 ms
        value = measure.staircase_threshold(self.table(48, -1, 18.5e-3, -1), HALF, -1)
        self.assertAlmostEqual(value, 100 * 13 / 304, places=6)

    def test_wrong_polarity_gives_nothing(self):
        self.assertIsNone(measure.staircase_threshold(self.table(0, 1, 18.5e-3, -1), HALF, 1))


class SmallSignal(unittest.TestCase):

    def test_phase_margin_two_poles(self):
        gain, pole1, pole2 = 1000.0, 10.0, 1e4
        frequency = [10 ** (index / 50) for index in range(0, 351)]
        loop = [gain / ((1 + 1j * f / pole1) * (1 + 1j * f / pole2)) for f in frequency]
        margin, unity = measure.phase_margin(frequency, [x.real for x in loop], [x.imag for x in loop])
        # exact unity frequency and margin of this loop
        low, high = 1.0, 1e6
        for _ in range(200):
            middle = math.sqrt(low * high)
            value = abs(gain / ((1 + 1j * middle / pole1) * (1 + 1j * middle / pole2)))
            low, high = (middle, high) if value > 1 else (low, middle)
        exact = 180 + math.degrees(cmath.phase(gain / ((1 + 1j * low / pole1) * (1 + 1j * low / pole2))))
        self.assertAlmostEqual(unity, low, delta=0.02 * low)
        self.assertAlmostEqual(margin, exact, delta=0.5)

    def test_negative_loop_gain_fails(self):
        frequency = [1, 10, 100]
        with self.assertRaises(measure.MeasureError):
            measure.phase_margin(frequency, [-10, -5, -0.5], [0, 0, 0])

    def test_cutoff_single_pole(self):
        frequency = [10 ** (index / 40) for index in range(-80, 241)]
        response = [1 / (1 + 1j * f / 100.0) for f in frequency]
        value = measure.cutoff(frequency, [x.real for x in response], [x.imag for x in response])
        self.assertAlmostEqual(value, 100.0, delta=1.0)


class Headroom(unittest.TestCase):

    def test_follow_range_needs_saturated_tail(self):
        inputs = [0.2 + 0.01 * index for index in range(150)]
        outputs = [min(value, 1.495) for value in inputs]
        tails = [max(0.0, value - 0.649) for value in inputs]
        low, high = measure.follow_range(inputs, outputs, tails)
        self.assertAlmostEqual(low, 0.75, places=6)
        self.assertAlmostEqual(high, 1.50, places=6)

    def test_follow_range_swept_down(self):
        inputs = [0.2 + 0.01 * index for index in range(150)]
        outputs = [min(value, 1.495) for value in inputs]
        tails = [max(0.0, value - 0.649) for value in inputs]
        low, high = measure.follow_range(inputs[::-1], outputs[::-1], tails[::-1])
        self.assertAlmostEqual(low, 0.75, places=6)
        self.assertAlmostEqual(high, 1.50, places=6)

    def test_follow_range_takes_out_the_offset(self):
        inputs = [0.2 + 0.01 * index for index in range(150)]
        for offset in (0.02, -0.02):
            outputs = [min(value + offset, 1.495 + offset) for value in inputs]
            tails = [max(0.0, value - 0.649) for value in inputs]
            low, high = measure.follow_range(inputs, outputs, tails)
            self.assertAlmostEqual(low, 0.75, places=6)
            self.assertAlmostEqual(high, 1.50, places=6)

    def test_headroom_margins_and_sign(self):
        gain = 0.2
        excursion = gain * math.log(1.6)
        low_margin, high_margin = measure.headroom(1.0, gain, 0.7, 1.5)
        self.assertAlmostEqual(low_margin, 1000 * (0.3 - excursion), places=6)
        self.assertAlmostEqual(high_margin, 1000 * (0.5 - excursion), places=6)
        # a centre below the range gives a negative margin
        self.assertLess(measure.headroom(0.6, gain, 0.7, 1.5)[0], 0)
        with self.assertRaises(measure.MeasureError):
            measure.headroom(1.0, -gain, 0.7, 1.5)

    def test_no_following_fails(self):
        with self.assertRaises(measure.MeasureError):
            inputs = [0.5 + 0.01 * index for index in range(50)]
            measure.follow_range(inputs, [0.0] * len(inputs), [0.2] * len(inputs))
        with self.assertRaises(measure.MeasureError):
            measure.follow_range([0.5, 0.6], [0.5, 0.6], [0.0, 0.05])


class Dac(unittest.TestCase):

    def sweep(self, gain=1.0, dip_at=None, order=(0.35, 0.45, 0.55)):
        columns = {"v-sweep": [], "code": [], "pdv": [], "ipd": [], "ibase": [], "iddp": []}
        for level in order:
            for code in range(65):
                current = gain * 1e-8 * (1 + code / 256)
                if dip_at is not None and code == dip_at and level == 0.45:
                    current -= 2e-8 / 256
                for name, value in (("v-sweep", code), ("code", code), ("pdv", level),
                                    ("ipd", current), ("ibase", 1e-8), ("iddp", 3e-8)):
                    columns[name].append(value)
        return columns

    def test_ideal_dac(self):
        result = measure.dac_linearity(self.sweep())
        self.assertAlmostEqual(result["gain_err"], 0, places=9)
        self.assertAlmostEqual(result["step_min"], 100, places=6)
        self.assertEqual(result["steps_down"], 0)

    def test_gain_error_known(self):
        result = measure.dac_linearity(self.sweep(gain=1.02))
        self.assertAlmostEqual(result["gain_err"], 2.0, places=6)
        self.assertAlmostEqual(result["gain_err_nom"], 2.0, places=6)

    def test_falling_step_counted_in_any_order(self):
        for order in ((0.35, 0.45, 0.55), (0.55, 0.45, 0.35)):
            result = measure.dac_linearity(self.sweep(dip_at=20, order=order))
            self.assertEqual(result["steps_down"], 1)
            self.assertAlmostEqual(result["step_min"], -100, places=6)
            self.assertAlmostEqual(result["step_max"], 300, places=6)

    def test_off_current_either_sign(self):
        for values, worst in (([1e-14, -7e-14, 2e-14], 0.07), ([-1e-14, 7e-14, -2e-14], 0.07)):
            self.assertAlmostEqual(measure.dac_off({"ipd": values}), worst, places=9)

    def test_missing_nominal_level_fails(self):
        with self.assertRaises(measure.MeasureError):
            measure.dac_linearity(self.sweep(order=(0.35, 0.55)))


class Handshake(unittest.TestCase):

    def table(self, refractory=3.3e-3, mirror=189e-6, requests=(5.0e-3,)):
        time = grid(9.7e-3, 1e-6)
        release, ack_start, ack_end = 30e-6, 5.002e-3, 5.004e-3

        def level(condition):
            return [VDD if condition(moment) else 0.0 for moment in time]
        return {
            "time": time,
            "req_on": pulse_train(time, list(requests), width=2.5e-6),
            "req_off": pulse_train(time, [9.6e-3], width=2.5e-6),
            "rst_ca": level(lambda t: t < release + refractory or ack_start <= t < ack_end + refractory),
            "rst_mirr": level(lambda t: t < release + mirror or ack_start <= t < ack_start + mirror),
            "ack": level(lambda t: ack_start <= t < ack_end),
            "idd": [-1e-10] * len(time),
        }

    def marks(self, charge=1e-12, leak=4e-14):
        return {"row": [0], "arst_release": [30e-6], "blocked_off": [1e-3], "on_pulse": [5e-3],
                "late_off": [9.6e-3], "charge": [charge], "leak": [leak]}

    def test_known_timing(self):
        figures = measure.handshake_figures(self.table(), self.marks(), HALF)
        self.assertAlmostEqual(figures["refr_ms"], 3.3, delta=0.01)
        self.assertAlmostEqual(figures["mirr_us"], 189, delta=2)
        self.assertAlmostEqual(figures["mirr_gap_ms"], 3.3 + 0.002 - 0.189, delta=0.01)
        self.assertAlmostEqual(figures["arst_refr_ms"], 3.3, delta=0.01)
        self.assertEqual(figures["req_count"], 1)
        self.assertEqual(figures["arst_errors"], 0)
        self.assertAlmostEqual(figures["idle_na"], 0.1, places=6)
        self.assertAlmostEqual(figures["refr_leak_ratio"], 25, places=6)

    def test_double_request_counted(self):
        figures = measure.handshake_figures(self.table(requests=(5.0e-3, 8.5e-3)), self.marks(), HALF)
        self.assertEqual(figures["req_count"], 2)

    def test_no_ratio_for_leakage_into_the_node(self):
        figures = measure.handshake_figures(self.table(), self.marks(leak=-1e-14), HALF)
        self.assertNotIn("refr_leak_ratio", figures)

    def test_marks_out_of_order_fail(self):
        marks = self.marks()
        marks["on_pulse"] = [0.5e-3]
        with self.assertRaises(measure.MeasureError):
            measure.handshake_figures(self.table(), marks, HALF)

    def test_shorter_time_of_either_responder(self):
        short = measure.handshake_figures(self.table(refractory=2.6e-3), self.marks(), HALF)
        long = measure.handshake_figures(self.table(refractory=3.4e-3, requests=(5.0e-3, 8.5e-3)),
                                         self.marks(), HALF)
        for fast, slow in ((short, long), (long, short)):
            worst = measure.worst_of_responders(fast, slow)
            self.assertAlmostEqual(worst["refr_ms"], 2.6, delta=0.01)
            self.assertEqual(worst["req_count"], fast["req_count"])
            self.assertEqual(worst["slow_req_count"], slow["req_count"])

    def test_responders_with_other_figures_fail(self):
        fast = measure.handshake_figures(self.table(), self.marks(), HALF)
        slow = measure.handshake_figures(self.table(), self.marks(leak=-1e-14), HALF)
        with self.assertRaises(measure.MeasureError):
            measure.worst_of_responders(fast, slow)


class ArrayGlobal(unittest.TestCase):

    STEP = 5e-6

    def table(self, levels=(1.000, 0.973, 1.012), lone_levels=(1.000, 1.000, 1.000),
              falls=(0.9e-3, 11.2e-3, 26.2e-3), lone_delay=40e-6, supply=1.0):
        """The light falls tenfold at 10 ms and rises back at 25 ms.

        After each fall of rst_mirr, vamp leaves its reset level 10 us later
        for the next of its levels, so a sample taken at the edge reads the
        old level.
        """
        time = grid(40e-3, self.STEP)
        lone_falls = [fall + lone_delay for fall in falls]

        def reset(moments):
            return [VDD if any(fall - 0.19e-3 <= t < fall for fall in moments) else 0.0 for t in time]

        def amplifier(moments, values):
            signal = []
            for t in time:
                value = 1.1
                for fall, level in zip(moments, values):
                    if t >= fall + 10e-6:
                        value = level
                signal.append(value)
            return signal

        light = pwl(time, [(0, 1e-9), (10e-3, 1e-9), (10.01e-3, 1e-10), (25e-3, 1e-10),
                           (25.01e-3, 1e-9), (40e-3, 1e-9)])
        line = pwl(time, [(0, 0.276), (5e-3, 0.276), (5.5e-3, 0.2), (6e-3, 0.276), (11.2e-3, 0.276),
                          (11.3e-3, 0.249), (20e-3, 0.2505), (40e-3, 0.276)])
        return {
            "time": time, "ipd": light,
            "idd": [33e-9] * len(time), "idd_array": [supply * 16383 * 33e-9] * len(time),
            "req_on": pulse_train(time, [26e-3]), "req_off": pulse_train(time, [11e-3]),
            "vamp": amplifier(falls, levels), "rst_mirr": reset(falls), "vb_mirr": line,
            "lone_req_on": pulse_train(time, [26e-3]), "lone_req_off": pulse_train(time, [11e-3]),
            "lone_vamp": amplifier(lone_falls, lone_levels), "lone_rst_mirr": reset(lone_falls),
            "lone_vb_mirr": [0.2762] * len(time),
        }

    def windows(self):
        return {"row": [0, 1, 2], "begin": [0, 10e-3, 25e-3], "finish": [10e-3, 25e-3, 40e-3],
                "on_least": [0, 0, 1], "on_most": [0, 0, 1], "off_least": [0, 1, 0], "off_most": [0, 1, 0]}

    def test_centre_known_with_sign(self):
        shift, count = measure.centre_shift(self.table(), HALF)
        self.assertAlmostEqual(1000 * shift, -27.0, delta=0.01)
        self.assertEqual(count, 3)

    def test_worst_in_both_orders(self):
        for levels in ((1.000, 0.973, 1.012), (1.000, 1.012, 0.973)):
            self.assertAlmostEqual(1000 * measure.centre_shift(self.table(levels=levels), HALF)[0],
                                   -27.0, delta=0.01)
        for levels in ((1.031, 0.995, 1.000), (1.000, 0.995, 1.031)):
            self.assertAlmostEqual(1000 * measure.centre_shift(self.table(levels=levels), HALF)[0],
                                   31.0, delta=0.01)

    def test_line_drop_after_the_first_change(self):
        table = self.table()
        self.assertAlmostEqual(1000 * measure.line_drop(table["time"], table["vb_mirr"], 10e-3),
                               27.0, delta=0.01)
        self.assertAlmostEqual(1000 * measure.line_drop(table["time"], table["vb_mirr"], 0, 10e-3),
                               76.0, delta=0.01)

    def test_supply_ratio(self):
        table = self.table(supply=0.98)
        self.assertAlmostEqual(measure.supply_ratio(table, 10e-3, 16383), 0.98, places=6)

    def test_unequal_or_missing_openings_fail(self):
        table = self.table()
        extra = self.table(falls=(0.9e-3, 11.2e-3, 26.2e-3, 30e-3))
        table["rst_mirr"] = extra["rst_mirr"]
        with self.assertRaises(measure.MeasureError):
            measure.centre_shift(table, HALF)
        table = self.table()
        table["lone_rst_mirr"] = [0.0] * len(table["time"])
        with self.assertRaises(measure.MeasureError):
            measure.centre_shift(table, HALF)
        del table["lone_vamp"]
        with self.assertRaises(measure.MeasureError):
            measure.centre_shift(table, HALF)

    def run_bench(self, table):
        return run_measure("array_global", {"array_global.txt": table,
                                            "array_global_windows.txt": self.windows()})

    def test_bench_figures(self):
        status, found = self.run_bench(self.table())
        self.assertEqual(status, 0)
        self.assertEqual(found["errors"], "0")
        self.assertEqual(found["centre_edges"], "3")
        self.assertAlmostEqual(float(found["centre_mv"]), 27.0, delta=0.01)
        self.assertAlmostEqual(float(found["vb_mirr_drop_mv"]), 27.0, delta=0.01)
        self.assertAlmostEqual(float(found["vb_mirr_arst_drop_mv"]), 76.0, delta=0.01)
        self.assertAlmostEqual(float(found["lone_vb_mirr_drop_mv"]), 0.0, delta=1e-6)

    def test_bench_refuses_bad_input(self):
        table = self.table(supply=0.98)
        status, found = self.run_bench(table)
        self.assertEqual(status, 1)
        self.assertNotIn("errors", found)
        table = self.table()
        table["ipd"] = [1e-9] * len(table["time"])
        self.assertEqual(self.run_bench(table)[0], 1)
        table = self.table()
        del table["lone_rst_mirr"]
        status, found = self.run_bench(table)
        self.assertEqual(status, 1)
        self.assertNotIn("centre_mv", found)
        table = self.table()
        table["vamp"][100] = math.nan
        self.assertEqual(self.run_bench(table)[0], 1)


class LineLoop(unittest.TestCase):

    MARGINS = {"pr": 56.7, "diff": 58.1, "on": 68.1, "off": 59.7, "refr": 75.3,
               "cas": 58.7, "sf": 62.0, "rst": 69.5, "mirr": 90.7}

    def test_worst_of_each_kind(self):
        worst = measure.worst_margins(self.MARGINS)
        self.assertAlmostEqual(worst["p"], 56.7)
        self.assertAlmostEqual(worst["n"], 58.7)
        self.assertAlmostEqual(worst["f"], 90.7)

    def test_worst_in_both_orders(self):
        for low, high in (("pr", "refr"), ("refr", "pr")):
            margins = dict(self.MARGINS, **{low: 47.0, high: 80.0})
            self.assertAlmostEqual(measure.worst_margins(margins)["p"], 47.0)
        for low, high in (("cas", "rst"), ("rst", "cas")):
            margins = dict(self.MARGINS, **{low: 46.0, high: 71.0})
            self.assertAlmostEqual(measure.worst_margins(margins)["n"], 46.0)

    def test_missing_line_fails(self):
        margins = dict(self.MARGINS)
        del margins["sf"]
        with self.assertRaises(measure.MeasureError):
            measure.worst_margins(margins)

    def run_bench(self, loops):
        frequency = [10 ** (index / 50) for index in range(-50, 351)]
        tables = {}
        for line, (gain, pole2) in loops.items():
            loop = [gain / ((1 + 1j * f / 1.0) * (1 + 1j * f / pole2)) for f in frequency]
            tables[f"loop_{line}.txt"] = {"frequency": frequency, "loop_real": [x.real for x in loop],
                                          "loop_imag": [x.imag for x in loop]}
        return run_measure("line_loop", tables)

    def test_bench_takes_the_second_pole(self):
        # gain 1000 over a pole at 1 Hz crosses unity near 1 kHz; a second
        # pole at 1 kHz leaves about 52 degrees, at 100 kHz about 89
        loops = {line: (1000.0, 1e5) for line in self.MARGINS}
        loops["off"] = (1000.0, 1e3)
        status, found = self.run_bench(loops)
        self.assertEqual(status, 0)
        self.assertAlmostEqual(float(found["phase_margin_p_deg"]), 51.8, delta=1.0)
        self.assertAlmostEqual(float(found["phase_margin_off_deg"]), 51.8, delta=1.0)
        self.assertAlmostEqual(float(found["phase_margin_n_deg"]), 89.4, delta=1.0)

    def test_bench_missing_table_fails(self):
        loops = {line: (1000.0, 1e5) for line in self.MARGINS if line != "mirr"}
        status, found = self.run_bench(loops)
        self.assertEqual(status, 1)
        self.assertNotIn("phase_margin_f_deg", found)


class LineDump(unittest.TestCase):

    def table(self, up_tail=40e-6, down_tail=90e-6, end=0.0):
        """The charge steps up at 0.5 ms and down at 2 ms; the line leaves 0.27 V by
        the size of the step and comes back in a straight line over each tail."""
        time = grid(3.5e-3, 1e-6)
        far = pwl(time, [(0, 0), (0.5e-3, 0), (0.501e-3, 0.175), (2e-3, 0.175), (2.001e-3, 0)])
        line = pwl(time, [(0, 0.27), (0.5e-3, 0.27), (0.501e-3, 0.37), (0.501e-3 + up_tail, 0.27),
                          (2e-3, 0.27), (2.001e-3, 0.20), (2.001e-3 + down_tail, 0.27 + end),
                          (3.5e-3, 0.27 + end)])
        return {"time": time, "vb_mirr": line, "far": far}

    def test_settle_known(self):
        table = self.table()
        up = measure.settle_time(table["time"], table["vb_mirr"], 0.5005e-3, 1.98e-3, 1e-3)
        down = measure.settle_time(table["time"], table["vb_mirr"], 2.0005e-3, 3.5e-3, 1e-3)
        # the line is inside 1 mV for the last 1% of each straight return
        self.assertAlmostEqual(1e6 * up, 0.5 + 40 * 0.99, delta=1.5)
        self.assertAlmostEqual(1e6 * down, 0.5 + 90 * (1 - 1 / 70), delta=1.5)

    def test_bench_in_both_orders(self):
        for up_tail, down_tail in ((40e-6, 90e-6), (90e-6, 40e-6)):
            status, found = run_measure("line_dump", {"line_dump.txt": self.table(up_tail, down_tail)})
            self.assertEqual(status, 0)
            self.assertAlmostEqual(float(found["dump_up_settle_us"]), 1e6 * up_tail, delta=2)
            self.assertAlmostEqual(float(found["dump_down_settle_us"]), 1e6 * down_tail, delta=2)
            self.assertAlmostEqual(float(found["dump_up_peak_mv"]), 100, delta=1)

    def test_line_left_off_or_missing_steps_fail(self):
        self.assertEqual(run_measure("line_dump", {"line_dump.txt": self.table(end=0.003)})[0], 1)
        table = self.table()
        table["far"] = [0.0] * len(table["time"])
        self.assertEqual(run_measure("line_dump", {"line_dump.txt": table})[0], 1)
        del table["far"]
        self.assertEqual(run_measure("line_dump", {"line_dump.txt": table})[0], 1)


class ArrayQuiet(unittest.TestCase):

    STEP = 10e-6

    def table(self, pixel=(), main=(), second=(), supply=1.0, swing=0.012):
        """Quiet windows from 15 ms; vdiff steps by swing at 20 ms and back at 30 ms."""
        time = grid(45e-3, self.STEP)
        vdiff = pwl(time, [(0, 0.40), (20e-3, 0.40), (20.01e-3, 0.40 + swing), (30e-3, 0.40 + swing),
                           (30.01e-3, 0.40), (45e-3, 0.40)])
        line = pwl(time, [(0, 0.407), (15e-3, 0.407), (16e-3, 0.403), (45e-3, 0.406)])
        return {"time": time, "ipd": [1e-10] * len(time),
                "idd": [32e-9] * len(time), "idd_array": [supply * 16383 * 32e-9] * len(time),
                "req_on": pulse_train(time, pixel), "req_off": [0.0] * len(time),
                "main_req_on": pulse_train(time, main), "main_req_off": [0.0] * len(time),
                "second_req_on": [0.0] * len(time), "second_req_off": pulse_train(time, second),
                "vdiff": vdiff, "vb_rst": line}

    def windows(self):
        return {"row": [0, 1], "begin": [0, 15e-3], "finish": [15e-3, 45e-3],
                "on_least": [0, 0], "on_most": [0, 0], "off_least": [0, 0], "off_most": [0, 0]}

    def run_bench(self, table):
        return run_measure("array_hot", {"array_hot.txt": table, "array_hot_windows.txt": self.windows()})

    def test_largest_change_either_sign(self):
        time = grid(10e-3, 1e-4)
        for size in (0.012, -0.012):
            signal = pwl(time, [(0, 0.4), (5e-3, 0.4), (6e-3, 0.4 + size), (10e-3, 0.4)])
            self.assertAlmostEqual(measure.largest_change(time, signal, 2e-3), 0.012, places=9)

    def test_quiet_run(self):
        status, found = self.run_bench(self.table())
        self.assertEqual(status, 0)
        self.assertEqual(found["events"], "0")
        self.assertEqual(found["array_events"], "0")
        self.assertAlmostEqual(float(found["vdiff_swing_mv"]), 12.0, delta=0.01)
        self.assertAlmostEqual(float(found["vb_rst_drop_mv"]), 4.0, delta=0.01)

    def test_events_counted_apart(self):
        status, found = self.run_bench(self.table(pixel=[20e-3], main=[22e-3, 33e-3], second=[40e-3]))
        self.assertEqual(status, 0)
        self.assertEqual(found["events"], "1")
        self.assertEqual(found["array_events"], "3")

    def test_bad_input_fails(self):
        status, found = self.run_bench(self.table(supply=0.97))
        self.assertEqual(status, 1)
        self.assertNotIn("events", found)
        table = self.table()
        del table["main_req_on"], table["main_req_off"], table["second_req_on"], table["second_req_off"]
        self.assertEqual(self.run_bench(table)[0], 1)
        table = self.table()
        del table["vdiff"]
        self.assertEqual(self.run_bench(table)[0], 1)


class Command(unittest.TestCase):

    def quietly(self, arguments):
        from io import StringIO
        saved, sys.stderr = sys.stderr, StringIO()
        try:
            return measure.main(arguments), sys.stderr.getvalue()
        finally:
            sys.stderr = saved

    def test_missing_run_folder_fails(self):
        saved = os.environ.pop("SIGNOFF_DIR", None)
        try:
            status, message = self.quietly(["ramp"])
            self.assertEqual(status, 1)
            self.assertIn("SIGNOFF_DIR", message)
        finally:
            if saved is not None:
                os.environ["SIGNOFF_DIR"] = saved

    def test_missing_table_fails(self):
        os.environ["SIGNOFF_DIR"] = tempfile.mkdtemp()
        os.environ["SIGNOFF_VDD"] = "1.8"
        status, message = self.quietly(["quiet"])
        self.assertEqual(status, 1)
        self.assertIn("missing table", message)

    def test_noise_percent(self):
        folder = tempfile.mkdtemp()
        write_table(folder, "noise.txt", {"row": [0], "rms": [4e-4], "slope": [0.2]})
        frequency = [10 ** (index / 40) for index in range(-40, 161)]
        response = [1 / (1 + 1j * f / 18.0) for f in frequency]
        write_table(folder, "noise_cutoff.txt", {"frequency": frequency,
                                                 "response_real": [x.real for x in response],
                                                 "response_imag": [x.imag for x in response]})
        os.environ["SIGNOFF_DIR"] = folder
        from io import StringIO
        saved, sys.stdout = sys.stdout, StringIO()
        try:
            self.assertEqual(measure.main(["noise"]), 0)
            printed = sys.stdout.getvalue()
        finally:
            sys.stdout = saved
        self.assertIn("noise_pct = 0.2\n", printed)
        found = dict(line.split(" = ") for line in printed.splitlines())
        self.assertAlmostEqual(float(found["noise_cutoff_hz"]), 18.0, delta=0.2)


if __name__ == "__main__":
    unittest.main()
