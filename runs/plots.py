#!/usr/bin/env python3
"""The datasheet's plots (make plots): small PNGs in doc/plots/, each naming its run.

Data come from the last sign-off run of the stage (`signoff run signoff/risvma.toml`, left in
build/signoff/risvma/spec/; make signoff first) and from the committed records:
  classab, loop, settle, noise  that run's own decks (BENCH/CORNER/run.sp, the extracted core),
      run again here by ngspice with the same initialisation and a line that writes the curve
      (wrdata); the classab deck's control block is replaced by one sweep up and one down at
      code 32 (the bench's own netlist, its CM loop solved first as the bench does)
  model   that run's model bench logs: each compared period, transistors against the model
  thd     that run's THD bench replay log at tt: the model's held samples, their spectrum
  offset  doc/mismatch.md: each of the 30 samples' offset before and after trim, ss and ff
  vma_schematic  xschem/vma.sch as xschem prints it (under xvfb-run, light colours)
The drawn cells' pictures are doc/layout_*.png (make layout-png).
Needs matplotlib (make plots installs it into build/venv). A missing run folder, deck or log
stops the script with a message; no plot is drawn from partial data.
Run from the project root: build/venv/bin/python runs/plots.py
"""
import math
import os
import re
import shutil
import subprocess
import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import numpy as np  # noqa: E402

ROOT = Path(__file__).resolve().parents[1]
RUN = ROOT / "build" / "signoff" / "risvma"
SPEC = RUN / "spec"
OUT = ROOT / "doc" / "plots"
WORK = ROOT / "build" / "plots"
CORNERS = ["tt", "ss", "ff"]
STYLE = {"tt": "-", "ss": "--", "ff": ":"}


def fail(msg):
    print(f"plots: {msg}", file=sys.stderr)
    sys.exit(1)


def commit():
    r = subprocess.run(["git", "rev-parse", "--short", "HEAD"], capture_output=True, text=True, cwd=ROOT)
    return r.stdout.strip()


def run_deck(bench, corner, edit):
    """Copy BENCH/CORNER's deck, apply edit(text) -> text, run it; return its folder."""
    src = SPEC / bench / corner
    if not (src / "run.sp").exists():
        fail(f"no deck at {src / 'run.sp'} (run `make signoff` first)")
    dst = WORK / f"{bench}_{corner}"
    dst.mkdir(parents=True, exist_ok=True)
    for f in src.iterdir():
        if f.is_file() and f.suffix in (".spice", ".sp", ".inc"):
            (dst / f.name).write_text(f.read_text())
    deck = edit((src / "run.sp").read_text())
    (dst / "plot.sp").write_text(deck)
    env = dict(os.environ, SPICE_USERINIT_DIR=str(RUN / "spice"))
    r = subprocess.run(["ngspice", "-b", "plot.sp"], cwd=dst, env=env, capture_output=True, text=True)
    (dst / "plot.log").write_text(r.stdout + r.stderr)
    if r.returncode != 0:
        fail(f"{bench} {corner}: ngspice exited {r.returncode} (see {dst / 'plot.log'})")
    return dst


def insert_after(text, marker, lines):
    i = text.find(marker)
    if i < 0:
        fail(f"deck has no line '{marker}'")
    j = text.index("\n", i) + 1
    return text[:j] + "\n".join(lines) + "\n" + text[j:]


def table(path, ncol):
    """rows of a wrdata file with ncol columns"""
    rows = []
    for line in Path(path).read_text().split("\n"):
        parts = line.split()
        if len(parts) == ncol:
            try:
                rows.append([float(p) for p in parts])
            except ValueError:
                fail(f"unparsed line in {path}: {line}")
    if not rows:
        fail(f"no data in {path}")
    return np.array(rows)


def save(fig, name, source):
    import textwrap
    fig.text(0.01, 0.005, "\n".join(textwrap.wrap(source, 120)), fontsize=6, color="0.35")
    fig.tight_layout(rect=(0.02, 0.05, 1, 1))
    OUT.mkdir(parents=True, exist_ok=True)
    fig.savefig(OUT / name, dpi=90)
    plt.close(fig)
    print(f"wrote doc/plots/{name}")


