import math
import re
import unittest
from pathlib import Path

import deck

ROOT = Path(__file__).resolve().parents[2]
SCRIPT = ROOT / "benches" / "trim_search.inc"
STUB = ROOT / "tests" / "cases" / "trim_search" / "stub_ota.sp"

# a failed code has too little gain ever to reach 0 dB
FAILS = None

# above 0 dB up to the top of the sweep at 1 GHz
TOO_FAST = 2000

# UGF in MHz at codes 0 to 15, code 5 just under 38 MHz and code 6 just over
RISING = [38.5 + (code - 6) for code in range(16)]

DECK = """\
trim search stub bench
.include {stub}
xota inp inn outp outn trim0 trim1 trim2 trim3 stub_ota {gm} tc={tc} stall={stall}
vinp inp 0 dc 0 ac 0.5
vinn inn 0 dc 0 ac -0.5
bbenchtemp bench_temper 0 v=temper
.temp {temp}

{source} code 0 0
btrim0 trim0 0 v = 1.8 * (floor(v(code) + 0.5) - 2 * floor(v(code) / 2 + 0.25))
btrim1 trim1 0 v = 1.8 * (floor(v(code) / 2 + 0.25) - 2 * floor(v(code) / 4 + 0.125))
btrim2 trim2 0 v = 1.8 * (floor(v(code) / 4 + 0.125) - 2 * floor(v(code) / 8 + 0.0625))
btrim3 trim3 0 v = 1.8 * (floor(v(code) / 8 + 0.0625) - 2 * floor(v(code) / 16 + 0.03125))

.control
{search_p}
set search_n = outn
{bisect}
.endc
.include {script}
.control
op
let bench_temp = v(bench_temper)
let bench_code = v(code)
echo "bench: after the search at $&bench_temp C with code $&bench_code, trim_code $trim_code"
.endc
.end
"""


def run(ugf_mhz, temp=27, tc=0, source="vsearch", search_p=True, stall=-1, bisect=False):
    # differential gain is gm / (s * 1 pF) across the stub's load
    gm = " ".join(
        f"g{code}={1e-12 if f is FAILS else 2 * math.pi * 1e-12 * f * 1e6:.6e}"
        for code, f in enumerate(ugf_mhz)
    )
    text = DECK.format(
        stub=STUB,
        script=SCRIPT,
        gm=gm,
        tc=tc,
        stall=stall,
        temp=temp,
        source=source,
        search_p="set search_p = outp" if search_p else "",
        bisect="set trim_bisect" if bisect else "",
    )
    return deck.run(text, "bench.sp")


def figures(log):
    return {m[1]: m[2] for m in re.finditer(r"^(trim_\w+) = (\S+)$", log, re.M)}


def codes(log):
    found = {}
    for m in re.finditer(r"^trim search: code (\d+) (?:ugf (\S+) MHz|failed) at (\S+) C", log, re.M):
        found[int(m[1])] = (None if m[2] is None else float(m[2]), float(m[3]))
    return found


def errors(log):
    return [line for line in log.splitlines() if line.startswith("Error:")]


def after(log):
    m = re.search(r"^bench: after the search at ([-\d.e+]+) C with code ([-\d.e+]+)", log, re.M)
    return float(m[1]), float(m[2])


class TrimSearch(unittest.TestCase):
    def assertPick(self, log, code, found, failed, low):
        self.assertEqual(
            figures(log),
            {"trim_code": str(code), "trim_found": str(found), "trim_failed": str(failed), "trim_low": str(low)},
            log,
        )
        self.assertEqual(after(log)[1], code, log)
        self.assertIn(f"trim_code {code}", log)

    def test_the_first_code_over_the_target_is_picked(self):
        log = run(RISING)
        self.assertEqual(errors(log), [], log)
        self.assertPick(log, code=6, found=1, failed=0, low=6)
        measured = codes(log)
        self.assertEqual(sorted(measured), list(range(16)), log)
        for code, f in enumerate(RISING):
            self.assertAlmostEqual(measured[code][0], f, delta=0.005 * f)

    def test_the_lowest_of_two_crossings_is_picked(self):
        ugf = [30, 33, 36, 38.5, 37.5, 36.5, 37] + [39 + code for code in range(9)]
        log = run(ugf)
        self.assertEqual(errors(log), [], log)
        self.assertPick(log, code=3, found=1, failed=0, low=6)

    def test_a_target_missed_by_every_code_takes_code_15(self):
        log = run([37.6] * 16)
        self.assertEqual(errors(log), [], log)
        self.assertPick(log, code=15, found=0, failed=0, low=16)

    def test_a_failed_code_below_the_pick_voids_the_run(self):
        ugf = list(RISING)
        ugf[2] = FAILS
        log = run(ugf)
        self.assertTrue(any(line.startswith("Error: trim search: code 2 ") for line in errors(log)), log)
        self.assertNotIn("trim_found = 1", log)
        self.assertIsNone(codes(log)[2][0])

    def test_a_crossing_above_the_sweep_below_the_pick_voids_the_run(self):
        ugf = list(RISING)
        ugf[2] = TOO_FAST
        log = run(ugf)
        self.assertTrue(any(line.startswith("Error: trim search: code 2 ") for line in errors(log)), log)
        self.assertNotIn("trim_found = 1", log)
        self.assertIsNone(codes(log)[2][0])

    def test_a_stalled_code_leaves_the_error_of_ngspice(self):
        log = run(RISING, stall=2)
        self.assertIn("Error: The operating point could not be simulated successfully.", errors(log), log)
        self.assertIn("ac simulation(s) aborted", log)

    def test_a_stalled_code_below_the_pick_voids_the_run(self):
        log = run(RISING, stall=2)
        self.assertTrue(any(line.startswith("Error: trim search: code 2 ") for line in errors(log)), log)
        self.assertNotIn("trim_found = 1", log)
        self.assertIsNone(codes(log)[2][0])

    def test_a_failed_code_above_the_pick_is_only_counted(self):
        ugf = list(RISING)
        ugf[10] = FAILS
        log = run(ugf)
        self.assertPick(log, code=6, found=1, failed=1, low=6)
        # only the failed measure itself, which the bench lists in may_fail
        self.assertTrue(errors(log), log)
        for line in errors(log):
            self.assertRegex(line, r"^Error: measure\s+trim_ugf\b")

    def test_a_search_without_its_inputs_is_an_error(self):
        for name, options in (("no vsearch", {"source": "vcode"}), ("no search_p", {"search_p": False})):
            with self.subTest(name):
                log = run(RISING, **options)
                self.assertTrue(errors(log), log)
                self.assertNotIn("trim_found = 1", log)
                self.assertEqual(codes(log), {}, log)

    def test_the_search_runs_at_27_c_and_the_run_temperature_comes_back(self):
        # at 125 C the stub's gm drops by a fifth, which would move the pick
        log = run(RISING, temp=125, tc=-0.002)
        self.assertEqual(errors(log), [], log)
        self.assertPick(log, code=6, found=1, failed=0, low=6)
        self.assertEqual({temp for _, temp in codes(log).values()}, {27.0}, log)
        self.assertAlmostEqual(after(log)[0], 125, delta=0.01)


