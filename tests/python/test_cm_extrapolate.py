import os
import subprocess
import sys
import tempfile
import unittest
from pathlib import Path

ROOT = Path(__file__).resolve().parents[2]
sys.path.insert(0, str(ROOT / "scripts"))

import cm_extrapolate  # noqa: E402

SCRIPT = ROOT / "scripts" / "cm_extrapolate.py"


def log_of(values):
    lines = ["trim_code = 4"]
    lines += [f"cm_end_of_phi2: cycle {n} {value:.9g} mV" for n, value in enumerate(values, 1)]
    lines.append("guard at -0.2 V: ...")
    return "\n".join(lines) + "\n"


def geometric(limit, start, ratio, count=10):
    return [limit + (start - limit) * ratio**n for n in range(count)]


def run_script(text):
    with tempfile.TemporaryDirectory() as folder:
        (Path(folder) / "run.log").write_text(text)
        env = dict(os.environ, SIGNOFF_DIR=folder)
        return subprocess.run([sys.executable, str(SCRIPT)], env=env, capture_output=True, text=True)


class FixedPoint(unittest.TestCase):
    def test_a_sequence_from_above_and_one_from_below_reach_their_fixed_point(self):
        for start in (9.0, -1.0):
            with self.subTest(start=start):
                values = geometric(4.0, start, 0.8)
                error, ratio = cm_extrapolate.fixed_point(values)
                self.assertAlmostEqual(error, 4.0, places=9)
                self.assertAlmostEqual(ratio, 0.8, places=9)
                # the last value alone is still off by 0.8 ** 9 of the start
                self.assertGreater(abs(values[-1] - 4.0), 0.6)

    def test_an_alternating_sequence_that_converges_is_extrapolated(self):
        error, _ = cm_extrapolate.fixed_point(geometric(-3.0, 2.0, -0.5, count=5))
        self.assertAlmostEqual(error, -3.0, places=9)

    def test_a_sequence_that_does_not_converge_fails(self):
        for name, values in (
            ("steady drift", [1.0 + 0.5 * n for n in range(10)]),
            ("growing", geometric(0.0, 1.0, 1.2)),
            ("growing alternation", geometric(0.0, 1.0, -1.1)),
            ("a step after a flat run", [2.0] * 9 + [3.0]),
        ):
            with self.subTest(name):
                with self.assertRaises(ValueError):
                    cm_extrapolate.fixed_point(values)

    def test_the_step_ratio_just_inside_and_just_past_its_limit(self):
        self.assertAlmostEqual(cm_extrapolate.fixed_point(geometric(1.0, 5.0, 0.94))[0], 1.0, places=6)
        with self.assertRaises(ValueError):
            cm_extrapolate.fixed_point(geometric(1.0, 5.0, 0.96))

    def test_small_steps_without_a_geometric_ratio_give_the_last_value(self):
        # the transient's scatter swings the ratio of steps under 0.1 mV
        self.assertEqual(cm_extrapolate.fixed_point([5.33, 5.18, 5.106, 5.017]), (5.017, 0.0))
        self.assertEqual(cm_extrapolate.fixed_point([2.0, 2.099, 2.0]), (2.0, 0.0))
        self.assertEqual(cm_extrapolate.fixed_point([2.0, 2.0, 2.0]), (2.0, 0.0))

    def test_small_steps_with_a_geometric_ratio_are_still_extrapolated(self):
        error, ratio = cm_extrapolate.fixed_point([4.4085, 4.34284, 4.290312])
        self.assertAlmostEqual(ratio, 0.8, places=4)
        self.assertAlmostEqual(error, 4.08018, places=4)

    @unittest.expectedFailure
    def test_a_steady_drift_under_0_1_mv_a_cycle_fails(self):
        # listed as miss:cm_extrapolate_drift; a drift and the transient's
        # scatter look alike in three values
        with self.assertRaises(ValueError):
            cm_extrapolate.fixed_point([5.0, 4.91, 4.82])

    def test_steps_just_over_the_settled_size_fail_without_a_geometric_ratio(self):
        with self.assertRaises(ValueError):
            cm_extrapolate.fixed_point([2.0, 2.101, 2.0])
        with self.assertRaises(ValueError):
            cm_extrapolate.fixed_point([5.33, 5.18, 5.079, 4.958])

class ReadValues(unittest.TestCase):
    def test_the_values_come_in_cycle_order(self):
        text = "cm_end_of_phi2: cycle 2 1.5 mV\ncm_end_of_phi2: cycle 1 1 mV\ncm_end_of_phi2: cycle 3 -2e-1 mV\n"
        self.assertEqual(cm_extrapolate.read_values(text), [1.0, 1.5, -0.2])

    def test_a_missing_or_garbled_value_fails(self):
        good = log_of(geometric(4.0, 0.0, 0.8))
        for name, text in (
            ("no values", "trim_code = 4\n"),
            ("two cycles", log_of([1.0, 2.0])),
            ("cycle 5 missing", good.replace("cm_end_of_phi2: cycle 5 ", "cm_end_of_phi2: cycle 50 ")),
            ("cycle 3 twice", good + "cm_end_of_phi2: cycle 3 1 mV\n"),
            ("no number", good.replace("cycle 10 ", "cycle 10 nan ")),
            ("not a number", good.replace("cycle 4 ", "cycle 4 x")),
            ("no unit", good.replace(" mV\nguard", "\nguard")),
        ):
            with self.subTest(name):
                with self.assertRaises(ValueError):
                    cm_extrapolate.read_values(text)


class Script(unittest.TestCase):
    def test_the_script_prints_the_fixed_point(self):
        result = run_script(log_of(geometric(-6.5, 0.0, 0.8)))
        self.assertEqual(result.returncode, 0, result.stderr)
        self.assertIn("cm_error_mv = -6.5\n", result.stdout)

    def test_a_missing_log_or_a_sequence_that_does_not_converge_exits_non_zero(self):
        with tempfile.TemporaryDirectory() as folder:
            env = dict(os.environ, SIGNOFF_DIR=folder)
            result = subprocess.run([sys.executable, str(SCRIPT)], env=env, capture_output=True, text=True)
        self.assertNotEqual(result.returncode, 0)
        self.assertNotIn("cm_error_mv", result.stdout)
        result = run_script(log_of([1.0 + 0.5 * n for n in range(10)]))
        self.assertNotEqual(result.returncode, 0)
        self.assertIn("do not converge", result.stderr)
        self.assertNotIn("cm_error_mv", result.stdout)


if __name__ == "__main__":
    unittest.main()
