# ============================================================================
# test_selftest_measure.py    known-answer tests of the selftest figures
# ============================================================================

import contextlib
import io
import os
import sys
import tempfile
import unittest
from unittest import mock

sys.path.insert(0, os.path.join(os.path.dirname(__file__), "..", "benches"))
import measure  # noqa: E402
import selftest_measure  # noqa: E402

VDD = 1.8
HALF = VDD / 2
STEP = 20e-6


def write_table(folder, name, columns):
    names = list(columns)
    with open(os.path.join(folder, name), "w") as handle:
        handle.write(" ".join(names) + "\n")
        for row in zip(*(columns[key] for key in names)):
            handle.write(" ".join(f"{value:.12e}" for value in row) + "\n")


def pulses(time, starts, width=50e-6):
    return [VDD if any(start <= moment < start + width for start in starts) else 0.0 for moment in time]


def bits(prefix, codes):
    return {f"{prefix}{bit}": [VDD * ((code >> bit) & 1) for code in codes] for bit in range(8)}


def stair(moment, begin, start, direction):
    """Code of a staircase that steps every millisecond from begin."""
    if moment < begin:
        return start
    return start + direction * (int((moment - begin) / 1e-3) + 1)


def trial_times(begin, count=4, length=6e-3):
    """Start, arst release and step of each single-step trial from begin."""
    return [(begin + index * length, begin + index * length + 0.5e-3, begin + index * length + 2e-3)
            for index in range(count)]


def selftest_table(code_on=13, code_off=14, passed=1, done_at=8e-3, on_events=(2.3e-3, 25.5e-3),
                   off_events=(47.5e-3,), phase_two=True, step_on=13, step_off=14, trial_on=None,
                   trial_off=None, silent=()):
    """Sequencer phase 0 to 10 ms, ON staircase to 30 ms, OFF staircase to 50 ms.

    The sequencer steps from code 0 to 154 at 2 ms. The ON staircase steps up
    from code 0 at 12 ms and the OFF staircase down from code 48 at 32 ms.
    Four ON single-step trials follow from 50 ms and four OFF trials from
    74 ms, each 6 ms long with the step 2 ms in, at the sequencer's code less
    2 to plus 1 unless trial_on or trial_off gives the codes. A trial fires
    0.3 ms after its step when its code reaches step_on or step_off, unless
    its code is in silent.
    """
    trial_on = trial_on or [code_on + offset for offset in (-2, -1, 0, 1)]
    trial_off = trial_off or [code_off + offset for offset in (-2, -1, 0, 1)]
    on_trials = list(zip(trial_times(50e-3), trial_on))
    off_trials = list(zip(trial_times(74e-3), trial_off))
    on_events = list(on_events) + [step + 0.3e-3 for (_, _, step), code in on_trials
                                   if code >= step_on and code not in silent]
    off_events = list(off_events) + [step + 0.3e-3 for (_, _, step), code in off_trials
                                     if code >= step_off and code not in silent]
    time = [index * STEP for index in range(int(round(98e-3 / STEP)) + 1)]
    phase, codes, arst = [], [], []
    for moment in time:
        high = False
        if moment < 10e-3:
            phase.append(0)
            codes.append(154 if 2e-3 <= moment < 5e-3 else 0)
        elif moment < 30e-3 or (moment < 50e-3 and not phase_two):
            phase.append(1)
            codes.append(stair(moment, 12e-3, 0, 1))
        elif moment < 50e-3:
            phase.append(2)
            codes.append(stair(moment, 32e-3, 48, -1))
        else:
            polarity = 1 if moment < 74e-3 else -1
            phase.append(3 if polarity > 0 else 4)
            trials = on_trials if polarity > 0 else off_trials
            (start, release, step), code = [trial for trial in trials if trial[0][0] <= moment][-1]
            high = moment < release
            after = moment >= step
            codes.append(code if after == (polarity > 0) else 0)
        arst.append(VDD if high else 0.0)
    done = [VDD if moment >= done_at and value == 0 else 0.0 for moment, value in zip(time, phase)]
    table = {"time": time, "req_on": pulses(time, on_events), "req_off": pulses(time, off_events),
             "phase": phase, "arst": arst, "done": done,
             "pass": [passed * value for value in done]}
    table.update(bits("b", codes))
    table.update(bits("on", [code_on if value else 0 for value in done]))
    table.update(bits("off", [code_off if value else 0 for value in done]))
    return table


