import io
import unittest
from contextlib import redirect_stderr, redirect_stdout

from scripts import noise_share

CASES = "tests/cases/noise_share/"


def run(name):
    out = io.StringIO()
    with redirect_stdout(out), redirect_stderr(out):
        code = noise_share.main(["noise_share.py", CASES + name])
    return code, out.getvalue()


def figures(text):
    return {line.split(" = ")[0]: float(line.split(" = ")[1]) for line in text.splitlines() if " = " in line}


class NoiseShare(unittest.TestCase):
    def test_shares_are_powers_not_amplitudes(self):
        # 3 mV from the input pair and two 2.83 mV sink fingers in a 5 mV total
        code, text = run("good.raw")
        self.assertEqual(code, 0, text)
        shares = figures(text)
        self.assertAlmostEqual(shares["noise_share_input_pct"], 36.0, places=2)
        self.assertAlmostEqual(shares["noise_share_sink_pct"], 64.0, places=2)

    def test_the_larger_share_follows_the_device_in_either_order(self):
        for name, larger, smaller in (("good.raw", "sink", "input"), ("swapped.raw", "input", "sink")):
            with self.subTest(name=name):
                code, text = run(name)
                self.assertEqual(code, 0, text)
                shares = figures(text)
                self.assertAlmostEqual(shares[f"noise_share_{larger}_pct"], 64.0, places=2)
                self.assertAlmostEqual(shares[f"noise_share_{smaller}_pct"], 36.0, places=2)
                self.assertLess(text.index(f"noise_share_{larger}_pct"), text.index(f"noise_share_{smaller}_pct"))

    def test_sources_of_a_device_and_other_circuits_are_not_counted(self):
        entries = noise_share.read_raw(CASES + "good.raw")
        self.assertEqual(sorted(noise_share.shares(entries)), ["input", "other", "sink"])

    def test_devices_that_miss_the_total_by_more_than_one_percent_fail(self):
        self.assertEqual(run("near_total.raw")[0], 0)
        code, text = run("short_of_total.raw")
        self.assertEqual(code, 1, text)
        self.assertIn("add up to", text)

    def test_missing_or_garbled_input_fails(self):
        for name, words in (("no_total.raw", "onoise_total"), ("garbled.raw", "announced"), ("absent.raw", "No such file")):
            with self.subTest(name=name):
                code, text = run(name)
                self.assertEqual(code, 1, text)
                self.assertIn(words, text)
                self.assertNotIn(" = ", text)


if __name__ == "__main__":
    unittest.main()
