"""runs/crossings.py: known answers on a made-up values.csv and limits (margin sign on either
side of a two-sided limit, a miss, a missing value, garbled and missing input)."""
import sys
import tempfile
import unittest
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "runs"))
import crossings  # noqa: E402

ROWS = [{"name": "gain", "figure": "gain.gain_vv", "min": 19.4, "max": 20.6, "unit": "V/V"},
        {"name": "idd", "figure": "idd.idd_ua", "max": 20, "unit": "uA", "corners": ["tt"]},
        {"name": "offset", "figure": "trim.vos_after_uv", "max": 500, "samples": 8},
        {"name": "logic_bench", "figure": "logic.failures", "max": 0}]
CROSSINGS = ["cold", "hot"]
BENCHES = {"gain": {}, "idd": {}, "trim": {}, "logic": {"no_corners": "digital"}}
CSV = """row,where,value,unit,netlist
gain,cold,20.7,V/V,schematic
gain,hot,19.5,V/V,schematic
idd,cold,15,uA,schematic
"""


def values(text):
    with tempfile.TemporaryDirectory() as d:
        p = Path(d) / "values.csv"
        p.write_text(text)
        return crossings.read_values(p, {r["name"] for r in ROWS}, CROSSINGS)


class Crossings(unittest.TestCase):
    def test_margin_sign_both_sides(self):
        m, ref = crossings.margin(20.7, 19.4, 20.6)   # above the max: a miss of 0.1 from 20.6
        self.assertAlmostEqual(m, -0.1)
        self.assertEqual(ref, 20.6)
        m, ref = crossings.margin(19.0, 19.4, 20.6)   # below the min: a miss of 0.4 from 19.4
        self.assertAlmostEqual(m, -0.4)
        self.assertEqual(ref, 19.4)
        m, ref = crossings.margin(15, None, 20)       # inside a lone max: 5 to spare
        self.assertAlmostEqual(m, 5)
        self.assertEqual(crossings.margin(3, None, None), (None, None))

    def test_miss_and_missing_value(self):
        vals, errors = values(CSV)
        self.assertEqual(errors, [])
        lines, misses, failures, not_run = crossings.judge(ROWS, BENCHES, CROSSINGS, vals)
        self.assertEqual(len(misses), 1)
        self.assertIn("| gain | cold | 20.7 V/V |", misses[0])
        self.assertIn("-0.1 V/V | -0.5% | **MISS**", misses[0])
        self.assertIn("| gain | hot | 19.5 V/V | >= 19.4, <= 20.6 | +0.1 V/V | +0.5% | met |",
                      lines)
        self.assertEqual(failures, ["idd at hot: no value"])   # missing, never skipped
        self.assertTrue(any("FAILED" in x and "idd | hot" in x for x in lines))
        self.assertIn("+5 uA | +25.0% | met", [x for x in lines if "idd | cold" in x][0])
        self.assertEqual([n.split(":")[0] for n in not_run], ["offset", "logic_bench"])
        self.assertIn("has no corners (digital)", not_run[1])

    def test_garbled_and_missing_input_fail(self):
        _, errors = values(CSV + "gain,hot,twenty,V/V,schematic\n")
        self.assertEqual(len(errors), 1)
        _, errors = values(CSV + "gain,hot\n")
        self.assertEqual(len(errors), 1)
        _, errors = values(CSV.replace("gain,cold", "gain,warm"))   # a crossing not run
        self.assertEqual(len(errors), 1)
        _, errors = values("row;where\n")
        self.assertEqual(len(errors), 1)
        _, errors = crossings.read_values(Path("/nonexistent/values.csv"), set(), CROSSINGS)
        self.assertEqual(len(errors), 1)


if __name__ == "__main__":
    unittest.main()
