#!/usr/bin/env python3
"""The datasheet's characterisation tables (make datasheet): every row of the specification and
the project's own rows, with the least, typical (tt) and greatest figure over the corners, one set
for each netlist source.

Generator of doc/datasheet_rows.md. Sources:
  schematic  `signoff sim signoff/risvma.toml BENCHES --schematic --corner tt,ss,ff -j JOBS
             --out build/datasheet/schematic` (run by this script unless --no-run): every cell
             from its xschem schematic
  extracted  build/signoff/risvma/spec/values.csv, left by `signoff run signoff/risvma.toml`
             (run it first: make signoff): the VMA, the CMFB and the gain capacitors from their
             extracted layouts (C only), the other cells from their schematics
  model      the real-number model's figures, printed by the model and THD benches of that run
             (build/signoff/risvma/spec/{model,thd}/CORNER/command.log): its gain on the
             staircase, its agreement with the transistors and its THD
A row's figure missing from a source is written as "-" with the reason in a note under the table;
a source that is missing altogether stops the script (exit 1) before it writes.
Run from the project root: python3 runs/datasheet.py [--jobs N] [--no-run]
"""
import argparse
import csv
import re
import subprocess
import sys
import tomllib
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
DOC = ROOT / "doc" / "datasheet_rows.md"
EXTRACTED = ROOT / "build" / "signoff" / "risvma" / "spec"
SCHEMATIC = ROOT / "build" / "datasheet" / "schematic"
CORNERS = ["tt", "ss", "ff"]


def rows_of_config():
    """[[spec]] rows of signoff/risvma.toml and the files it includes, in order."""
    conf = tomllib.loads((ROOT / "signoff" / "risvma.toml").read_text())
    rows = []
    inc = conf.get("include", [])
    for path in [inc] if isinstance(inc, str) else inc:
        rows += tomllib.loads((ROOT / path).read_text()).get("spec", [])
    rows += conf.get("spec", [])
    return rows


def benches_of_config():
    conf = tomllib.loads((ROOT / "signoff" / "risvma.toml").read_text())
    return [b["name"] for b in conf.get("bench", []) if "no_corners" not in b]


def values(csv_path):
    """row -> list of (where, value)"""
    out = {}
    with open(csv_path, newline="") as fh:
        for r in csv.DictReader(fh):
            try:
                v = float(r["value"])
            except (TypeError, ValueError):
                continue
            out.setdefault(r["row"], []).append((r["where"], v))
    return out


def summary(pairs):
    """least, typical (tt, or the tt samples' median), greatest; '-' where none."""
    if not pairs:
        return "-", "-", "-"
    vals = [v for _, v in pairs]
    tt = sorted(v for w, v in pairs if w.split()[0].startswith("tt"))
    typ = f"{tt[len(tt) // 2]:.4g}" if tt else "-"
    return f"{min(vals):.4g}", typ, f"{max(vals):.4g}"


def model_figures():
    """row -> list of (corner, value) for the rows the model gives."""
    out = {}
    for c in CORNERS:
        for bench, names in (("model", {"gain": "gain_model_vv", "model": "err_pct"}),
                             ("thd", {"thd": "thd_db"})):
            log = EXTRACTED / bench / c / "command.log"
            if not log.exists():
                continue
            figs = {}
            for line in log.read_text().splitlines():
                m = re.match(r"^([a-z_0-9]+) = (\S+)$", line.strip())
                if m:
                    figs[m.group(1)] = float(m.group(2))
            for row, name in names.items():
                if name in figs:
                    out.setdefault(row, []).append((c, figs[name]))
    return out


def limit_text(r):
    parts = []
    if "min" in r:
        parts.append(f">= {r['min']:g}")
    if "max" in r:
        parts.append(f"<= {r['max']:g}")
    s = ", ".join(parts) or "reported"
    if r.get("stretch"):
        s += " (stretch)"
    return s


def main():
    ap = argparse.ArgumentParser()
    ap.add_argument("--jobs", type=int, default=6)
    ap.add_argument("--no-run", action="store_true")
    args = ap.parse_args()
    rev = subprocess.run(["git", "rev-parse", "--short", "HEAD"], capture_output=True, text=True,
                         cwd=ROOT).stdout.strip()
    benches = [b for b in benches_of_config() if b not in ("model", "thd")]
    cmd = ["signoff", "sim", "signoff/risvma.toml", *benches, "--schematic", "--corner",
           ",".join(CORNERS), "-j", str(args.jobs), "--out", str(SCHEMATIC)]
    if not args.no_run:
        if SCHEMATIC.exists():
            subprocess.run(["rm", "-rf", str(SCHEMATIC)], check=True)
        r = subprocess.run(cmd, cwd=ROOT, stdout=subprocess.PIPE, stderr=subprocess.STDOUT, text=True)
        SCHEMATIC.mkdir(parents=True, exist_ok=True)
        (SCHEMATIC / "signoff.log").write_text(r.stdout)
        (SCHEMATIC / "commit.txt").write_text(rev + "\n")
    try:
        rev = (SCHEMATIC / "commit.txt").read_text().strip()
    except OSError:
        print(f"datasheet: no {SCHEMATIC / 'commit.txt'}: the schematic run's commit is unknown", file=sys.stderr)
        sys.exit(1)
    missing = [p for p in (SCHEMATIC / "spec" / "values.csv", EXTRACTED / "values.csv") if not p.exists()]
    if missing:
        print("datasheet: missing " + ", ".join(str(p) for p in missing) +
              " (run make signoff first, and this script without --no-run)", file=sys.stderr)
        sys.exit(1)
    sch = values(SCHEMATIC / "spec" / "values.csv")
    ext = values(EXTRACTED / "values.csv")
    mod = model_figures()
    lines = ["# Characterisation summary: every row over tt, ss and ff, by netlist source", "",
             f"Generated by runs/datasheet.py (`make datasheet`); the schematic run at commit {rev}: "
             f"`{' '.join(cmd)}`. Extracted: `signoff run signoff/risvma.toml` (build/signoff/risvma/"
             "spec/values.csv; the VMA, CMFB and gain capacitors from their extracted layouts, the "
             "other cells from their schematics). Model: the model and THD benches of that run. "
             "Least and greatest over the three corners (and over the mismatch samples where a row "
             "has them); typical is tt's (the median of tt's samples). '-' where the source gives "
             "no figure for the row.", "",
             "| row | limit | unit | schematic least / typ / greatest | extracted least / typ / greatest | model least / typ / greatest |",
             "|---|---|---|---|---|---|"]
    for r in rows_of_config():
        name = r["name"]
        s = " / ".join(summary(sch.get(name, [])))
        e = " / ".join(summary(ext.get(name, [])))
        m = " / ".join(summary(mod.get(name, [])))
        lines.append(f"| {name} | {limit_text(r)} | {r.get('unit', '')} | {s} | {e} | {m} |")
    lines += ["", "The schematic run leaves out the commands with no corner (logic, flow) and the model's "
              "own benches (model, thd), so those rows have no schematic figure; it runs every other "
              "bench at all three corners, where the sign-off run keeps a row to its own corners. The "
              "model column holds only the rows that the model computes.", ""]
    DOC.write_text("\n".join(lines))
    print(f"wrote {DOC.relative_to(ROOT)}")


if __name__ == "__main__":
    main()
