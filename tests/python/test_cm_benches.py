import re
import unittest
from pathlib import Path

ROOT = Path(__file__).resolve().parents[2]
BENCHES = ROOT / "benches"
PERIOD_NS = 354.3084


def text_of(name):
    return (BENCHES / name).read_text()


def ns(value):
    scale = {"n": 1.0, "p": 1e-3, "u": 1e3}
    return float(value[:-1]) * scale[value[-1]] if value[-1] in scale else float(value) * 1e9


def pulse(text, name):
    """The seven arguments of a pulse source, times in ns."""
    fields = re.search(rf"^{name} \S+ \S+ pulse\(([^)]*)\)", text, re.M)[1].split()
    return fields[:2] + [ns(field) for field in fields[2:]]


def phase_falls(text):
    """When PHI1 and PHI2 start to fall in a cycle, from the phase sources."""
    high1, low1, delay1 = pulse(text, "vphi1")[:3]
    low2, high2, delay2, rise2, fall2, width2, period2 = pulse(text, "vphi2")
    assert (high1, low1, low2, high2) == ("{vdd}", "0", "0", "{vdd}")
    return delay1, delay2 + rise2 + width2, period2


def read_instants(text):
    """Every fixed instant that a meas reads with find ... at=, in ns."""
    return [ns(value) for value in re.findall(r"find \S+ at=(\d[\d.]*n)", text)]


class Clocks(unittest.TestCase):
    def test_both_benches_clock_at_2_8224_mhz_with_2_ns_between_the_phases(self):
        for name in ("ota_cm.sp", "cmfb_step.sp"):
            with self.subTest(name):
                text = text_of(name)
                fall1, fall2, period = phase_falls(text)
                self.assertAlmostEqual(period, 1e3 / 2.8224, places=3)
                # PHI1 reaches 0 V, and PHI2 leaves it 2 ns later
                self.assertAlmostEqual(pulse(text, "vphi2")[2] - (fall1 + 0.3), 2.0, places=4)
                # PHI2 reaches 0 V 2 ns before the next PHI1 leaves it
                low = pulse(text, "vphi1")
                self.assertAlmostEqual(low[2] + low[3] + low[5] - (fall2 + 0.3), 2.0, places=4)

    def test_the_phase_ends_are_read_half_a_nanosecond_before_each_phase_falls(self):
        for name in ("ota_cm.sp", "cmfb_step.sp"):
            with self.subTest(name):
                text = text_of(name)
                fall1, fall2, _ = phase_falls(text)
                self.assertAlmostEqual(pulse(text, "vmark1")[2], fall1 - 0.5, places=4)
                self.assertAlmostEqual(pulse(text, "vmark2")[2], fall2 - 0.5, places=4)
                for instant in (fall1 - 0.5, fall2 - 0.5):
                    self.assertTrue(f"{instant:.4f}e-9" in text or f"{instant:.4f}n" in text, instant)


class CmfbStep(unittest.TestCase):
    def test_the_kick_puts_100_fc_on_each_virtual_ground_60_ns_into_phi1_of_cycle_5(self):
        text = text_of("cmfb_step.sp")
        kicks = {}
        for node in ("VGP", "VGN"):
            low, high, delay, rise, fall, width, _ = pulse(text, f"ikick{node[-1].lower()}")
            self.assertEqual(re.search(rf"^ikick{node[-1].lower()} (\S+) (\S+) ", text, re.M).groups(), ("0", node))
            kicks[node] = (delay, float(high.rstrip("u")) * 1e-6 * (width + (rise + fall) / 2) * 1e-9)
        self.assertEqual(kicks["VGP"], kicks["VGN"])
        delay, charge = kicks["VGP"]
        self.assertAlmostEqual(charge, 100e-15, delta=1e-20)
        self.assertAlmostEqual(delay, 5 * PERIOD_NS + 60, places=3)
        # the deviations are read 5, 10, 15 and 50 ns after the kick ends
        end = delay + 1.1
        for after in (5, 10, 15, 50):
            self.assertIn(round(end + after, 3), [round(t, 3) for t in read_instants(text)])

    def test_every_fixed_reading_is_a_breakpoint_and_lies_before_the_run_ends(self):
        text = text_of("cmfb_step.sp")
        marks = [ns(t) for t in re.search(r"^vmark mark 0 pwl\(([^)]*)\)", text, re.M)[1].split()[2::2]]
        stop = ns(re.search(r"^tran \S+ (\S+)$", text, re.M)[1])
        for instant in read_instants(text):
            with self.subTest(instant=instant):
                grid = (instant - 351.2084) / PERIOD_NS
                self.assertTrue(instant in marks or abs(grid - round(grid)) < 1e-6, instant)
                self.assertLess(instant, stop)

    def test_the_step_goes_from_code_0_to_code_14_in_phi2_of_cycle_0(self):
        text = text_of("cmfb_step.sp")
        self.assertIn("PHI1 PHI2 D D D D D D D D D D D D D D\n", text)
        self.assertIn("vd D 0 pwl(0 0 265n 0 265.3n {vdd})", text)
        self.assertIn("binitp OUTP 0 i = time > 0 ? 0 : v(OUTP) - 0.55", text)
        self.assertIn("binitn OUTN 0 i = time > 0 ? 0 : v(OUTN) - 1.25", text)
        self.assertIn("if abs(guard_diff + 0.7) > 0.01 | abs(guard_balance) > 0.02", text)


class OtaCm(unittest.TestCase):
    def test_the_held_state_and_the_guard_are_those_of_code_5(self):
        text = text_of("ota_cm.sp")
        held = (2 * 5 / 14 - 1) * 0.7
        outp = float(re.search(r"v\(OUTP\) - ([\d.]+)$", text, re.M)[1])
        outn = float(re.search(r"v\(OUTN\) - ([\d.]+)$", text, re.M)[1])
        self.assertAlmostEqual(outp - outn, held, places=9)
        self.assertAlmostEqual((outp + outn) / 2, 0.9, places=9)
        self.assertIn(f"if abs(guard_diff + {-held:.1f}) > 0.01 | abs(guard_balance) > 0.02", text)
        self.assertIn("let guard_balance = guard_in - guard_cm", text)
        self.assertTrue(text_of("dwa_code5.inc").startswith("* generated by python3 scripts/dwa_pattern.py 5x60 "))

    def test_the_sign_off_run_fits_the_budget_and_gives_aitken_three_cycles(self):
        cycles = int(re.search(r"^\.param cycles = (\d+)$", text_of("ota_cm.sp"), re.M)[1])
        self.assertGreaterEqual(cycles, 3)
        self.assertLessEqual(cycles, 10)


if __name__ == "__main__":
    unittest.main()
