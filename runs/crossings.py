#!/usr/bin/env python3
"""The project's benches at the crossings of the specification's ranges (make crossings).

Generator of doc/crossings.md. Runs `signoff sim runs/crossings.toml BENCHES --corner CROSSINGS
--samples 0 -j JOBS --out build/crossings`, reads the spec/values.csv and spec/table.md that it
leaves, and writes for every row each crossing's figure, its limit and its signed margin (in the
row's unit and in % of the limit). The crossings are the [[corner]] entries of runs/crossings.toml
itself; the rows and benches come from the configurations it includes. A run with no value, a
missing values.csv or an unparsed line is recorded as a failure and the script exits 1 after
writing the record; misses are recorded and do not change the exit status.
Run from the project root: python3 runs/crossings.py [--jobs N]
"""
import argparse
import csv
import shutil
import subprocess
import sys
import time
import tomllib
from pathlib import Path

CONFIG = Path("runs/crossings.toml")
OUT = Path("build/crossings")
DOC = Path("doc/crossings.md")
CIRCUIT = ["xschem", "spice", "layout", "benches", "rtl", "signoff"]  # what the dirty flag covers


def load(path):
    """(own corners, benches, rows) of a configuration and of everything it includes, in order:
    included files first, as signoff adds them up."""
    conf = tomllib.loads(Path(path).read_text())
    benches, rows = [], []
    inc = conf.get("include", [])
    for sub in [inc] if isinstance(inc, str) else inc:
        _, b, r = load(sub)
        benches += b
        rows += r
    return conf.get("corner", []), benches + conf.get("bench", []), rows + conf.get("spec", [])


def margin(value, lo, hi):
    """Signed distance to the nearer limit (negative: a miss) and the limit it is taken from."""
    cands = [(value - lo, lo)] if lo is not None else []
    cands += [(hi - value, hi)] if hi is not None else []
    return min(cands) if cands else (None, None)


def read_values(path, rows, crossings):
    """{(row, crossing): (value, unit, netlist)} from values.csv, and a list of errors."""
    if not path.is_file():
        return {}, [f"no {path}: signoff sim left no values"]
    values, errors = {}, []
    with path.open(newline="") as f:
        reader = csv.reader(f)
        if next(reader, None) != ["row", "where", "value", "unit", "netlist"]:
            return {}, [f"{path}: not the header row,where,value,unit,netlist"]
        for n, rec in enumerate(reader, start=2):
            try:
                row, where, value, unit, netlist = rec
                if row not in rows or where not in crossings:
                    raise ValueError("unknown row or crossing")
                values[(row, where)] = (float(value), unit, netlist)
            except ValueError as e:
                errors.append(f"{path} line {n} unparsed ({e}): {','.join(rec)}")
    return values, errors


def read_status(path, rows):
    """{row: status} from table.md, whose first column is a row's about (or its name)."""
    status = {}
    if not path.is_file():
        return status
    for line in path.read_text().splitlines()[2:]:
        cells = [c.strip() for c in line.strip().strip("|").split("|")]
        for r in rows:
            if r["name"] not in status and cells[0] == r.get("about", r["name"]):
                status[r["name"]] = cells[-1]
                break
    return status


def fmt(x):
    return f"{x:.4g}"


def judge(rows, benches, crossings, values):
    """Table lines for each row, and the misses, failures and rows not run."""
    lines, misses, failures, not_run = [], [], [], []
    for r in rows:
        name, bench = r["name"], r["figure"].split(".")[0]
        if r.get("samples"):
            not_run.append(f"{name}: a mismatch row ({r['samples']} samples); run here without "
                           "mismatch, see the *_nominal rows")
            continue
        if bench not in benches or "no_corners" in benches[bench]:
            not_run.append(f"{name}: " + (f"its bench {bench} has no corners ("
                                          f"{benches[bench]['no_corners']})" if bench in benches
                                          else f"no bench {bench} in the configuration"))
            continue
        lo, hi = r.get("min"), r.get("max")
        limit = ", ".join(s for s in [lo is not None and f">= {fmt(lo)}",
                                      hi is not None and f"<= {fmt(hi)}"] if s) or "no limit"
        if r.get("corners"):
            limit += f" (the row's corners: {', '.join(r['corners'])})"
        for c in crossings:
            if (name, c) not in values:
                failures.append(f"{name} at {c}: no value")
                lines.append(f"| {name} | {c} | no value | {limit} | | | FAILED |")
                continue
            v, unit, _ = values[(name, c)]
            m, ref = margin(v, lo, hi)
            if m is None:
                lines.append(f"| {name} | {c} | {fmt(v)} {unit} | {limit} | | | reported |")
                continue
            pct = f"{100 * m / abs(ref):+.1f}%" if ref else "-"
            verdict = "met" if m >= 0 else ("MISS (stretch)" if r.get("stretch") else "**MISS**")
            lines.append(f"| {name} | {c} | {fmt(v)} {unit} | {limit} | {m:+.4g} {unit} | {pct} "
                         f"| {verdict} |")
            if m < 0:
                misses.append(lines[-1])
    return lines, misses, failures, not_run


