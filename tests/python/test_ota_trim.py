import re
import unittest
from pathlib import Path

import deck

ROOT = Path(__file__).resolve().parents[2]
BENCH = ROOT / "benches" / "ota_trim.sp"
STUB = ROOT / "tests" / "cases" / "ota_trim" / "stub_ota.sp"

# the bench's IBIAS source is drawn from the same supply
IBIAS_UA = 10

# OTA supply current in uA at codes 0 to 15, with the least step of 1.5 uA from code 9 to 10
RISING = [100 + 4 * code for code in range(10)] + [137.5 + 4 * code for code in range(6)]


def run(idd_ua, igate=0.0, leak_code=-1):
    title, body = BENCH.read_text().split("\n", 1)
    body = body.replace("$ROOT", str(ROOT))

    # stub parameters
    params = {f"ota_idd{code}": current * 1e-6 for code, current in enumerate(idd_ua)}
    params.update({"ota_gm": 1e-3, "ota_rout": 10e6, "ota_igate": igate, "ota_leak_code": leak_code})
    head = [title, ".param vdd=1.8"]
    head += [f".param {name}={value:.9e}" for name, value in params.items()]
    head += [f".include {STUB}"]

    return deck.run("\n".join(head) + "\n" + body, "ota_trim.sp")


def figures(log):
    number = r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?"
    return {m[1]: float(m[2]) for m in re.finditer(rf"^(\w+) = ({number})\s*$", log, re.M)}


def errors(log):
    return [line for line in log.splitlines() if line.startswith("Error:")]


class OtaTrim(unittest.TestCase):
    def assertCurrents(self, log, idd_ua):
        found = figures(log)
        for code in (0, 8, 15):
            self.assertAlmostEqual(found[f"idd_code{code}_ua"], idd_ua[code] + IBIAS_UA, delta=1e-3, msg=log)
        ratio = (idd_ua[15] + IBIAS_UA) / (idd_ua[0] + IBIAS_UA)
        self.assertAlmostEqual(found["idd_range"], ratio, delta=1e-4, msg=log)
        steps = [high - low for low, high in zip(idd_ua, idd_ua[1:])]
        self.assertAlmostEqual(found["least_step_ua"], min(steps), delta=1e-3, msg=log)

    def test_a_current_rising_at_every_code_is_monotonic(self):
        log = run(RISING)
        self.assertEqual(errors(log), [], log)
        self.assertEqual(figures(log)["monotonic"], 1, log)
        self.assertCurrents(log, RISING)
        self.assertAlmostEqual(figures(log)["least_step_ua"], 1.5, delta=1e-3, msg=log)

    def test_one_falling_step_is_not_monotonic(self):
        for name, code in (("lower half", 3), ("upper half", 12)):
            with self.subTest(name):
                idd = list(RISING)
                idd[code + 1] = idd[code] - 1
                log = run(idd)
                self.assertEqual(errors(log), [], log)
                self.assertEqual(figures(log)["monotonic"], 0, log)
                self.assertCurrents(log, idd)
                self.assertAlmostEqual(figures(log)["least_step_ua"], -1, delta=1e-3, msg=log)

    def test_one_flat_step_is_not_monotonic(self):
        idd = list(RISING)
        idd[8] = idd[7]
        log = run(idd)
        self.assertEqual(errors(log), [], log)
        self.assertEqual(figures(log)["monotonic"], 0, log)
        self.assertCurrents(log, idd)
        self.assertAlmostEqual(figures(log)["least_step_ua"], 0, delta=1e-3, msg=log)

    def test_an_input_cm_off_at_one_code_trips_the_guard(self):
        # Code 11 is not among the codes the guard lines print, so only the
        # worst case over the sweep can catch it.
        for igate, tripped in ((21e-15, True), (19e-15, False)):
            with self.subTest(igate=igate):
                log = run(RISING, igate=igate, leak_code=11)
                off = [line for line in errors(log) if line.startswith("Error: operating point off over the codes:")]
                self.assertEqual(len(off), 1 if tripped else 0, log)
                if tripped:
                    self.assertRegex(off[0], r"input CM by 0\.0210\d*$")
                self.assertEqual(figures(log)["monotonic"], 1, log)


if __name__ == "__main__":
    unittest.main()
