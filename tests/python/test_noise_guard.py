import math
import re
import unittest
from pathlib import Path

import deck

ROOT = Path(__file__).resolve().parents[2]
GUARD = ROOT / "benches" / "noise_plot_guard.inc"
BENCH = ROOT / "benches" / "ota_noise.sp"

# the guard is inlined where the sign-off inlines a .include of $ROOT
DECK = """\
rc noise under the sign-off's solver option
.option {option}
v1 in 0 dc 0 ac 1
r1 in out 1k
c1 out 0 1n
.control
op
{switch}
{before}
noise v(out) v1 dec 10 10 1meg 1
{guard}
{again}
let output_uv = 1e6 * onoise_total
echo "output_noise_uvrms = $&output_uv"
.endc
.end
"""


def run(option, switch, before=True, again=False):
    guard = GUARD.read_text()
    mark = "set plot_before_noise = $curplot"
    second = f"{mark}\nnoise v(out) v1 dec 10 10 1meg 1\n{guard}" if again else ""
    text = DECK.format(option=option, switch="option sparse" if switch else "", before=mark if before else "", guard=guard, again=second)
    log = deck.run(text)
    found = re.search(r"^output_noise_uvrms = ([-+0-9.eE]+)$", log, re.M)
    return log, float(found.group(1)) if found else None


def guard_fired(log):
    return "Error: the noise analysis made no noise plot" in log or "Error: plot_before_noise" in log


class NoiseGuard(unittest.TestCase):
    def test_klu_without_the_switch_prints_an_error_line(self):
        log, figure = run("klu", switch=False)
        self.assertIn("not (yet) supported with 'option KLU'", log)
        self.assertTrue(guard_fired(log), log)
        self.assertIsNone(figure)

    def test_klu_with_the_switch_gives_the_figure_of_the_sparse_solver(self):
        log, with_klu = run("klu", switch=True)
        self.assertFalse(guard_fired(log), log)
        log, sparse = run("sparse", switch=False)
        self.assertFalse(guard_fired(log), log)
        self.assertAlmostEqual(with_klu, sparse, places=5)

    def test_a_second_noise_analysis_passes_the_guard(self):
        log, figure = run("klu", switch=True, again=True)
        self.assertFalse(guard_fired(log), log)
        self.assertIsNotNone(figure)

    def test_a_bench_that_marks_no_plot_before_its_analysis_fails(self):
        log, _ = run("klu", switch=True, before=False)
        self.assertIn("Error: plot_before_noise was not set", log)

    def test_the_figure_matches_kt_over_c_in_the_band(self):
        # 4kTR / (1 + (2 pi f R C)^2) from 10 Hz to 1 MHz integrates to
        # kT/C (2 / pi) (atan(2 pi 1 MHz R C) - atan(2 pi 10 Hz R C))
        _, figure = run("klu", switch=True)
        kt_c = 1.380649e-23 * 300.15 / 1e-9
        tau = 2 * math.pi * 1e3 * 1e-9
        share = (2 / math.pi) * (math.atan(tau * 1e6) - math.atan(tau * 10))
        self.assertAlmostEqual(figure / (1e6 * math.sqrt(kt_c * share)), 1.0, delta=0.01)

    def test_ota_noise_switches_before_its_analysis_and_includes_the_guard(self):
        lines = [line.strip() for line in BENCH.read_text().splitlines()]
        analysis = next(i for i, line in enumerate(lines) if line.startswith("noise "))
        self.assertEqual(lines[analysis - 2 : analysis], ["option sparse", "set plot_before_noise = $curplot"])
        self.assertEqual(lines[analysis + 1], ".include $ROOT/benches/noise_plot_guard.inc")


if __name__ == "__main__":
    unittest.main()
