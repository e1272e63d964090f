import re
import unittest
from pathlib import Path

ROOT = Path(__file__).resolve().parents[2]
BENCHES = ROOT / "benches"


def phases_before_search(name):
    """The phase sources of a testbench as they stand when the trim search runs."""
    text = (BENCHES / name).read_text()
    head = text[: text.index(".include $ROOT/benches/trim_search.inc")]
    found = dict(re.findall(r"^(vphi[12]) PHI[12] 0 (.+)$", head, re.M))
    if re.search(r"^\s*alter vphi", head, re.M):
        found["altered"] = "before the search"
    return found


def replica_phases():
    """The phase sources of the trim replica, which every bench but ota_ac includes."""
    text = (BENCHES / "trim_replica.inc").read_text()
    return {name[0] + name[2:]: value for name, value in re.findall(r"^(vrphi[12]) RPHI[12] 0 (.+)$", text, re.M)}


class OtaLoop(unittest.TestCase):
    def test_the_replica_searches_in_the_phase_of_ota_ac(self):
        # the replica carries ota_ac's load, so the same phase gives the same code
        self.assertEqual(replica_phases(), phases_before_search("ota_ac.sp"))
        self.assertEqual(phases_before_search("ota_ac.sp"), {"vphi1": "0", "vphi2": "{vdd}"})
        self.assertIn("xreplica VDDR VSS IBIASR RTRIM0 RTRIM1 RTRIM2 RTRIM3 RVGP RVGN ROUTP ROUTN RCMC RPHI1 RPHI2 VCMO ota",
                      (BENCHES / "trim_replica.inc").read_text())
        for name in ("ota_loop.sp", "ota_noise.sp", "ota_cm.sp", "cmfb_step.sp"):
            with self.subTest(name):
                text = (BENCHES / name).read_text()
                self.assertEqual(text.count(".include $ROOT/benches/trim_replica.inc"), 1)
                self.assertNotRegex(text, r"(?m)^\s*alter vrphi")

    def test_each_phase_is_probed_once_and_the_lower_margin_printed(self):
        text = (BENCHES / "ota_loop.sp").read_text()
        self.assertEqual(text.count(".include $ROOT/benches/loop_probe.inc"), 2)
        labels = re.findall(r"^set probe_label = (\S+)$", text, re.M)
        self.assertEqual(labels, ["PHI1", "PHI2"])
        for figure in ("pm_deg", "crossover_mhz", "beta"):
            self.assertEqual(len(re.findall(rf'^echo "{figure} = \$', text, re.M)), 1, figure)
        self.assertIn('echo "pm_deg = $loop_worst_pm"', text)


if __name__ == "__main__":
    unittest.main()
