#!/usr/bin/env python3
"""Offset record under mismatch (review R18, R19): generator of doc/mismatch.md (make mismatch).

Runs, through `signoff sim` on runs/mismatch.toml (the schematic netlists):
  - the trim bench (whole circuit with its logic) on 30 seeded mismatch samples at ss and at ff,
    and the gain bench once a corner for the DAC's reach on its weaker side (no mismatch);
  - the vos_op bench (amplify-phase operating point, code 32) on 200 seeded samples at ss and ff;
  - the overload bench (review R23: eight electrode-off cases) on 30 seeded samples at ss and ff.
Writes each trim sample's offset before and after the search, its code and DAC step; a corner's
mean, sigma, reach over sigma ((reach - |mean|) / sigma) and worst after trim; each overload
sample's t_recover_us, its worst case and its residue at the first period (resid_mv), and a
corner's worst; and every run that gave no value, as a failure. Exits non-zero when any run
failed or a figure is missing.
Usage, from the project root: python3 runs/mismatch.py JOBS
"""
import csv
import math
import re
import subprocess
import sys
from pathlib import Path

CORNERS = ["ss", "ff"]
TRIM_SAMPLES = 30
OP_SAMPLES = 200
OVL_SAMPLES = 30
OVL_CASES = ["vdd", "gnd", "pos", "neg", "inp_vdd", "inp_gnd", "inn_vdd", "inn_gnd"]
ONE_PERIOD_US = 19.4   # the first held sample after the overload ends (R23: every sample recovers there)
OUT = Path("build/mismatch")


def stats(xs):
    """Mean and sample standard deviation; needs two values at least."""
    if len(xs) < 2:
        raise ValueError("stats needs two values at least")
    m = sum(xs) / len(xs)
    return m, math.sqrt(sum((x - m) ** 2 for x in xs) / (len(xs) - 1))


def reach_over_sigma(reach, mean, sigma):
    """How many sigma the DAC's weaker-side reach covers beyond the mean offset."""
    return (reach - abs(mean)) / sigma


def figures(log):
    """name = number lines of one run's log."""
    out = {}
    for line in Path(log).read_text(errors="replace").splitlines():
        m = re.match(r"^([a-z_0-9]+)\s*=\s*([-+0-9.eE]+)\s*$", line.strip())
        if m:
            out[m.group(1)] = float(m.group(2))
    return out


def overload_record(out, corners=CORNERS, samples=OVL_SAMPLES):
    """The overload runs under out (signoff sim's folder): a table a corner, one row a sample with its
    t_recover_us, the case that set it and its resid_mv, and a summary row a corner (worst recovery
    and where, worst residue, samples beyond one period). Returns (summary rows, body lines, failures)."""
    summary, body, failures = [], [], []
    for c in corners:
        rows, recs, resids = [], [], []
        for k in range(1, samples + 1):
            log = Path(out) / "spec" / "overload" / f"{c}_sample_{k}" / "run.log"
            f = figures(log) if log.exists() else {}
            need = ["t_recover_us", "resid_mv"] + [f"t_recover_{x}_us" for x in OVL_CASES] + \
                   [f"resid_{x}_mv" for x in OVL_CASES]
            if any(n not in f for n in need):
                failures.append(f"{c} overload sample {k}: no value ({log})")
                rows.append(f"| {k} | failed | | |")
                continue
            # the case that sets the sample's figure: the latest recovery, then the largest residue
            worst_case = max(OVL_CASES, key=lambda x: (f[f"t_recover_{x}_us"], f[f"resid_{x}_mv"]))
            recs.append((f["t_recover_us"], k)); resids.append((f["resid_mv"], k))
            flag = "" if f["t_recover_us"] <= ONE_PERIOD_US + 0.05 else " (beyond one period)"
            rows.append(f"| {k} | {f['t_recover_us']:.1f}{flag} | {worst_case} | {f['resid_mv']:.3f} |")
        if recs:
            t_worst, k_t = max(recs)
            r_worst, k_r = max(resids)
            late = sum(1 for v, _ in recs if v > ONE_PERIOD_US + 0.05)
            summary.append(f"| {c} | {len(recs)} | {t_worst:.1f} (sample {k_t}) | {r_worst:.3f} (sample {k_r}) | {late} |")
        body += [f"## overload, {c}", "", "| sample | t_recover (us) | worst case | residue at 19.4 us (mV) |",
                 "|---|---|---|---|", *rows, ""]
    return summary, body, failures


def sim(benches, samples, jobs, out):
    """samples = None: the nominal run only."""
    cmd = ["signoff", "sim", "runs/mismatch.toml", *benches, "--corner", ",".join(CORNERS),
           "-j", str(jobs), "--out", str(out)]
    if samples is not None:
        cmd[cmd.index("-j"):cmd.index("-j")] = ["--samples", str(samples)]
    return subprocess.run(cmd, stdout=subprocess.PIPE, stderr=subprocess.STDOUT, text=True).stdout


