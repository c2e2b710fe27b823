"""benches/noise_parts.py: the noise bench's 1/f split and the attribution's per-device sums,
on integrated-noise dumps written here in ngspice's `print all` form (made-up values)."""
import math
import subprocess
import sys
import tempfile
import unittest
from pathlib import Path

ROOT = Path(__file__).resolve().parents[2]
sys.path.insert(0, str(ROOT / "benches"))
import noise_parts as npart  # noqa: E402

# two MOS devices and a resistor; onoise_total^2 is the sum of the device totals' squares
DUMP = """inoise_total = 1.000000e-06
onoise_total = 1.300000e-05
onoise_total.m.xfv.xmpa1.msky130_fd_pr__pfet_01v8 = 5.000000e-06
onoise_total.m.xfv.xmpa1.msky130_fd_pr__pfet_01v8.1overf = 3.000000e-06
onoise_total.m.xfv.xmpa1.msky130_fd_pr__pfet_01v8.id = 4.000000e-06
onoise_total.m.xfv.xmn1.msky130_fd_pr__nfet_01v8_lvt = 1.200000e-05
onoise_total.m.xfv.xmn1.msky130_fd_pr__nfet_01v8_lvt.1overf = 1.200000e-05
onoise_total.m.xfv.xmn1.msky130_fd_pr__nfet_01v8_lvt.id = 0.000000e+00
onoise_total_r1 = 0.000000e+00
onoise_total_r1_1overf = 0.000000e+00
onoise_total_r1_thermal = 0.000000e+00
"""


class Flicker(unittest.TestCase):
    def test_known_sum_in_power(self):
        d = npart.read_dump(DUMP)
        # sqrt(3^2 + 12^2) = 12.369, not 3 + 12 (amplitudes) nor twice a part
        self.assertAlmostEqual(npart.flicker(d), math.sqrt(9 + 144) * 1e-6, places=12)

    def test_inoise_not_counted(self):
        d = npart.read_dump(DUMP + "inoise_total.m.x.m.1overf = 9.0e-03\n")
        self.assertAlmostEqual(npart.flicker(d), math.sqrt(153) * 1e-6, places=12)

    def test_by_device(self):
        dev = npart.by_device(npart.read_dump(DUMP))
        fl, tot = dev["m.xfv.xmpa1.msky130_fd_pr__pfet_01v8"]
        self.assertAlmostEqual(fl, 9e-12, places=20)
        self.assertAlmostEqual(tot, 25e-12, places=20)
        fl, tot = dev["m.xfv.xmn1.msky130_fd_pr__nfet_01v8_lvt"]
        self.assertAlmostEqual(fl, 144e-12, places=20)
        self.assertIn("r1", dev)
        self.assertEqual(len(dev), 3)

    def test_garbled_line_fails(self):
        with self.assertRaises(npart.DumpError):
            npart.read_dump(DUMP + "onoise_total.m.x = \n")
        with self.assertRaises(npart.DumpError):
            npart.read_dump(DUMP.replace("4.000000e-06", "nan"))

    def test_no_total_fails(self):
        with self.assertRaises(npart.DumpError):
            npart.read_dump("inoise_total = 1e-6\n")

    def test_orphan_part_fails(self):
        with self.assertRaises(npart.DumpError):
            npart.by_device(npart.read_dump("onoise_total = 1e-6\nonoise_total.m.x.y.1overf = 1e-7\n"))

    def test_command_line(self):
        with tempfile.TemporaryDirectory() as t:
            f = Path(t) / "n.txt"
            f.write_text(DUMP)
            cmd = [sys.executable, str(ROOT / "benches" / "noise_parts.py"), "flicker"]
            r = subprocess.run(cmd + [str(f)], capture_output=True, text=True)
            self.assertEqual(r.returncode, 0)
            self.assertAlmostEqual(float(r.stdout), math.sqrt(153) * 1e-6, places=10)
            # a missing or garbled file prints -1 (the bench stops on it) and exits non-zero
            r = subprocess.run(cmd + [str(Path(t) / "none.txt")], capture_output=True, text=True)
            self.assertEqual((r.returncode != 0, r.stdout.strip()), (True, "-1"))
            f.write_text("garbage\n")
            r = subprocess.run(cmd + [str(f)], capture_output=True, text=True)
            self.assertEqual((r.returncode != 0, r.stdout.strip()), (True, "-1"))


if __name__ == "__main__":
    unittest.main()