def printed(folder):
    output = io.StringIO()
    with contextlib.redirect_stdout(output):
        selftest_measure.bench_selftest(folder, HALF)
    figures = {}
    for line in output.getvalue().splitlines():
        name, value = line.split(" = ")
        figures[name] = float(value)
    return figures


class Bench(unittest.TestCase):

    def setUp(self):
        self.folder = tempfile.mkdtemp()

    def test_known_figures(self):
        write_table(self.folder, "selftest.txt", selftest_table())
        figures = printed(self.folder)
        self.assertEqual(figures["selftest_code_on"], 13)
        self.assertEqual(figures["selftest_code_off"], 14)
        self.assertEqual(figures["pass"], 1)
        self.assertAlmostEqual(figures["selftest_on_latency_ms"], 0.3, delta=0.021)
        # ON event at 25.5 ms holds code 14; OFF event at 47.5 ms holds code 32
        self.assertEqual(figures["staircase_code_on"], 14)
        self.assertAlmostEqual(figures["staircase_code_off"], 256 * 16 / 288, places=4)
        self.assertAlmostEqual(figures["code_error_lsb"], 1.0, places=6)

    def test_failed_pass_flag_printed(self):
        write_table(self.folder, "selftest.txt", selftest_table(passed=0))
        self.assertEqual(printed(self.folder)["pass"], 0)

    def test_unfinished_sequencer_fails(self):
        write_table(self.folder, "selftest.txt", selftest_table(done_at=20e-3))
        with self.assertRaises(measure.MeasureError):
            printed(self.folder)

    def test_missing_phase_fails(self):
        write_table(self.folder, "selftest.txt", selftest_table(phase_two=False))
        with self.assertRaises(measure.MeasureError):
            printed(self.folder)

    def test_wrong_staircase_event_leaves_error_unprinted(self):
        write_table(self.folder, "selftest.txt", selftest_table(off_events=(27e-3, 47.5e-3)))
        figures = printed(self.folder)
        self.assertNotIn("staircase_code_on", figures)
        self.assertNotIn("code_error_lsb", figures)
        self.assertIn("staircase_code_off", figures)

    def test_missing_table_fails_in_main(self):
        with mock.patch.dict(os.environ, {"SIGNOFF_DIR": self.folder, "SIGNOFF_VDD": "1.8"}):
            with contextlib.redirect_stderr(io.StringIO()):
                self.assertEqual(selftest_measure.main(["selftest"]), 1)

    def test_main_without_run_folder_fails(self):
        environment = {key: value for key, value in os.environ.items() if key != "SIGNOFF_DIR"}
        with mock.patch.dict(os.environ, environment, clear=True):
            with contextlib.redirect_stderr(io.StringIO()):
                self.assertEqual(selftest_measure.main(["selftest"]), 1)


