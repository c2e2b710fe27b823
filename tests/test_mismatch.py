"""runs/mismatch.py's overload record: known answers on made-up run logs (the worst sample and its
case in both orders, a sample one period late, a missing figure and a garbled log fail)."""
import sys
import tempfile
import unittest
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "runs"))
import mismatch  # noqa: E402


def log(trec, resid):
    """A run log as the overload bench prints it: per-case figures, then the worst of each."""
    lines = [f"t_recover_{c}_us = {trec.get(c, 19.4):.10e}" for c in mismatch.OVL_CASES]
    lines += [f"resid_{c}_mv = {resid.get(c, 0.01):.10e}" for c in mismatch.OVL_CASES]
    lines += [f"t_recover_us = {max(trec.values(), default=19.4):.10e}",
              f"resid_mv = {max(resid.values(), default=0.01):.10e}"]
    return "\n".join(lines) + "\n"


def record(logs):
    with tempfile.TemporaryDirectory() as d:
        for k, text in enumerate(logs, 1):
            p = Path(d) / "spec" / "overload" / f"ss_sample_{k}"
            p.mkdir(parents=True)
            if text is not None:
                (p / "run.log").write_text(text)
        return mismatch.overload_record(d, corners=["ss"], samples=len(logs))


class Overload(unittest.TestCase):
    def test_late_sample_is_worst_both_orders(self):
        for logs, late in (([log({"gnd": 39.4}, {"gnd": 1.8}), log({}, {"vdd": 0.2})], 1),
                           ([log({}, {"vdd": 0.2}), log({"gnd": 39.4}, {"gnd": 1.8})], 2)):
            summary, body, failures = record(logs)
            self.assertEqual(failures, [])
            self.assertEqual(summary, [f"| ss | 2 | 39.4 (sample {late}) | 1.800 (sample {late}) | 1 |"])
            self.assertIn(f"| {late} | 39.4 (beyond one period) | gnd | 1.800 |", body)
            self.assertIn(f"| {3 - late} | 19.4 | vdd | 0.200 |", body)

    def test_case_by_residue_when_all_recover(self):
        _, body, _ = record([log({}, {"inn_gnd": 0.5, "vdd": 0.3})])
        self.assertIn("| 1 | 19.4 | inn_gnd | 0.500 |", body)

    def test_missing_and_garbled_fail(self):
        garbled = log({}, {}).replace("resid_neg_mv = ", "resid_neg_mv = x")
        summary, body, failures = record([log({}, {}), None, garbled])
        self.assertEqual(len(failures), 2)
        self.assertIn("sample 2", failures[0])
        self.assertIn("sample 3", failures[1])
        self.assertIn("| 2 | failed | | |", body)
        self.assertEqual(summary, ["| ss | 1 | 19.4 (sample 1) | 0.010 (sample 1) | 0 |"])

    def test_nothing_read(self):
        summary, _, failures = record([None])
        self.assertEqual(summary, [])
        self.assertEqual(len(failures), 1)


if __name__ == "__main__":
    unittest.main()
