"""benches/noise_lnm_cds.py: the low-noise mode estimate's double-sampling residue, on made-up
integrated-noise dumps (ngspice's `print all` form) and a made-up spectrum: known answers."""
import math
import subprocess
import sys
import tempfile
import unittest
from pathlib import Path

ROOT = Path(__file__).resolve().parents[2]
sys.path.insert(0, str(ROOT / "benches"))
import noise_lnm_cds as cds  # noqa: E402

# phase 2 (output-referred, gain 10): a VMA device with its twin in the zero phase, a switch on in
# phase 2 only, the clocked stage's resistor; the zero phase's own VMA twin and its T switch
DUMP2 = """onoise_total = 1.0e-04
onoise_total.m.xfv.xm1.msky130_fd_pr__nfet_01v8 = 5.0e-05
onoise_total.m.xfv.xm1.msky130_fd_pr__nfet_01v8.1overf = 5.0e-05
onoise_total.m.xfs2p.xmn.msky130_fd_pr__nfet_01v8_lvt = 3.0e-06
onoise_total.m.xfs2p.xmn.msky130_fd_pr__nfet_01v8_lvt.id = 3.0e-06
onoise_total.m.xzv.xm1.msky130_fd_pr__nfet_01v8 = 1.0e-09
onoise_total_rcm = 2.0e-09
onoise_total_rcm_thermal = 2.0e-09
"""
DUMPZ = """onoise_total = 1.0e-05
onoise_total.m.xzv.xm1.msky130_fd_pr__nfet_01v8 = 5.2e-06
onoise_total.m.xzv.xm1.msky130_fd_pr__nfet_01v8.1overf = 5.2e-06
onoise_total.m.xzt1p.xmn.msky130_fd_pr__nfet_01v8_lvt = 4.0e-07
onoise_total.m.xzt2p.xmn.msky130_fd_pr__nfet_01v8_lvt = 3.0e-07
"""


class Residue(unittest.TestCase):
    def setUp(self):
        self.t = tempfile.TemporaryDirectory()
        d = Path(self.t.name)
        (d / "p2.txt").write_text(DUMP2)
        (d / "pz.txt").write_text(DUMPZ)
        # a white spectrum from 1 to 100 Hz, linear steps: w = mean of 4 sin^2(pi f dlt)
        (d / "s.txt").write_text("".join(f"{1 + k * 0.99:.6e} 1.0e-06\n" for k in range(101)))
        self.d = d

    def tearDown(self):
        self.t.cleanup()

    def run_cmd(self, *args):
        r = subprocess.run([sys.executable, str(ROOT / "benches" / "noise_lnm_cds.py"), *args],
                           capture_output=True, text=True)
        return r.returncode, r.stdout.strip()

    def test_static_known(self):
        # twins: 5.0 (50/10) against 5.2 uV: 0.2; the phase-2 switch whole: 0.3; the zero phase's
        # T switches whole: 0.4 and 0.3; bench: the resistor 0.2 nV and the other network's
        # device 0.1 nV (over gain 10)
        rc, out = self.run_cmd("static", str(self.d / "p2.txt"), str(self.d / "pz.txt"), "10")
        self.assertEqual(rc, 0)
        want = math.sqrt(0.2e-6 ** 2 + 0.3e-6 ** 2 + 0.4e-6 ** 2 + 0.3e-6 ** 2 + 0.2e-9 ** 2
                         + 0.1e-9 ** 2)
        self.assertAlmostEqual(float(out), want, delta=want * 1e-5)

    def test_cds_known(self):
        dlt = 1e-5
        # a white spectrum: w is the mean of 4 sin^2(pi f dlt) = 2 (1 - cos(2 pi f dlt)) over
        # 1..100 Hz, (2 f - sin(2 pi f dlt)/(pi dlt)) between the ends over 99 Hz
        w = (2 * 99 - (math.sin(2 * math.pi * 100 * dlt) - math.sin(2 * math.pi * 1 * dlt))
             / (math.pi * dlt)) / 99
        want = math.sqrt(w * 5.0e-6 * 5.2e-6)
        rc, out = self.run_cmd("cds", str(self.d / "p2.txt"), str(self.d / "pz.txt"), "10",
                               str(self.d / "s.txt"), str(dlt))
        self.assertEqual(rc, 0)
        self.assertAlmostEqual(float(out), want, delta=want * 1e-3)

    def test_group(self):
        rc, out = self.run_cmd("group", str(self.d / "pz.txt"), "xzt")
        self.assertEqual(rc, 0)
        self.assertAlmostEqual(float(out), 5.0e-7, delta=1e-12)

    def test_network_key(self):
        self.assertEqual(cds.network("m.xfv.xm1.m"), ("f", "m.xv.xm1.m"))
        self.assertEqual(cds.network("m.xzv.xm1.m"), ("z", "m.xv.xm1.m"))
        self.assertEqual(cds.network("m.xdut.xvma.xm1.m"), (None, "m.xdut.xvma.xm1.m"))

    def test_unreadable_prints_minus_one(self):
        rc, out = self.run_cmd("static", str(self.d / "none.txt"), str(self.d / "pz.txt"), "10")
        self.assertEqual((rc != 0, out), (True, "-1"))
        (self.d / "short.txt").write_text("1 1\n2 1\n")
        rc, out = self.run_cmd("cds", str(self.d / "p2.txt"), str(self.d / "pz.txt"), "10",
                               str(self.d / "short.txt"), "1e-5")
        self.assertEqual((rc != 0, out), (True, "-1"))
        # a plot with no device of its own network is not a network's plot
        rc, out = self.run_cmd("static", str(self.d / "pz.txt"), str(self.d / "pz.txt"), "10")
        self.assertEqual((rc != 0, out), (True, "-1"))


if __name__ == "__main__":
    unittest.main()