class SingleSteps(unittest.TestCase):

    def setUp(self):
        self.folder = tempfile.mkdtemp()

    def figures(self, **case):
        write_table(self.folder, "selftest.txt", selftest_table(**case))
        with contextlib.redirect_stderr(io.StringIO()):
            return printed(self.folder)

    def test_known_codes(self):
        figures = self.figures()
        self.assertEqual(figures["step_code_on"], 13)
        self.assertEqual(figures["step_code_off"], 14)
        self.assertEqual(figures["step_error_lsb"], 0)

    def test_one_code_off_in_both_orders(self):
        figures = self.figures(step_on=14)
        self.assertEqual((figures["step_code_on"], figures["step_code_off"]), (14, 14))
        self.assertEqual(figures["step_error_lsb"], 1)
        figures = self.figures(step_off=13)
        self.assertEqual((figures["step_code_on"], figures["step_code_off"]), (13, 13))
        self.assertEqual(figures["step_error_lsb"], 1)

    def test_far_codes_read_as_two(self):
        figures = self.figures(step_on=20, step_off=13)
        self.assertNotIn("step_code_on", figures)
        self.assertEqual(figures["step_error_lsb"], 2)
        figures = self.figures(step_on=13, step_off=5)
        self.assertNotIn("step_code_off", figures)
        self.assertEqual(figures["step_error_lsb"], 2)

    def test_other_polarity_does_not_count(self):
        # OFF trials that fire ON only are silent for OFF
        table = selftest_table(step_off=99)
        extra = [step + 0.3e-3 for _, _, step in trial_times(74e-3)]
        table["req_on"] = [max(value, pulse) for value, pulse in zip(table["req_on"], pulses(table["time"], extra))]
        write_table(self.folder, "selftest.txt", table)
        with contextlib.redirect_stderr(io.StringIO()):
            figures = printed(self.folder)
        self.assertNotIn("step_code_off", figures)
        self.assertEqual(figures["step_error_lsb"], 2)

    def test_trials_firing_out_of_order_leave_error_unprinted(self):
        figures = self.figures(silent=(14,))
        self.assertNotIn("step_error_lsb", figures)
        self.assertEqual(figures["step_code_off"], 15)

    def test_trials_at_other_codes_leave_error_unprinted(self):
        figures = self.figures(trial_on=[10, 11, 12, 13])
        self.assertNotIn("step_error_lsb", figures)
        self.assertNotIn("step_code_on", figures)

    def test_trial_without_step_fails(self):
        table = selftest_table()
        for bit in range(8):
            table[f"b{bit}"] = [0.0 if phase == 3 else value for phase, value in zip(table["phase"], table[f"b{bit}"])]
        write_table(self.folder, "selftest.txt", table)
        with self.assertRaises(measure.MeasureError):
            printed(self.folder)

    def test_step_code_parts(self):
        self.assertEqual(selftest_measure.step_code([(11, False), (12, False), (13, True), (14, True)], 13), (13, 0))
        self.assertEqual(selftest_measure.step_code([(11, False), (12, True), (13, True), (14, True)], 13), (12, 1))
        self.assertEqual(selftest_measure.step_code([(11, False), (12, False), (13, False), (14, True)], 13), (14, 1))
        self.assertEqual(selftest_measure.step_code([(11, True), (12, True), (13, True), (14, True)], 13), (None, 2))
        self.assertEqual(selftest_measure.step_code([(11, False), (12, True), (13, False), (14, True)], 13),
                         (None, None))


class Parts(unittest.TestCase):

    def test_off_code_known_and_signed(self):
        self.assertAlmostEqual(selftest_measure.off_code(48, 33), 256 * 15 / 289, places=9)
        self.assertEqual(selftest_measure.off_code(48, 48), 0)
        self.assertLess(selftest_measure.off_code(48, 50), 0)

    def test_code_error_takes_larger_in_both_orders(self):
        self.assertAlmostEqual(selftest_measure.code_error((13, 14), (15, 14.5)), 2.0)
        self.assertAlmostEqual(selftest_measure.code_error((13, 14), (13.5, 17)), 3.0)
        self.assertAlmostEqual(selftest_measure.code_error((15, 14), (13, 14)), 2.0)

    def test_staircase_early_or_missing_event_gives_none(self):
        table = selftest_table(on_events=(2.3e-3, 11e-3))
        part = selftest_measure.phases(table)[1]
        self.assertIsNone(selftest_measure.staircase_code(part, HALF, 1))
        part = selftest_measure.phases(selftest_table(on_events=(2.3e-3,)))[1]
        self.assertIsNone(selftest_measure.staircase_code(part, HALF, 1))

    def test_latency_after_step_down_gives_none(self):
        part = selftest_measure.phases(selftest_table(on_events=(6e-3,)))[0]
        self.assertIsNone(selftest_measure.first_on_latency(part, HALF))

    def test_phase_out_of_order_fails(self):
        table = selftest_table()
        table["phase"][-1] = 0
        with self.assertRaises(measure.MeasureError):
            selftest_measure.phases(table)


# ---------------------------------------------------------------- settle time

def settle_table(release=0.5e-3, reset_end=7.9e-3, stop=24e-3):
    """arst released at release, rst_ca asserted until reset_end."""
    time = [index * STEP for index in range(int(round(stop / STEP)) + 1)]
    return {"time": time,
            "arst": [VDD if moment < release else 0.0 for moment in time],
            "rst_ca": [VDD if moment < reset_end else 0.0 for moment in time],
            "req_on": [0.0] * len(time), "req_off": [0.0] * len(time)}


def settle_source(folder, text):
    path = os.path.join(folder, "irolux_selftest.sv")
    with open(path, "w") as handle:
        handle.write(text)
    return path


