#!/usr/bin/env python3
"""Generator of doc/noise.md (make noise): the noise bench's parts at tt and ff and the in-band
noise attributed to groups of devices, at the trim codes 32 and 0 (review R25).

It runs `signoff sim signoff/risvma.toml noise --corner tt,ff` (the cells as that configuration
supplies them: the VMA, the CMFB and the gain capacitors extracted from their layouts, the others
from their schematics), then reads from each corner's run folder the bench's figures (run.log) and
the integrated-noise plots that the bench writes (noise_band_c32.txt, noise_band_c0.txt: every
noise generator's output noise over 0.5 to 150 Hz). Each device's 1/f and total output noise
(benches/noise_parts.py) is referred to the input by the bench's closed-loop gain gcl and summed in
power over its group. The extracted VMA's devices are named by the schematic device that has the
same kit model, gate and source/drain nets (build/xschem/vma.spice), so that its unit fingers
add up to their device. Run from the project root: python3 runs/noise.py [JOBS]
"""
import math
import re
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "benches"))
sys.path.insert(0, str(ROOT / "benches" / "model"))
import fit  # noqa: E402
import noise_parts  # noqa: E402

CORNERS = ["tt", "ff"]
CODES = [("32", "noise_band_c32.txt"), ("0", "noise_band_c0.txt")]
RUN = ROOT / "build" / "signoff" / "risvma.sim.noise" / "spec" / "noise"
OUT = ROOT / "doc" / "noise.md"
# Sections written by hand after the generated part (the low-noise mode's estimate, which its own
# deck makes): kept as they are when the record is written again, from the first such heading on.
KEPT = ["## The low-noise mode: the estimate before building (issue part 1)"]
# VMA device groups (schematic names, build/xschem/vma.spice): the PMOS current amplifier is
# A, B, C and its output copy D (MPO), with its composite load; the smoother's sources apart.
VMA_GROUPS = [
    ("PMOS current amplifier A, B, C, D (MPA, MPB, MPC, MPO)", ["XMPA1", "XMPA2", "XMPB1", "XMPB2", "XMPC", "XMPO1", "XMPO2"]),
    ("PMOS composite load (MPLA, MPLC, MPLB)", ["XMPLA", "XMPLC", "XMPLB"]),
    ("NMOS current amplifier A, B, C, D (MA, MB, MC, MO)", ["XMA1", "XMA2", "XMB1", "XMB2", "XMC", "XMO1", "XMO2"]),
    ("NMOS composite load (MLA, MLC, MLB)", ["XMLA", "XMLC", "XMLB"]),
    ("PMOS input pair (MP1, MP2)", ["XMP1", "XMP2"]),
    ("NMOS input pair (MN1, MN2)", ["XMN1", "XMN2"]),
    ("smoother and load feeds (MPIM, MIM, MPLS, MLS)", ["XMPIM1", "XMPIM2", "XMIM1", "XMIM1S", "XMIM2", "XMIM2S", "XMPLS", "XMLS"]),
    ("tails and CMFB share (MTP, MTN, MCF, MCS, MCD)", ["XMTP1", "XMTP2", "XMTN1", "XMTN2", "XMCF", "XMCS", "XMCD"]),
    ("output cascodes (MPK, MK)", ["XMPK1", "XMPK2", "XMK1", "XMK2"]),
]
# the frozen network's other instances (benches/phase2.inc); anything else is the clocked stage
# beside it or the bench's sources, whose noise reaches the frozen network through vcm
TOP_GROUPS = [
    ("bias cell", ["xfb"]),
    ("trim DAC", ["xfdac"]),
    ("input and bottom-plate switches (phase 2 on)", ["xfselp", "xfseln", "xfs2p", "xfs2n", "xfs1p", "xfs1n"]),
    ("summing-node and output reset switches (off)", ["xfrsp", "xfrsn", "xfrop", "xfron"]),
    ("CMFB", ["xfcm"]),
    ("comparator", ["xfcmp"]),
]


class RecordError(Exception):
    pass


