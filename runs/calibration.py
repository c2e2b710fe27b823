#!/usr/bin/env python3
"""The calibration record (make calibration): 1,000 seeded offsets a corner trimmed by the logic
(rtl/sar_trim.sv, VOTES = 31) around the real-number model, at each corner's parameters.

Generator of doc/calibration.md. Steps:
  1. `signoff sim signoff/risvma.toml model noise --corner tt,ss,ff -j JOBS --out build/calibration/sim`:
     the model's command bench gives each corner's parameters (its printed figures and the DAC's
     DNL table dnl.txt in its run folder), the noise bench the in-band noise parts.
  2. 1,000 offsets a corner from a normal distribution with the mean and sigma of the 30-sample
     trim record (doc/mismatch.md: its ss row for ss, its ff row for ff, and for tt the row with
     the larger sigma), fixed seeds, referred from the stage's input to the amplifier's by G/NG.
  3. tests/logic/tb_sar_model.sv in Icarus with that corner's parameters (-P) and +offsets=FILE:
     one search each; the offset left after trim at the stage's input, the code and done.
Records the fraction within 500 uV (done raised, a known code), the worst, and each miss;
failures (a run with no value) too, and exits 1 after writing the record when there are any.
Run from the project root: python3 runs/calibration.py [JOBS]
"""
import math
import random
import re
import subprocess
import sys
import time
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
OUT = ROOT / "build" / "calibration"
DOC = ROOT / "doc" / "calibration.md"
CORNERS = ["tt", "ss", "ff"]
N = 1000
SEEDS = {"tt": 1001, "ss": 1002, "ff": 1003}
LIMIT_UV = 500.0
VN_C = 0.5e-3          # V rms a decision at the stage's output: the logic bench's estimate
WHITE = math.sqrt(2 * 149.5 * 20e-6)   # in-band share of a white sampled part's rms
F1_BAND = math.sqrt(0.49)              # in-band share of the model's 1/f part's rms

sys.path.insert(0, str(ROOT / "benches" / "model"))
import fit  # noqa: E402


def record_rows():
    """mean and sigma before trim (uV, stage input) of doc/mismatch.md's summary, by corner."""
    rows = {}
    for line in (ROOT / "doc" / "mismatch.md").read_text().splitlines():
        m = re.match(r"^\| (ss|ff|tt) \| (-?[\d.]+) \| ([\d.]+) \|", line)
        if m:
            rows[m.group(1)] = (float(m.group(2)), float(m.group(3)))
    return rows


