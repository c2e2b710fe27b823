"""benches/blocks/vma_symcap.py: the twin-net capacitance comparison on netlists written here
(made-up values), with a known answer in both orders, and missing or garbled input."""
import os
import subprocess
import sys
import tempfile
import unittest
from pathlib import Path

ROOT = Path(__file__).resolve().parents[2]
sys.path.insert(0, str(ROOT / "benches" / "blocks"))
import vma_symcap as vs  # noqa: E402

NET = """* made-up extracted netlist
.subckt vma inp inn outp outn vcn vcp vdd vss
C0 inp vcn 3f
C1 inn vcn 1f
C2 inp outn 0.5f
C3 inn outp 0.5f
C4 outp vdd 2e-15
C5 outn vdd 2e-15
C6 vcn inp 1f
X1 outp vcn vss vss sky130_fd_pr__nfet_01v8 w=1 l=1
.ends
"""


class SymCap(unittest.TestCase):
    def test_known_difference(self):
        caps = vs.vma_caps(NET)
        # inp-vcn 3 + 1 = 4 fF against inn-vcn 1 fF: 3 fF; outn and outp are twins (0.5 each)
        self.assertAlmostEqual(vs.pair_diff(caps, "inp", "inn") * 1e15, 3.0, places=9)
        self.assertAlmostEqual(vs.pair_diff(caps, "inn", "inp") * 1e15, 3.0, places=9)
        self.assertAlmostEqual(vs.pair_diff(caps, "outp", "outn") * 1e15, 0.0, places=9)
        self.assertAlmostEqual(vs.total(caps, "inp") * 1e15, 4.5, places=9)

    def test_twin_mapping(self):
        # inp to outn against inn to outp is a match; inp to outp against inn to outp is not
        caps = vs.vma_caps(NET.replace("C3 inn outp", "C3 inn outn").replace("C0 inp vcn 3f", "C0 inp vcn 0f"))
        self.assertAlmostEqual(vs.pair_diff(caps, "inp", "inn") * 1e15, 0.5, places=9)

    def test_bad_input(self):
        with self.assertRaises(vs.BenchError):
            vs.vma_caps(NET.replace("C4 outp vdd 2e-15", "C4 outp vdd two"))
        with self.assertRaises(vs.BenchError):
            vs.vma_caps(NET.replace(".subckt vma", ".subckt other"))
        with self.assertRaises(vs.BenchError):
            vs.pair_diff(vs.vma_caps(NET), "inp", "trimp")

    def test_command(self):
        cmd = [sys.executable, str(ROOT / "benches" / "blocks" / "vma_symcap.py")]
        with tempfile.TemporaryDirectory() as t:
            f = Path(t) / "n.spice"
            f.write_text(NET)
            r = subprocess.run(cmd, env=dict(os.environ, SIGNOFF_NETLIST=str(f)), capture_output=True, text=True)
            self.assertEqual(r.returncode, 0, r.stderr)
            self.assertIn("in_pair_diff_ff = 3.0000", r.stdout)
            r = subprocess.run(cmd, env=dict(os.environ, SIGNOFF_NETLIST=str(Path(t) / "none")), capture_output=True, text=True)
            self.assertNotEqual(r.returncode, 0)
            self.assertNotIn("_ff =", r.stdout)


if __name__ == "__main__":
    unittest.main()