def netlist_devices(text, subckt):
    """[(name, model, d, g, s)] of the X lines of one .subckt in a SPICE text (+ lines joined)."""
    lines, inside = [], False
    for raw in text.splitlines():
        if raw.startswith("+") and lines:
            lines[-1] += " " + raw[1:]
            continue
        lines.append(raw)
    out = []
    for line in lines:
        w = line.split()
        if not w:
            continue
        if w[0].lower() == ".subckt":
            inside = w[1] == subckt
            continue
        if w[0].lower() == ".ends":
            inside = False
            continue
        if inside and w[0][0] in "Xx" and len(w) >= 6 and w[5].startswith("sky130_fd_pr__") \
                and ("fet" in w[5]):
            out.append((w[0], w[5], w[1], w[2], w[3]))
    return out


def vma_names(extracted_text, schematic_text):
    """{extracted instance (lower case): schematic instance} for the VMA's transistors."""
    table = {}
    for name, model, d, g, s in netlist_devices(schematic_text, "vma"):
        table.setdefault((model, g, frozenset((d, s))), []).append(name)
    out = {}
    for name, model, d, g, s in netlist_devices(extracted_text, "vma"):
        if {d, g, s} <= {"vdd", "vss"}:
            out[name.lower()] = "dummy"
            continue
        key = (model, g, frozenset((d, s)))
        if key not in table:
            raise RecordError(f"extracted VMA device {name} ({model}, gate {g}, {d}/{s}) matches no schematic device")
        out[name.lower()] = table[key][0] if len(table[key]) == 1 else "/".join(table[key])
    return out


def group_of(path, vma_map):
    """The group of a device path such as m.xfv.x12.msky130_fd_pr__pfet_01v8 (or a resistor's name)."""
    parts = path.split(".")
    if len(parts) < 3 or parts[0] != "m":
        return "bench sources and the clocked stage (through vcm)"
    top, inner = parts[1], parts[2]
    if top == "xfv":
        names = vma_map.get(inner, inner.upper()).split("/")
        for label, members in VMA_GROUPS:
            if all(n in members for n in names):
                return label
        if names == ["dummy"]:
            return "VMA dummies"
        raise RecordError(f"VMA device {inner} ({'/'.join(names)}) is in no group")
    for label, tops in TOP_GROUPS:
        if top in tops:
            return label
    return "bench sources and the clocked stage (through vcm)"


def corner_record(corner, vma_sch):
    folder = RUN / corner
    figs = fit.figures((folder / "run.log").read_text())
    need = ["gcl", "vn_uvrms", "vn_flicker_uvrms", "vn_flicker_c0_uvrms", "vn_thermal_uvrms",
            "vn_ct_uvrms", "vn_fold_uvrms", "vn_reset_uvrms", "vn_sampler_uvrms", "vn_code32_uvrms",
            "vn_code0_uvrms", "cs_pf", "cf_pf", "cp_pf", "csum_pf", "cl_pf", "ng_dc", "op_err_mv"]
    vals = dict(zip(need, fit.need(figs, need, f"noise at {corner}")))
    vma_map = vma_names((folder / "cells.spice").read_text(), vma_sch)
    groups = {}
    for code, fname in CODES:
        d = noise_parts.read_dump((folder / fname).read_text())
        tot = 0.0
        for dev, (fl2, t2) in noise_parts.by_device(d).items():
            g = group_of(dev, vma_map)
            e = groups.setdefault(g, {})
            f0, t0 = e.get(code, (0.0, 0.0))
            e[code] = (f0 + fl2, t0 + t2)
            tot += t2
        if abs(math.sqrt(tot) / d["onoise_total"] - 1) > 0.01:
            raise RecordError(f"{corner} code {code}: the devices add to {math.sqrt(tot):.4g} V, "
                              f"onoise_total is {d['onoise_total']:.4g} V")
    return vals, groups