def main():
    jobs = sys.argv[1] if len(sys.argv) > 1 else "3"
    t0 = time.time()
    rev = subprocess.run(["git", "rev-parse", "--short", "HEAD"], capture_output=True, text=True,
                         cwd=ROOT).stdout.strip()
    dirty = subprocess.run(["git", "status", "--porcelain", "xschem", "spice", "benches", "rtl",
                            "model", "tests/logic", "signoff"], capture_output=True, text=True,
                           cwd=ROOT).stdout.strip()
    failures = []
    sim = OUT / "sim"
    if sim.exists():
        subprocess.run(["rm", "-rf", str(sim)], check=True)
    OUT.mkdir(parents=True, exist_ok=True)
    cmd = ["signoff", "sim", "signoff/risvma.toml", "model", "noise", "--corner", ",".join(CORNERS),
           "-j", jobs, "--out", str(sim)]
    r = subprocess.run(cmd, cwd=ROOT, stdout=subprocess.PIPE, stderr=subprocess.STDOUT, text=True)
    (OUT / "signoff.log").write_text(r.stdout)
    rows = record_rows()
    if "ss" not in rows or "ff" not in rows:
        failures.append("doc/mismatch.md: no ss or ff row of mean and sigma")
    else:
        rows["tt"] = max((rows["ss"], rows["ff"]), key=lambda x: x[1])
    b = subprocess.run(["make", "-s", f"build/rtl/tb_sar_model.vvp"], cwd=ROOT, capture_output=True, text=True)
    if b.returncode != 0:
        failures.append(f"the bench did not build: {b.stdout}{b.stderr}"[:300])
    results = {}
    for c in CORNERS:
        if failures:
            break
        try:
            mlog = (sim / "spec" / "model" / c / "command.log").read_text()
            nlog = (sim / "spec" / "noise" / c / "run.log").read_text()
        except OSError as e:
            failures.append(f"{c}: no model or noise run ({e})")
            continue
        try:
            mf = fit.figures(mlog)
            cs, cf, cp, a0db, vsat, gm, cl, ip, vos, lsb = fit.need(
                mf, ["cs_pf", "cf_pf", "cp_pf", "a0_db", "vsat_v", "gm_us", "c_leff_pf",
                     "i_peak_ua", "vos_uv", "lsb_uv"], f"{c} model")
            nf = fit.figures(nlog)
            vct, vfold, vrst, vsmp = fit.need(nf, ["vn_ct_uvrms", "vn_fold_uvrms", "vn_reset_uvrms",
                                                   "vn_sampler_uvrms"], f"{c} noise")
            # the model's one sampled kT/C term: the phase-1 reset and the next stage's sampler
            vktc = (vrst ** 2 + vsmp ** 2) ** 0.5
        except fit.FitError as e:
            failures.append(str(e))
            continue
        dnl = sim / "spec" / "model" / c / "dnl.txt"
        if not dnl.exists():
            failures.append(f"{c}: no DNL table at {dnl}")
            continue
        g = cs / cf
        ng = 1.0 + (cs + cp) / cf
        params = {"CS": cs * 1e-12, "CF": cf * 1e-12, "CP": cp * 1e-12, "A0_0": 10 ** (a0db / 20),
                  "VSAT": vsat, "GM": gm * 1e-6, "C_LEFF": cl * 1e-12, "I_PEAK": ip * 1e-6,
                  "VOS": vos * 1e-6, "LSB": lsb * 1e-6, "VN_KTC": vktc * 1e-6 / WHITE,
                  "VN_TH": vfold * 1e-6 / WHITE, "VN_1F": vct * 1e-6 / F1_BAND, "VN_C": VN_C}
        mean, sigma = rows[c]
        rnd = random.Random(SEEDS[c])
        offs = [rnd.gauss(mean, sigma) * 1e-6 * g / ng for _ in range(N)]
        ofile = OUT / f"offsets_{c}.txt"
        ofile.write_text(f"{N}\n" + "".join(f"{v:.9e}\n" for v in offs))
        cvvp = OUT / f"tb_{c}.vvp"
        cc = ["iverilog", "-g2012", "-s", "tb_sar_model", "-o", str(cvvp)]
        cc += [f"-Ptb_sar_model.{k}={v:.9e}" for k, v in params.items()]
        cc += [f"-Ptb_sar_model.DNL_FILE=\"{dnl}\"", "rtl/sar_trim.sv", "model/risvma_model.sv",
               "tests/logic/tb_sar_model.sv"]
        b = subprocess.run(cc, cwd=ROOT, capture_output=True, text=True)
        if b.returncode != 0:
            failures.append(f"{c}: the bench did not build: {b.stdout}{b.stderr}"[:300])
            continue
        run = subprocess.run(["vvp", "-n", str(cvvp), f"+offsets={ofile}"], cwd=ROOT,
                             capture_output=True, text=True)
        (OUT / f"run_{c}.log").write_text(run.stdout + run.stderr)
        got = {}
        for line in run.stdout.splitlines():
            m = re.match(r"^trim (\d+) (\S+) (-?\d+) ([01]) (\S+)$", line)
            if m:
                got[int(m.group(1))] = (float(m.group(2)), int(m.group(3)), int(m.group(4)),
                                        float(m.group(5)))
        if run.returncode != 0 or "offsets: done" not in run.stdout or sorted(got) != list(range(N)):
            failures.append(f"{c}: the run ended early or printed {len(got)} of {N} samples "
                            f"(build/calibration/run_{c}.log)")
            continue
        results[c] = (params, mean, sigma, got, g, ng)

    lines = ["# Calibration: 1,000 seeded offsets a corner through the model and the logic", "",
             f"Generated by runs/calibration.py (`make calibration`) at commit {rev}"
             f"{' with uncommitted changes' if dirty else ''}; {(time.time() - t0) / 60:.0f} min. "
             f"Command: `{' '.join(cmd)}` for each corner's parameters (the model's command bench, "
             "extracted core, and the noise bench), then tests/logic/tb_sar_model.sv in Icarus with "
             "+offsets, one search (VOTES = 31, the model's sampled noise on) an offset. Offsets: "
             f"{N} a corner from a normal distribution with the mean and sigma before trim of "
             "doc/mismatch.md's 30-sample record (ss row for ss, ff row for ff, the larger sigma's "
             "row for tt), fixed seeds, referred to the amplifier's input by G/NG. The comparator's "
             f"noise is an estimate ({VN_C * 1e3:.1f} mV rms at the output), not a run. "
             "An offset within reach passes when done rose with a known code and the offset left "
             f"after trim, at the stage's input, is within {LIMIT_UV:.0f} uV.", "",
             "| corner | mean, sigma drawn (uV) | LSB (uV, amplifier input) | within 500 uV | worst (uV) | misses |",
             "|---|---|---|---|---|---|"]
    detail = []
    for c in CORNERS:
        if c not in results:
            lines.append(f"| {c} | failed | | | | |")
            continue
        params, mean, sigma, got, g, ng = results[c]
        lefts = []
        misses = []
        for k in range(N):
            v, code, done, left = got[k]
            ok = done == 1 and code >= 0 and abs(left) * 1e6 <= LIMIT_UV
            lefts.append(abs(left) * 1e6 if code >= 0 else math.inf)
            if not ok:
                misses.append(f"{c} sample {k}: offset {v * 1e6 * ng / g:+.0f} uV (stage input), code {code}, "
                              f"done {done}, left {left * 1e6:+.0f} uV")
        frac = 1.0 - len(misses) / N
        lines.append(f"| {c} | {mean:.0f}, {sigma:.0f} | {params['LSB'] * 1e6:.1f} | {100 * frac:.1f}% "
                     f"| {max(lefts):.0f} | {len(misses)} |")
        detail.append(f"## {c}")
        detail.append("")
        detail.append("Parameters: " + ", ".join(f"{k} {v:.4g}" for k, v in params.items()))
        detail.append("")
        if misses:
            detail += [f"- {m}" for m in misses[:40]]
            if len(misses) > 40:
                detail.append(f"- and {len(misses) - 40} more")
        else:
            detail.append("No miss.")
        detail.append("")
    lines += ["", "An offset beyond the DAC's reach, which no code can trim, would count as a miss; each miss "
              "is listed below.", ""] + detail
    lines += ["## Failures", ""] + ([f"- {f}" for f in failures] or ["- none"]) + [""]
    DOC.write_text("\n".join(lines))
    print("\n".join(lines[:12]))
    sys.exit(1 if failures else 0)


if __name__ == "__main__":
    main()
