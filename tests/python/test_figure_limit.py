import subprocess
import sys
import tempfile
import unittest
from pathlib import Path

ROOT = Path(__file__).resolve().parents[2]
SCRIPT = ROOT / "scripts" / "figure_limit.py"


def run(text, name="phase_end_mv", largest="20"):
    with tempfile.TemporaryDirectory() as folder:
        log = Path(folder) / "run.log"
        if text is not None:
            log.write_text(text)
        return subprocess.run([sys.executable, str(SCRIPT), str(log), name, largest], capture_output=True, text=True)


class FigureLimit(unittest.TestCase):
    def test_a_figure_just_inside_passes_and_just_past_fails(self):
        inside = run("kick_mv = 0.2\nphase_end_mv = 19.99\n")
        self.assertEqual(inside.returncode, 0, inside.stderr)
        past = run("kick_mv = 0.2\nphase_end_mv = 20.01\n")
        self.assertEqual(past.returncode, 1)
        self.assertIn("phase_end_mv = 20.01 exceeds 20", past.stdout)

    def test_a_missing_garbled_doubled_or_failed_figure_is_no_verdict(self):
        for name, text in (
            ("no log", None),
            ("no figure", "kick_mv = 0.2\n"),
            ("garbled", "phase_end_mv = x12\n"),
            ("not a number", "phase_end_mv = nan\n"),
            ("twice", "phase_end_mv = 5\nphase_end_mv = 30\n"),
            ("failed run", "Error: operating point off\nphase_end_mv = 5\n"),
        ):
            with self.subTest(name):
                result = run(text)
                self.assertEqual(result.returncode, 2, result.stdout)
                self.assertNotIn("exceeds", result.stdout)


if __name__ == "__main__":
    unittest.main()
