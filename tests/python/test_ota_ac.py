import math
import re
import unittest
from pathlib import Path

import deck

ROOT = Path(__file__).resolve().parents[2]
BENCH = ROOT / "benches" / "ota_ac.sp"
STUB = ROOT / "tests" / "cases" / "ota_ac" / "stub_ota.sp"

# MiM load of each output, 2 fF/um2 over the bench's two plates
LOAD = 2e-15 * (22.1**2 + 21.8**2)

# UGF at 27 C rises 1 MHz a code, so code 6 is the first over 38 MHz
PICK = 6
UGF = 38.5e6
STEP = 1e6
ROUT = 10e6

HELD = (0, -0.7, 0.7)


def gm(code):
    return 2 * math.pi * LOAD * (UGF + (code - PICK) * STEP)


def expected_gain(scale=1.0):
    return 20 * math.log10(gm(PICK) * scale * ROUT)


def run(temp=27, tc=0.0, kcm=1.0, vref=0.9, kn=1.0, kp=1.0, igate=0.0, idiff=0.0):
    title, body = BENCH.read_text().split("\n", 1)
    assert "$ROOT/benches/trim_search.inc" in body
    body = body.replace("$ROOT", str(ROOT))

    # stub parameters
    params = {
        "ota_gm0": gm(0),
        "ota_gmstep": gm(1) - gm(0),
        "ota_tc": tc,
        "ota_rout": ROUT,
        "ota_kcm": kcm,
        "ota_vref": vref,
        "ota_kn": kn,
        "ota_kp": kp,
        "ota_igate": igate,
        "ota_idiff": idiff,
    }
    head = [title, ".param vdd=1.8"]
    head += [f".param {name}={value:.9e}" for name, value in params.items()]
    head += [f".include {STUB}", f".temp {temp}"]

    return deck.run("\n".join(head) + "\n" + body, "ota_ac.sp")


def figures(log):
    number = r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?"
    return {m[1]: float(m[2]) for m in re.finditer(rf"^(\w+) = ({number})\s*$", log, re.M)}


def gains(log):
    m = re.search(r"^dc_gains_db:(.*) at 0, -0\.7 and 0\.7 V$", log, re.M)
    return None if m is None else [float(value) for value in m[1].split()]


def guards(log):
    found = {}
    pattern = r"^guard at (\S+) V: OUTP (\S+) OUTN (\S+) VGP (\S+) VGN (\S+) CMC (\S+)$"
    for m in re.finditer(pattern, log, re.M):
        found[float(m[1])] = dict(zip(("outp", "outn", "vgp", "vgn", "cmc"), map(float, m.group(2, 3, 4, 5, 6))))
    return found


def output_cm(log):
    guard = guards(log)[0]
    return (guard["outp"] + guard["outn"]) / 2


def input_cm(log):
    guard = guards(log)[0]
    return (guard["vgp"] + guard["vgn"]) / 2


def offsets(log):
    # output CM, input CM and differential output, each less its target
    found = {}
    for held, guard in guards(log).items():
        found[held] = {
            "output CM": (guard["outp"] + guard["outn"]) / 2 - 0.9,
            "input CM": (guard["vgp"] + guard["vgn"]) / 2 - 0.2,
            "differential": guard["outp"] - guard["outn"] - held,
        }
    return found


def errors(log):
    return [line for line in log.splitlines() if line.startswith("Error:")]


