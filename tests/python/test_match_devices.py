import io
import unittest
from contextlib import redirect_stderr, redirect_stdout

from scripts import match_devices

CASES = "tests/cases/devices/"


def run(extracted, schematic="schematic.spice"):
    out = io.StringIO()
    with redirect_stdout(out), redirect_stderr(out):
        code = match_devices.main(["match_devices.py", CASES + schematic, CASES + extracted])
    return code, out.getvalue()


class MatchDevices(unittest.TestCase):
    def test_every_unit_on_its_nets_with_a_dummy_beside(self):
        code, text = run("extracted.spice")
        self.assertEqual(code, 0, text)
        self.assertIn("2 of 2 schematic devices found on their own nets, 1 shorted dummies", text)

    def test_a_missing_unit_fails(self):
        code, text = run("missing_unit.spice")
        self.assertEqual(code, 1, text)
        self.assertIn("on TP BP0 with w=11.0 l=11.0 is missing", text)

    def test_plates_in_the_other_order_fail(self):
        code, text = run("plates_swapped.spice")
        self.assertEqual(code, 1, text)
        self.assertIn("on BP0 TP with w=11.0 l=11.0 is not in the schematic", text)

    def test_a_size_just_past_the_grid_fails_and_one_inside_passes(self):
        self.assertEqual(run("size_off.spice")[0], 1)
        self.assertEqual(run("size_inside.spice")[0], 0)

    def test_top_plates_on_floating_nodes_fail(self):
        # the plain read of a contact drawn outside its capm's cell
        code, text = run("floating_top.spice")
        self.assertEqual(code, 1, text)
        self.assertIn("0 of 2", text)

    def test_a_transistor_matches_with_drain_and_source_either_way(self):
        code, text = run("mos_extracted.spice", schematic="mos_schematic.spice")
        self.assertEqual(code, 0, text)
        self.assertIn("2 of 2", text)

    def test_a_transistor_with_gate_and_source_exchanged_fails(self):
        code, text = run("mos_gate_swapped.spice", schematic="mos_schematic.spice")
        self.assertEqual(code, 1, text)
        self.assertIn("on FOLDP VGP TAIL TAIL with w=11.0 l=1.0 is missing", text)

    def test_unreadable_inputs_cannot_pass(self):
        for case in ("garbled.spice", "no_devices.spice", "absent.spice"):
            with self.subTest(case=case):
                code, text = run(case)
                self.assertEqual(code, 2, text)
        self.assertEqual(run("extracted.spice", schematic="absent.spice")[0], 2)
        self.assertIn("cannot read 'M5", run("garbled.spice")[1])

    def test_resistors_in_series_match_whatever_their_inner_nets_are_called(self):
        code, text = run("res_extracted.spice", schematic="res_schematic.spice")
        self.assertEqual(code, 0, text)
        self.assertIn("3 of 3 schematic devices found on their own nets, 2 shorted dummies", text)

    def test_a_resistor_matches_with_its_ends_either_way(self):
        # RSP0 is extracted from BP0 to RP0
        code, text = run("res_extracted.spice", schematic="res_schematic.spice")
        self.assertEqual(code, 0, text)
        code, text = run("res_substrate_swapped.spice", schematic="res_schematic.spice")
        self.assertEqual(code, 1, text)
        self.assertIn("on RP0 BP0 VSS with w=1.41 l=10.12 is missing", text)

    def test_a_resistor_length_just_past_the_tolerance_fails_and_one_inside_passes(self):
        code, text = run("res_size_off.spice", schematic="res_schematic.spice")
        self.assertEqual(code, 1, text)
        self.assertIn("on BP1 RP1 VSS with w=1.41 l=10.1206 is not in the schematic", text)
        self.assertEqual(run("res_size_inside.spice", schematic="res_schematic.spice")[0], 0)

    def test_a_resistor_of_another_fixed_width_fails(self):
        code, text = run("res_width_off.spice", schematic="res_schematic.spice")
        self.assertEqual(code, 1, text)
        self.assertIn("res_xhigh_po_0p69 on BP1 RP1 VSS with w=0.69 l=10.12 is not in the schematic", text)

    def test_a_divider_leg_one_segment_short_fails(self):
        code, text = run("res_leg_short.spice", schematic="res_schematic.spice")
        self.assertEqual(code, 1, text)
        self.assertIn("on VCMI VDD VSS with w=1.41 l=30.36 is missing", text)

    def test_unreadable_resistors_cannot_pass(self):
        for case in ("res_garbled.spice", "res_no_length.spice", "res_absent.spice"):
            with self.subTest(case=case):
                code, text = run(case, schematic="res_schematic.spice")
                self.assertEqual(code, 2, text)
        self.assertIn("'1O.12'", run("res_garbled.spice", schematic="res_schematic.spice")[1])


if __name__ == "__main__":
    unittest.main()