SOURCE = """module irolux_selftest #(
    parameter int ARST_CYCLES       = 5,
    parameter int SETTLE_CYCLES     = 90,
    parameter int WINDOW_CYCLES     = 30
) ();
endmodule
"""


class Settle(unittest.TestCase):

    def setUp(self):
        self.folder = tempfile.mkdtemp()

    def figures(self):
        output = io.StringIO()
        with contextlib.redirect_stdout(output), contextlib.redirect_stderr(io.StringIO()):
            selftest_measure.bench_selftest_settle(self.folder, HALF)
        return {line.split(" = ")[0]: float(line.split(" = ")[1]) for line in output.getvalue().splitlines()}

    def test_known_refractory_and_margin(self):
        write_table(self.folder, "selftest_settle.txt", settle_table())
        with mock.patch.object(selftest_measure, "SEQUENCER", settle_source(self.folder, SOURCE)):
            figures = self.figures()
        self.assertAlmostEqual(figures["refractory_ms"], 7.4, delta=0.001)
        self.assertAlmostEqual(figures["settle_margin_ms"], 1.6, delta=0.001)

    def test_refractory_beyond_settle_gives_negative_margin(self):
        write_table(self.folder, "selftest_settle.txt", settle_table(reset_end=10.5e-3))
        with mock.patch.object(selftest_measure, "SEQUENCER", settle_source(self.folder, SOURCE)):
            figures = self.figures()
        self.assertAlmostEqual(figures["refractory_ms"], 10.0, delta=0.001)
        self.assertAlmostEqual(figures["settle_margin_ms"], -1.0, delta=0.001)

    def test_margin_follows_the_source_default(self):
        write_table(self.folder, "selftest_settle.txt", settle_table())
        source = settle_source(self.folder, SOURCE.replace("= 90", "= 160"))
        with mock.patch.object(selftest_measure, "SEQUENCER", source):
            self.assertAlmostEqual(self.figures()["settle_margin_ms"], 8.6, delta=0.001)

    def test_reset_still_asserted_prints_nothing(self):
        write_table(self.folder, "selftest_settle.txt", settle_table(reset_end=30e-3))
        with mock.patch.object(selftest_measure, "SEQUENCER", settle_source(self.folder, SOURCE)):
            self.assertEqual(self.figures(), {})

    def test_reset_not_asserted_at_release_fails(self):
        table = settle_table()
        table["rst_ca"] = [0.0] * len(table["time"])
        with self.assertRaises(measure.MeasureError):
            selftest_measure.arst_refractory(table, HALF)

    def test_second_arst_release_fails(self):
        table = settle_table()
        table["arst"] = [VDD if moment < 0.5e-3 or 3e-3 <= moment < 4e-3 else 0.0 for moment in table["time"]]
        with self.assertRaises(measure.MeasureError):
            selftest_measure.arst_refractory(table, HALF)

    def test_source_without_or_with_two_defaults_fails(self):
        for text in (SOURCE.replace("SETTLE_CYCLES", "SETTLE"),
                     SOURCE + "parameter int SETTLE_CYCLES = 80;\n",
                     SOURCE.replace("= 90", "= ninety")):
            with self.assertRaises(measure.MeasureError):
                selftest_measure.default_parameter(settle_source(self.folder, text), "SETTLE_CYCLES")
        with self.assertRaises(measure.MeasureError):
            selftest_measure.default_parameter(os.path.join(self.folder, "none.sv"), "SETTLE_CYCLES")

    def test_shipped_source_has_one_default(self):
        self.assertGreater(selftest_measure.default_parameter(selftest_measure.SEQUENCER, "SETTLE_CYCLES"), 0)

    def test_missing_table_fails_in_main(self):
        with mock.patch.dict(os.environ, {"SIGNOFF_DIR": self.folder, "SIGNOFF_VDD": "1.8"}):
            with contextlib.redirect_stderr(io.StringIO()):
                self.assertEqual(selftest_measure.main(["selftest_settle"]), 1)

    def test_unknown_bench_is_refused(self):
        with contextlib.redirect_stderr(io.StringIO()):
            self.assertEqual(selftest_measure.main([]), 2)
            self.assertEqual(selftest_measure.main(["ramp"]), 2)


if __name__ == "__main__":
    unittest.main()