def main():
    jobs = int(sys.argv[1]) if len(sys.argv) > 1 else 6
    rev = subprocess.run(["git", "rev-parse", "--short", "HEAD"], capture_output=True, text=True).stdout.strip()
    dirty = subprocess.run(["git", "status", "--porcelain", "xschem", "spice", "benches", "rtl"],
                           capture_output=True, text=True).stdout.strip()
    failures = []
    sim(["trim"], TRIM_SAMPLES, jobs, OUT / "trim")
    sim(["gain"], None, jobs, OUT / "gain")
    sim(["vos_op"], OP_SAMPLES, jobs, OUT / "op")
    sim(["overload"], OVL_SAMPLES, jobs, OUT / "overload")
    lines = ["# Offset under mismatch, before and after trim; recovery after overload", "",
             f"Generated by runs/mismatch.py (`make mismatch`) at commit {rev}"
             f"{' with uncommitted changes to the circuit or benches' if dirty else ''}, from the schematic "
             f"netlists: the trim bench (whole circuit with its logic, VOTES = 1) on {TRIM_SAMPLES} seeded "
             f"mismatch samples at each of {', '.join(CORNERS)}; the DAC's reach from the gain bench at each "
             f"corner without mismatch; sigma also from {OP_SAMPLES} seeded samples of the vos_op bench (the "
             "amplify-phase operating point, code 32). Offsets are input-referred, in uV.", ""]
    summary = ["| corner | mean before | sigma before (30) | sigma (vos_op, 200) | reach (mV) | reach over sigma "
               "| worst after trim | LSB range (uV) |", "|---|---|---|---|---|---|---|---|"]
    for c in CORNERS:
        rows, before, after, lsbs = [], [], [], []
        for k in range(1, TRIM_SAMPLES + 1):
            log = OUT / "trim" / "spec" / "trim" / f"{c}_sample_{k}" / "run.log"
            f = figures(log) if log.exists() else {}
            need = ["vos_before_uv", "vos_after_uv", "code", "lsb_uv", "done"]
            if any(n not in f for n in need):
                failures.append(f"{c} sample {k}: trim gave no value ({log})")
                rows.append(f"| {k} | failed | | | |")
                continue
            before.append(f["vos_before_uv"]); after.append(f["vos_after_uv"]); lsbs.append(f["lsb_uv"])
            flag = "" if f["vos_after_uv"] <= 500 and f["done"] == 1 else " (miss)"
            rows.append(f"| {k} | {f['vos_before_uv']:.0f} | {f['vos_after_uv']:.0f}{flag} | {f['code']:.0f} "
                        f"| {f['lsb_uv']:.0f} |")
        glog = OUT / "gain" / "spec" / "gain" / c / "run.log"
        g = figures(glog) if glog.exists() else {}
        if "trim_range_mv" not in g:
            failures.append(f"{c}: gain bench gave no trim_range_mv ({glog})")
        ops = []
        for k in range(1, OP_SAMPLES + 1):
            log = OUT / "op" / "spec" / "vos_op" / f"{c}_sample_{k}" / "run.log"
            f = figures(log) if log.exists() else {}
            if "vos_op_uv" in f:
                ops.append(f["vos_op_uv"])
            else:
                failures.append(f"{c} vos_op sample {k}: no value ({log})")
        if len(before) >= 2 and len(ops) >= 2 and "trim_range_mv" in g:
            m, s = stats(before)
            _, s_op = stats(ops)
            reach = g["trim_range_mv"] * 1000
            summary.append(f"| {c} | {m:.0f} | {s:.0f} | {s_op:.0f} | {reach / 1000:.2f} | "
                           f"{reach_over_sigma(reach, m, s_op):.2f} | {max(after):.0f} | {min(lsbs):.0f} to {max(lsbs):.0f} |")
        lines += [f"## {c}", "", "| sample | before | after | code | LSB |", "|---|---|---|---|---|", *rows, ""]
    ovl_summary, ovl_body, ovl_failures = overload_record(OUT / "overload")
    failures += ovl_failures
    head = lines[:4] + summary + ["", "Reach over sigma uses the 200-sample sigma. A sample misses when its offset after "
                                  "trim exceeds 500 uV or the logic did not raise done.", "",
                                  f"Recovery after overload (review R23): the overload bench on {OVL_SAMPLES} seeded "
                                  "samples at each corner, eight cases a sample (both inputs to vdd, to 0 V, +-0.4 V "
                                  "differential, one input at vdd or 0 V with the other at vcm); t_recover is the worst "
                                  "case, in whole periods after the overload ends (19.4, 39.4, 59.4 us; the locked row "
                                  "allows 40 us, R23 asks every sample to recover at 19.4 us); the residue is the held "
                                  "outputs' largest distance from their final values at 19.4 us, against the 1 mV line.", "",
                                  "| corner | samples | worst t_recover (us) | worst residue (mV) | beyond one period |",
                                  "|---|---|---|---|---|", *ovl_summary, ""]
    body = lines[4:] + ovl_body
    fail = ["## Failures", ""] + ([f"- {x}" for x in failures] if failures else ["none"]) + [""]
    Path("doc/mismatch.md").write_text("\n".join(head + body + fail))
    print("\n".join(summary + ovl_summary))
    if failures:
        print(f"mismatch: {len(failures)} failures, see doc/mismatch.md")
        sys.exit(1)


if __name__ == "__main__":
    main()
