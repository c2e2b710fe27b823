"""Tests of xschem/mksch.py, the script that types cell descriptions out into xschem schematics.

Known answers: a small description must give its ports in order, each device with its pins on the
right nets, and the reason beside it; garbled descriptions must fail with a message, never write
a schematic that drops a device."""
import importlib.util
import os
import subprocess
import sys
import tempfile
import unittest

HERE = os.path.dirname(os.path.abspath(__file__))
ROOT = os.path.dirname(HERE)
spec = importlib.util.spec_from_file_location("mksch", os.path.join(ROOT, "xschem", "mksch.py"))
mksch = importlib.util.module_from_spec(spec)
spec.loader.exec_module(mksch)

GOOD = """# an inverter
port a in y out vdd io vss io
M MN nfet_01v8 y a vss vss W=1 L=0.15 ; minimum
M MP pfet_01v8 y a vdd vdd W=2 L=0.15 nf=2 ; twice for holes
C C1 cap_mim_m3_1 y vss W=12 L=12 ; 300 fF
W CW y 2f ; routing
"""


class Parse(unittest.TestCase):
    def test_ports_in_order(self):
        ports, _ = mksch.parse(GOOD)
        self.assertEqual(ports, [("a", "in"), ("y", "out"), ("vdd", "io"), ("vss", "io")])

    def test_devices_and_nets(self):
        _, items = mksch.parse(GOOD)
        mos = [i for i in items if i[0] == "M"]
        self.assertEqual([m[1] for m in mos], ["MN", "MP"])
        self.assertEqual(mos[0][3], {"D": "y", "G": "a", "S": "vss", "B": "vss"})
        self.assertEqual(mos[1][4], {"W": "2", "L": "0.15", "nf": "2"})

    def test_pfet_pins_are_flipped(self):
        # a pfet's drain is at the bottom of the kit symbol, an nfet's at the top
        sch = mksch.render("t", "t.cell", *mksch.parse(GOOD))
        self.assertIn("lab=y}", sch)
        lines = sch.splitlines()
        mp = next(i for i, l in enumerate(lines) if "name=MP " in l)
        drain = lines[mp + 1]   # first label after the device is its drain (D)
        x, y = (float(v) for v in lines[mp].split()[2:4])
        lx, ly = (float(v) for v in drain.split()[2:4])
        self.assertEqual((lx - x, ly - y), (20.0, 30.0))

    def test_reason_is_written(self):
        sch = mksch.render("t", "t.cell", *mksch.parse(GOOD))
        self.assertIn("twice for holes", sch)


class Garbled(unittest.TestCase):
    def bad(self, text):
        with self.assertRaises(mksch.DescriptionError):
            mksch.parse(text)

    def test_missing_reason(self):
        self.bad("port a in\nM M1 nfet_01v8 a a a a W=1 L=1\n")

    def test_m_is_refused(self):
        self.bad("port a in\nM M1 nfet_01v8 a a a a W=1 L=1 m=2 ; x\n")

    def test_unknown_model(self):
        self.bad("port a in\nM M1 nfet_nokit a a a a W=1 L=1 ; x\n")

    def test_too_few_nets(self):
        self.bad("port a in\nM M1 nfet_01v8 a a a W=1 L=1 ; x\n")

    def test_no_ports(self):
        self.bad("M M1 nfet_01v8 a a a a W=1 L=1 ; x\n")

    def test_unknown_line(self):
        self.bad("port a in\nQ Q1 a a a\n")

    def test_wire_load_unit(self):
        self.bad("port a in\nW CW a 2 ; no unit\n")

    def test_missing_file_fails(self):
        out = tempfile.mktemp(suffix=".sch")
        rc = subprocess.run([sys.executable, os.path.join(ROOT, "xschem", "mksch.py"),
                             "/nonexistent/x.cell", out], capture_output=True).returncode
        self.assertNotEqual(rc, 0)
        self.assertFalse(os.path.exists(out))


if __name__ == "__main__":
    unittest.main()