class OtaAc(unittest.TestCase):
    def assertHealthy(self, log):
        self.assertEqual(errors(log), [], log)
        self.assertEqual(figures(log).get("trim_code"), PICK, log)
        self.assertEqual(sorted(guards(log)), sorted(HELD), log)

    def assertLowest(self, log, scales):
        self.assertHealthy(log)
        measured = gains(log)
        self.assertIsNotNone(measured, log)
        self.assertEqual(len(measured), 3, log)
        for held, gain, scale in zip(HELD, measured, scales):
            self.assertAlmostEqual(gain, expected_gain(scale), delta=0.1, msg=f"gain at {held} V")
        lowest = figures(log)["dc_gain_db"]
        self.assertAlmostEqual(lowest, expected_gain(min(scales)), delta=0.1)
        self.assertAlmostEqual(lowest, min(measured), delta=1e-3)

    def test_the_lowest_gain_at_minus_0_7_v_is_taken(self):
        log = run(kn=0.25, kp=0.5)
        self.assertLowest(log, (1.0, 0.25, 0.5))

    def test_the_lowest_gain_at_plus_0_7_v_is_taken(self):
        log = run(kn=0.5, kp=0.25)
        self.assertLowest(log, (1.0, 0.5, 0.25))

    def test_three_equal_gains_give_that_gain(self):
        log = run()
        self.assertLowest(log, (1.0, 1.0, 1.0))

    def test_an_output_cm_30_mv_off_voids_the_run(self):
        # The CM control is cut, so the servo cannot pull the outputs back. The
        # input leakage brings the input CM back to VCMI, so only the output CM
        # bound can trip.
        log = run(kcm=0, vref=0.93, igate=30e-15)
        self.assertAlmostEqual(output_cm(log), 0.93, delta=1e-3, msg=log)
        self.assertAlmostEqual(input_cm(log), 0.2, delta=1e-3, msg=log)
        off = [line for line in errors(log) if line.startswith("Error: operating point off at ")]
        self.assertEqual(len(off), 3, log)
        self.assertTrue(off[0].startswith("Error: operating point off at 0 V: output CM 0.93"), log)

    def test_an_output_cm_15_mv_off_passes(self):
        log = run(kcm=0, vref=0.915, igate=15e-15)
        self.assertAlmostEqual(output_cm(log), 0.915, delta=1e-3, msg=log)
        self.assertAlmostEqual(input_cm(log), 0.2, delta=1e-3, msg=log)
        self.assertHealthy(log)

    def assertOffset(self, log, term, offset):
        measured = offsets(log)
        self.assertEqual(sorted(measured), sorted(HELD), log)
        for held, terms in measured.items():
            for name, value in terms.items():
                expected = offset if name == term else 0.0
                self.assertAlmostEqual(value, expected, delta=5e-4, msg=f"{name} at {held} V\n{log}")

    def test_each_guard_term_trips_just_past_its_bound(self):
        # With the CM control cut, vref sets the output CM and an equal input
        # leakage brings the input CM back to VCMI.
        cases = (
            ("output CM", {"kcm": 0, "vref": 0.921, "igate": 21e-15}, 0.021),
            ("input CM", {"igate": 21e-15}, -0.021),
            ("differential", {"idiff": 11e-15}, 0.011),
        )
        for term, options, offset in cases:
            with self.subTest(term):
                log = run(**options)
                self.assertOffset(log, term, offset)
                off = [line for line in errors(log) if line.startswith("Error: operating point off at ")]
                self.assertEqual(len(off), 3, log)
                self.assertEqual(figures(log).get("trim_code"), PICK, log)

    def test_each_guard_term_passes_just_inside_its_bound(self):
        cases = (
            ("output CM", {"kcm": 0, "vref": 0.919, "igate": 19e-15}, 0.019),
            ("input CM", {"igate": 19e-15}, -0.019),
            ("differential", {"idiff": 9e-15}, 0.009),
        )
        for term, options, offset in cases:
            with self.subTest(term):
                log = run(**options)
                self.assertOffset(log, term, offset)
                self.assertHealthy(log)

    def test_a_gain_that_never_crosses_0_db_voids_the_run(self):
        # At 125 C the stub's gm is 1e-5 or 30 times its 27 C value, so the gain
        # stays below 0 dB from 10 Hz or above it up to 1 GHz. Below 0 dB the
        # guard also trips at -0.7 and +0.7 V, so an error other than the
        # guard's is looked for.
        for name, factor in (("below 0 dB", 1e-5), ("above 0 dB to 1 GHz", 30)):
            with self.subTest(name):
                log = run(temp=125, tc=(factor - 1) / 98)
                self.assertEqual(figures(log).get("trim_code"), PICK, log)
                self.assertIn(0, guards(log), log)
                self.assertNotIn("Error: operating point off at 0 V", log)
                others = [line for line in errors(log) if not line.startswith("Error: operating point off")]
                self.assertTrue(others, log)
                self.assertNotIn("ugf_mhz", figures(log), log)
                self.assertNotIn("ugf_phase_deg", figures(log), log)

    def test_the_ugf_follows_gm_over_the_load(self):
        # at 125 C the UGF is taken at the code picked at 27 C
        for temp, tc in ((27, 0.0), (125, -0.002)):
            with self.subTest(temp=temp):
                log = run(temp=temp, tc=tc)
                self.assertHealthy(log)
                expected = gm(PICK) * (1 + tc * (temp - 27)) / (2 * math.pi * LOAD) / 1e6
                self.assertAlmostEqual(figures(log)["ugf_mhz"], expected, delta=0.02 * expected)


if __name__ == "__main__":
    unittest.main()