def main(argv):
    jobs = argv[1] if len(argv) > 1 else "2"
    cmd = ["signoff", "sim", "signoff/risvma.toml", "noise", "--corner", ",".join(CORNERS), "-j", jobs]
    r = subprocess.run(cmd, cwd=ROOT, capture_output=True, text=True)
    print(r.stdout[-2000:])
    if r.returncode != 0:
        print(r.stderr[-2000:], file=sys.stderr)
        sys.exit("noise: signoff sim failed")
    commit = subprocess.run(["git", "rev-parse", "--short", "HEAD"], cwd=ROOT, capture_output=True,
                            text=True).stdout.strip() or "unknown"
    dirty = subprocess.run(["git", "status", "--porcelain", "--untracked-files=no"], cwd=ROOT,
                           capture_output=True, text=True).stdout.strip()
    vma_sch = (ROOT / "build" / "xschem" / "vma.spice").read_text()
    rec = {}
    try:
        for c in CORNERS:
            rec[c] = corner_record(c, vma_sch)
    except (OSError, RecordError, noise_parts.DumpError, fit.FitError) as e:
        sys.exit(f"noise: {e}")
    OUT.write_text(render(rec, commit + (" with uncommitted changes" if dirty else ""), " ".join(cmd))
                   + kept(OUT.read_text() if OUT.exists() else ""))
    print(f"wrote {OUT.relative_to(ROOT)}")


def kept(text):
    """The hand-written sections of the old record (KEPT), from the first one on, or ''."""
    at = [i for i in (text.find("\n" + h + "\n") for h in KEPT) if i >= 0]
    return "\n" + text[min(at) + 1:] if at else ""


def uv(x2, g):
    return math.sqrt(max(x2, 0.0)) / g * 1e6


def render(rec, commit, cmd):
    out = ["# In-band input noise: the noise bench's parts and their devices",
           "",
           f"Generated by runs/noise.py (`make noise`) at commit {commit}: `{cmd}`, the VMA, the",
           "CMFB and the gain capacitors simulated from their extracted layouts (C only), the other cells from",
           "their schematics. An estimate from .noise of the frozen amplify-phase network plus the sampled parts",
           "(benches/noise.sp says how each part is made); every figure is input-referred, 0.5 to 150 Hz, in uVrms.",
           "",
           "## The bench's parts",
           "",
           "| figure | " + " | ".join(rec) + " |",
           "|---|" + "---|" * len(rec)]
    rows = [("1/f, code 32", "vn_flicker_uvrms"), ("1/f, code 0", "vn_flicker_c0_uvrms"),
            ("thermal in band, code 32", "vn_thermal_uvrms"),
            ("continuous-time, worst code", "vn_ct_uvrms"), ("folded wideband thermal", "vn_fold_uvrms"),
            ("phase-1 reset, 2kT csum/cs^2", "vn_reset_uvrms"), ("next stage's sampler", "vn_sampler_uvrms"),
            ("total at code 32", "vn_code32_uvrms"), ("total at code 0", "vn_code0_uvrms"),
            ("total, worst code (the noise row)", "vn_uvrms"),
            ("cs (pF), charge-storing", "cs_pf"), ("cf (pF)", "cf_pf"), ("cp (pF), the rest of the summing node", "cp_pf"),
            ("noise gain csum/cf", "ng_dc"), ("closed-loop gain gcl (cs/cf)", "gcl"), ("sampler cl (pF)", "cl_pf"),
            ("operating-point error (mV)", "op_err_mv")]
    for label, key in rows:
        out.append(f"| {label} | " + " | ".join(f"{rec[c][0][key]:.3f}" for c in rec) + " |")
    out += ["", "## The continuous-time part by device group",
            "",
            "Each group's 1/f and total (1/f and thermal) in-band noise, summed in power over its devices, at",
            "the trim codes 32 (mid-scale) and 0 (the full correction one way). The groups add in power to the",
            "continuous-time part above (within 1%, checked).",
            ""]
    hdr = []
    for c in rec:
        for code, _ in CODES:
            hdr += [f"{c} 1/f c{code}", f"{c} total c{code}"]
    out += ["| group | " + " | ".join(hdr) + " |", "|---|" + "---|" * len(hdr)]
    labels = [g for g, _ in VMA_GROUPS] + [g for g, _ in TOP_GROUPS] + [
        "bench sources and the clocked stage (through vcm)", "VMA dummies"]
    for g in labels:
        cells = []
        for c in rec:
            vals, groups = rec[c]
            for code, _ in CODES:
                f2, t2 = groups.get(g, {}).get(code, (0.0, 0.0))
                cells += [f"{uv(f2, vals['gcl']):.2f}", f"{uv(t2, vals['gcl']):.2f}"]
        out.append(f"| {g} | " + " | ".join(cells) + " |")
    return "\n".join(out) + "\n"


if __name__ == "__main__":
    main(sys.argv)
