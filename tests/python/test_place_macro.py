import io
import unittest
from contextlib import redirect_stderr, redirect_stdout

from scripts import place_macro


def run(lef, cell="dac_caparray"):
    out = io.StringIO()
    with redirect_stdout(out), redirect_stderr(out):
        code = place_macro.main(["place_macro.py", lef, cell])
    return code, out.getvalue()


class PlaceMacro(unittest.TestCase):
    def test_the_committed_abstract_lands_on_tracks(self):
        code, text = run("lef/dac_caparray.lef")
        self.assertEqual(code, 0, text)
        self.assertIn("0 directions with pins off the track grid", text)

    def test_the_abstract_before_the_move_fails(self):
        code, text = run("tests/cases/dac_caparray_off_track.lef")
        self.assertEqual(code, 1, text)
        self.assertIn("14 out of 32 pins were aligned", text)

    def test_runs_that_cannot_finish_fail(self):
        for lef, cell in (("tests/cases/garbled.lef", "dac_caparray"),
                          ("tests/cases/absent.lef", "dac_caparray"),
                          ("lef/dac_caparray.lef", "no_such_macro")):
            with self.subTest(lef=lef, cell=cell):
                self.assertEqual(run(lef, cell)[0], 2)


if __name__ == "__main__":
    unittest.main()