class TrimBisection(unittest.TestCase):
    def assertPick(self, log, code, found, low):
        self.assertEqual(
            figures(log),
            {"trim_code": str(code), "trim_found": str(found), "trim_failed": "0", "trim_low": str(low)},
            log,
        )
        self.assertEqual(after(log)[1], code, log)

    def test_the_first_code_over_the_target_is_picked_from_four_codes(self):
        log = run(RISING, bisect=True)
        self.assertEqual(errors(log), [], log)
        # 7 met, 3 low, 5 low, 6 met
        self.assertEqual(sorted(codes(log)), [3, 5, 6, 7], log)
        self.assertPick(log, code=6, found=1, low=2)

    def test_a_target_just_met_at_code_0_and_just_missed_at_code_15(self):
        log = run([38.5 + code for code in range(16)], bisect=True)
        self.assertEqual(errors(log), [], log)
        self.assertEqual(sorted(codes(log)), [0, 1, 3, 7], log)
        self.assertPick(log, code=0, found=1, low=0)
        log = run([22.6 + code for code in range(16)], bisect=True)
        self.assertEqual(errors(log), [], log)
        self.assertEqual(sorted(codes(log)), [7, 11, 13, 14, 15], log)
        self.assertPick(log, code=15, found=0, low=5)

    def test_the_pick_falls_in_both_directions(self):
        # the crossing above and below the first bisection code
        for ugf, code in (([30 + code for code in range(16)], 8), ([35 + code for code in range(16)], 3)):
            with self.subTest(code=code):
                log = run(ugf, bisect=True)
                self.assertEqual(errors(log), [], log)
                self.assertEqual(figures(log)["trim_code"], str(code), log)

    def test_a_failed_code_on_the_path_voids_the_run(self):
        for failed in (7, 5):
            with self.subTest(failed=failed):
                ugf = list(RISING)
                ugf[failed] = FAILS
                log = run(ugf, bisect=True)
                self.assertTrue(
                    any(line.startswith(f"Error: trim search: code {failed} failed, so the bisection") for line in errors(log)),
                    log,
                )
                self.assertNotIn("trim_found = ", log)

    def test_a_crossing_outside_10_to_300_mhz_on_the_path_voids_the_run(self):
        for code, ugf_mhz in ((7, 301), (5, 9.9)):
            with self.subTest(code=code, ugf_mhz=ugf_mhz):
                ugf = list(RISING)
                ugf[code] = ugf_mhz
                log = run(ugf, bisect=True)
                self.assertTrue(
                    any(line.startswith(f"Error: trim search: code {code} failed") for line in errors(log)), log
                )
                self.assertNotIn("trim_found = ", log)

    def test_both_searches_give_a_code_the_same_ugf_within_0_01_percent(self):
        # ngspice places the points of the narrower sweep a little apart
        # from those of the wide one, 0.004 % here
        full = codes(run(RISING))
        for code, (ugf, _) in codes(run(RISING, bisect=True)).items():
            self.assertAlmostEqual(ugf, full[code][0], delta=1e-4 * ugf, msg=code)

    def test_a_failed_code_off_the_path_is_not_measured(self):
        ugf = list(RISING)
        ugf[2] = FAILS
        log = run(ugf, bisect=True)
        self.assertEqual(errors(log), [], log)
        self.assertNotIn(2, codes(log), log)
        self.assertPick(log, code=6, found=1, low=2)

    def test_the_bisection_runs_at_27_c_and_the_run_temperature_comes_back(self):
        log = run(RISING, temp=125, tc=-0.002, bisect=True)
        self.assertEqual(errors(log), [], log)
        self.assertPick(log, code=6, found=1, low=2)
        self.assertEqual({temp for _, temp in codes(log).values()}, {27.0}, log)
        self.assertAlmostEqual(after(log)[0], 125, delta=0.01)


if __name__ == "__main__":
    unittest.main()