def classab_ctrl():
    """The model bench's class-AB control block (its CM loop solved first, as the classab bench
    does), with the peak search replaced by one sweep up and one down written out."""
    sys.path.insert(0, str(ROOT / "benches" / "model"))
    import model_bench
    ctrl = model_bench.CTRL_IPEAK.strip()
    sweep = "dc Vd -0.8 0.8 0.005"
    if sweep not in ctrl:
        fail("the model bench's class-AB control block has no up sweep")
    return (ctrl[:ctrl.index(sweep)] + sweep + "\nwrdata classab_up.dat i(Vo)\n"
            "dc Vd 0.8 -0.8 -0.005\nwrdata classab_dn.dat i(Vo)\n.endc\n.end\n")


def plot_classab(src):
    fig, ax = plt.subplots(figsize=(6, 4))
    corners = [c for c in CORNERS if (SPEC / "classab" / c / "run.sp").exists()]
    if not corners:
        fail(f"no classab deck under {SPEC / 'classab'} (run `make signoff` first)")
    for c in corners:
        d = run_deck("classab", c, lambda t: t[:t.index(".control")] + classab_ctrl())
        up = table(d / "classab_up.dat", 2)
        dn = table(d / "classab_dn.dat", 2)
        ax.plot(up[:, 0], up[:, 1] * 1e6, STYLE[c], color="C0", label=f"{c} up")
        ax.plot(dn[:, 0], dn[:, 1] * 1e6, STYLE[c], color="C3", label=f"{c} down")
    ax.set_xlabel("differential input (V)")
    ax.set_ylabel("differential output current (uA)")
    ax.set_title("VMA class-AB output current, code 32, outputs held")
    ax.grid(True, alpha=0.3)
    ax.legend(fontsize=7, ncol=3)
    save(fig, "classab.png", src + f"; classab deck ({', '.join(corners)}: the row's corners), code 32, swept up and down")


def plot_loop(src):
    fig, (a1, a2) = plt.subplots(2, 1, figsize=(6, 5), sharex=True)
    for c in CORNERS:
        d = run_deck("loop", c, lambda t: insert_after(t, "print pm_deg fc_khz", ["wrdata loop.dat tdb tph"]))
        t = table(d / "loop.dat", 4)
        a1.semilogx(t[:, 0], t[:, 1], STYLE[c], label=c)
        a2.semilogx(t[:, 2], t[:, 3], STYLE[c], label=c)
    a1.set_ylabel("loop gain (dB)")
    a2.set_ylabel("phase (deg)")
    a2.set_xlabel("frequency (Hz)")
    a1.set_title("differential loop in the amplify phase (beta = Cf/(Cs + Cf + Cp))")
    for a in (a1, a2):
        a.grid(True, which="both", alpha=0.3)
        a.legend(fontsize=7)
    save(fig, "loop.png", src + "; loop deck")


def plot_settle(src):
    fig, (a1, a2) = plt.subplots(2, 1, figsize=(6, 5), sharex=True)
    for c in CORNERS:
        d = run_deck("settle", c, lambda t: insert_after(t, "print t_settle_us", ["wrdata settle.dat vo"]))
        t = table(d / "settle.dat", 2)
        keep = (t[:, 0] > 58e-6)
        a1.plot(t[keep, 0] * 1e6, t[keep, 1], STYLE[c], label=c)
        a2.semilogy(t[keep, 0] * 1e6, np.maximum(np.abs(t[keep, 1] - t[-1, 1]), 1e-6) * 1e3, STYLE[c], label=c)
    a2.axhline(1.0, color="r", lw=0.8)
    a2.text(70, 1.2, "1 mV", color="r", fontsize=7)
    a1.set_ylabel("held output hp - hn (V)")
    a2.set_ylabel("distance from final (mV)")
    a2.set_xlabel("time (us); the input steps at 60 us, inside a held phase 2")
    a1.set_title("1 V differential output step (input -25 to +25 mV)")
    for a in (a1, a2):
        a.grid(True, which="both", alpha=0.3)
        a.legend(fontsize=7)
    save(fig, "settle.png", src + "; settle deck")