def render(head, crossings, lines, misses, failures, not_run, status, said=()):
    hdr = "| row | crossing | figure | limit | margin | margin % | verdict |\n|---|---|---|---|---|---|---|"
    out = head + ["", "Crossings (runs/crossings.toml):", ""]
    out += [f"- {c['name']}: {c['process']}, {c['vdd']} V, {c['temp']} C, passives "
            f"{c.get('res', 'typical')}/{c.get('cap', 'typical')}, vcm {c['params']['vcm']} V"
            for c in crossings]
    out += ["", f"## Failures ({len(failures)})", ""] + [f"- {f}" for f in failures or ["none"]]
    out += ["", "signoff's words on them:", ""] + [f"- {s}" for s in said] if said else []
    stretch = sum("(stretch)" in m for m in misses)
    out += ["", f"## Misses ({len(misses) - stretch} binding, {stretch} on stretch rows, which "
            "gate nothing)", "", hdr] + misses
    out += ["", "## Rows not run at the crossings", ""] + [f"- {n}" for n in not_run]
    out += ["", "## Every row", "", "Margin: signed distance to the nearer limit, negative for a "
            "miss; % of that limit. Status: signoff's word for the row over all crossings.", ""]
    out += [f"- {k}: {v}" for k, v in status.items()] + ["", hdr] + lines
    return "\n".join(out) + "\n"


def git(*args):
    return subprocess.run(["git", *args], capture_output=True, text=True).stdout.rstrip()


def main():
    ap = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    ap.add_argument("--jobs", type=int, default=6)
    args = ap.parse_args()
    own, benches, rows = load(CONFIG)
    crossings = [c["name"] for c in own]
    run_benches = [b["name"] for b in benches if "no_corners" not in b]
    commit = git("rev-parse", "--short", "HEAD")
    dirty = git("status", "--porcelain", "--", *CIRCUIT).splitlines()
    cmd = ["signoff", "sim", str(CONFIG), *run_benches, "--corner", ",".join(crossings),
           "--samples", "0", "-j", str(args.jobs), "--out", str(OUT)]
    shutil.rmtree(OUT, ignore_errors=True)  # no values.csv of an earlier run may be read
    start = time.time()
    proc = subprocess.run(cmd, stdout=subprocess.PIPE, stderr=subprocess.STDOUT, text=True)
    minutes = (time.time() - start) / 60
    print(proc.stdout, end="")
    OUT.mkdir(parents=True, exist_ok=True)
    (OUT / "signoff.log").write_text(proc.stdout)
    names = {r["name"] for r in rows}
    values, errors = read_values(OUT / "spec/values.csv", names, crossings)
    status = read_status(OUT / "spec/table.md", rows)
    lines, misses, failures, not_run = judge(rows, {b["name"]: b for b in benches}, crossings,
                                             values)
    failures = errors + failures
    said = [s for s in proc.stdout.splitlines() if s.startswith("row ") and "gave no value" in s]
    netlists = sorted({v[2] for v in values.values()}) or ["none"]
    state = (f"with uncommitted changes in {len(dirty)} circuit files "
             f"({', '.join(d[3:] for d in dirty)})" if dirty else "with no uncommitted change")
    head = ["# Crossings: every row at the crossings of the specification's ranges", "",
            "Generated by `make crossings` (runs/crossings.py); do not edit. Command: `"
            + " ".join(cmd) + "`.", "",
            f"Run at commit {commit}, {state} in {', '.join(CIRCUIT)} when it started; "
            f"{minutes:.0f} min on {args.jobs} cores. Netlists: {', '.join(netlists)}. "
            "No mismatch (--samples 0): the mismatch rows are listed below as not run, and "
            "their figures without mismatch stand in the *_nominal rows. signoff's exit "
            f"status: {proc.returncode}; its output is in {OUT}/signoff.log, each run's deck and "
            f"log in {OUT}/spec/BENCH/CROSSING/."]
    DOC.write_text(render(head, own, lines, misses, failures, not_run, status, said))
    print(f"crossings: {len(misses)} misses, {len(failures)} failures; wrote {DOC}")
    return 1 if failures else 0


if __name__ == "__main__":
    sys.exit(main())