def plot_noise(src):
    fig, (a1, a2) = plt.subplots(2, 1, figsize=(6, 5), sharex=True)
    for c in CORNERS:
        d = run_deck("noise", c, lambda t: insert_after(
            t, "set p_ct32 = $curplot",
            ["setplot noise1", "let nd_in = onoise_spectrum/{$p_ac}.gcl", "wrdata noise_spec.dat nd_in",
             "setplot $p_ct32"]))
        t = table(d / "noise_spec.dat", 2)
        f, nd = t[:, 0], t[:, 1]
        integ = np.sqrt(np.concatenate([[0.0], np.cumsum(0.5 * (nd[1:] ** 2 + nd[:-1] ** 2) * np.diff(f))]))
        a1.loglog(f, nd * 1e9, STYLE[c], label=c)
        a2.semilogx(f, integ * 1e6, STYLE[c], label=f"{c}: continuous-time part")
        figs = {}
        for line in (SPEC / "noise" / c / "run.log").read_text().splitlines():
            m = re.match(r"^(vn_\w+)\s*=\s*(\S+)$", line.strip())
            if m:
                figs[m.group(1)] = float(m.group(2))
        if c == "tt" and {"vn_fold_uvrms", "vn_reset_uvrms", "vn_uvrms"} <= set(figs):
            a2.axhline(figs["vn_fold_uvrms"], color="0.5", lw=0.8)
            a2.axhline(figs["vn_reset_uvrms"], color="0.5", lw=0.8, ls="--")
            a2.axhline(figs["vn_uvrms"], color="k", lw=0.8)
            a2.text(0.6, figs["vn_uvrms"] * 1.03, f"tt total {figs['vn_uvrms']:.2f} uVrms (worst code)", fontsize=7)
            a2.text(0.6, figs["vn_reset_uvrms"] * 1.03, "tt phase-1 reset kT/C, folded", fontsize=7)
            a2.text(0.6, figs["vn_fold_uvrms"] * 1.03, "tt wideband thermal, folded", fontsize=7)
    a1.set_ylabel("input density (nV/rtHz)")
    a2.set_ylabel("integral from 0.5 Hz (uVrms)")
    a2.set_xlabel("frequency (Hz)")
    a1.set_title("in-band input noise, code 32 (continuous-time part from .noise)")
    for a in (a1, a2):
        a.grid(True, which="both", alpha=0.3)
        a.legend(fontsize=7)
    save(fig, "noise.png", src + "; noise deck")


def plot_model(src):
    fig, (a1, a2) = plt.subplots(2, 1, figsize=(6, 5), sharex=True)
    for c in CORNERS:
        log = SPEC / "model" / c / "command.log"
        if not log.exists():
            fail(f"no model bench log at {log}")
        rows = []
        for line in log.read_text().splitlines():
            m = re.match(r"^period (\d+): vd (\S+) mV cal (\d) code (\d+): transistors (\S+) mV, model (\S+) mV, error", line)
            if m:
                rows.append([int(m.group(1)), float(m.group(5)), float(m.group(6))])
        if not rows:
            fail(f"no compared period in {log}")
        r = np.array(rows)
        a1.plot(r[:, 0], r[:, 1], "o" if c == "tt" else "x", ms=3, label=f"{c} transistors")
        a1.plot(r[:, 0], r[:, 2], STYLE[c], lw=0.8, label=f"{c} model")
        a2.plot(r[:, 0], (r[:, 2] - r[:, 1]) / 1000 * 100, STYLE[c], marker=".", label=c)
    a1.set_ylabel("held output (mV)")
    a2.set_ylabel("model - transistors (% of 1 V)")
    a2.set_xlabel("clock period of the input set (tests/cases/model_staircase.txt)")
    a1.set_title("model against transistors: trim codes (cal = 1), then +-25 mV", fontsize=10)
    for a in (a1, a2):
        a.grid(True, alpha=0.3)
        a.legend(fontsize=6, ncol=3)
    save(fig, "model.png", src + "; model bench")


def plot_thd(src):
    log = SPEC / "thd" / "tt" / "replay.log"
    if not log.exists():
        fail(f"no THD replay log at {log}")
    held = [float(m.group(1)) for m in re.finditer(r"^held \d+ (\S+)$", log.read_text(), re.M)]
    if len(held) % 1250:
        fail(f"{log}: {len(held)} samples are not whole 40 Hz periods")
    x = np.array(held) - np.mean(held)
    spec = np.abs(np.fft.rfft(x)) * 2 / len(x)
    f = np.arange(len(spec)) * 50e3 / len(x)
    ref = spec.max()
    fig, ax = plt.subplots(figsize=(6, 3.5))
    ax.plot(f, 20 * np.log10(np.maximum(spec / ref, 1e-20)), lw=0.8)
    ax.set_xscale("log")
    ax.set_xlim(10, 25e3)
    ax.set_ylim(-340, 10)
    ax.set_xlabel("frequency (Hz)")
    ax.set_ylabel("dBc")
    ax.set_title("model output spectrum, 40 Hz 10 mVpp differential input, tt (no noise)")
    ax.grid(True, which="both", alpha=0.3)
    save(fig, "thd.png", src + "; thd bench, tt")


def plot_offset():
    text = (ROOT / "doc" / "mismatch.md").read_text()
    gen = re.search(r"at commit (\w+)", text)
    fig, ax = plt.subplots(figsize=(6, 3.5))
    for c, mk in (("ss", "o"), ("ff", "s")):
        part = text.split(f"## {c}\n", 1)
        if len(part) < 2:
            fail(f"doc/mismatch.md has no section {c}")
        rows = re.findall(r"^\| (\d+) \| (-?\d+) \| (-?\d+)(?: \(miss\))? \| (\d+) \| (\d+) \|$",
                          part[1].split("\n## ", 1)[0], re.M)
        if len(rows) < 2:
            fail(f"doc/mismatch.md: no sample rows under {c}")
        before = [float(r[1]) for r in rows]
        after = [float(r[2]) for r in rows]
        ax.scatter(before, after, marker=mk, s=14, label=f"{c} ({len(rows)} samples)")
    ax.axhline(500, color="r", lw=0.8)
    ax.text(0.02, 515, "limit 500 uV", color="r", fontsize=7, transform=ax.get_yaxis_transform())
    ax.set_xlabel("offset before trim (uV, input-referred)")
    ax.set_ylabel("|offset| after trim (uV)")
    ax.set_title("trim under mismatch: each sample before and after", fontsize=9)
    ax.grid(True, alpha=0.3)
    ax.legend(fontsize=7)
    save(fig, "offset_trim.png",
         f"doc/mismatch.md (make mismatch at commit {gen.group(1) if gen else '?'}), schematic")


def plot_vma_schematic():
    for tool in ("xvfb-run", "xschem"):
        if shutil.which(tool) is None:
            fail(f"missing tool: {tool} (xvfb-run: apt packages xvfb and xauth)")
    home = WORK / "home"
    (home / ".xschem").mkdir(parents=True, exist_ok=True)
    png = OUT / "vma_schematic.png"
    OUT.mkdir(parents=True, exist_ok=True)
    rc = os.path.join(os.environ.get("PDK_ROOT", "/opt/pdk"), "sky130A/libs.tech/xschem/xschemrc")
    r = subprocess.run(["xvfb-run", "-a", "-s", "-screen 0 1280x1024x24", "xschem", "-q", "--rcfile", rc,
                        "--tcl", "set undo_type memory; set dark_colorscheme 0",
                        "--command", f"xschem zoom_full; xschem print png {png} 1500 1280; exit",
                        str(ROOT / "xschem" / "vma.sch")],
                       cwd=WORK, env=dict(os.environ, HOME=str(home)), capture_output=True, text=True,
                       timeout=300)
    if r.returncode != 0 or not png.exists():
        fail(f"xschem did not print {png}: {r.stdout[-300:]}{r.stderr[-300:]}")
    print("wrote doc/plots/vma_schematic.png")


def main():
    if not (SPEC / "values.csv").exists():
        fail(f"no sign-off run at {SPEC} (run `make signoff` first)")
    src = f"signoff run signoff/risvma.toml (build/signoff/risvma), plotted at commit {commit()}, extracted core"
    plot_classab(src)
    plot_loop(src)
    plot_settle(src)
    plot_noise(src)
    plot_model(src)
    plot_thd(src)
    plot_offset()
    plot_vma_schematic()


if __name__ == "__main__":
    main()
