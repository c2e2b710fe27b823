#!/usr/bin/env python3
"""Type out an xschem schematic from a cell description (xschem/cells/CELL.cell).

The description is the hand-written source of a leaf cell: one line a device, with the reason for
its size after ';'. This script only places what it reads: every device on a grid, a net label on
each of its pins, the reason as text beside it, and the ports in the order given. The .sch it
writes is a generated file (its first text line says so); netlist it with xschem (see Makefile).

Line forms (blank lines and lines starting with '#' are skipped, '#' text is copied as a note):
  port NAME DIR [NAME DIR ...]           DIR: in, out or io; order = subcircuit port order
  M NAME MODEL D G S B W=.. L=.. [nf=..] ; reason      kit MOS (nfet_01v8, pfet_01v8_lvt, ...)
  C NAME cap_mim_m3_1 TOP BOT W=.. L=..  ; reason      kit MIM capacitor (c0 = TOP, c1 = BOT)
  W NAME NET VALUE                       ; reason      estimated wire load from NET to vss
  section TITLE                                       starts a new column with a heading
"""
import re
import sys

MOS_PINS = ("D", "G", "S", "B")
NPIN = {"D": (20, -30), "G": (-20, 0), "S": (20, 30), "B": (20, 0)}
PPIN = {"D": (20, 30), "G": (-20, 0), "S": (20, -30), "B": (20, 0)}
MOS_MODELS = ("nfet_01v8", "nfet_01v8_lvt", "pfet_01v8", "pfet_01v8_lvt", "pfet_01v8_hvt")
JUNCTIONS = ('ad="\'int((nf+1)/2) * W/nf * 0.29\'" pd="\'2*int((nf+1)/2) * (W/nf + 0.29)\'" '
             'as="\'int((nf+2)/2) * W/nf * 0.29\'" ps="\'2*int((nf+2)/2) * (W/nf + 0.29)\'" '
             'nrd="\'0.29 / W\'" nrs="\'0.29 / W\'" sa=0 sb=0 sd=0')
DIRS = {"in": "ipin.sym", "out": "opin.sym", "io": "iopin.sym"}


class DescriptionError(Exception):
    pass


def esc(text):
    return text.replace("\\", "\\\\").replace("{", "\\{").replace("}", "\\}")


def parse(text):
    """Return (ports, items) from a description; raise DescriptionError on any unread line."""
    ports, items = [], []
    for num, raw in enumerate(text.splitlines(), 1):
        line = raw.strip()
        if not line:
            continue
        if line.startswith("#"):
            items.append(("note", line.lstrip("# ")))
            continue
        body, _, reason = line.partition(";")
        words = body.split()
        kind = words[0]
        try:
            if kind == "port":
                if len(words) < 3 or len(words) % 2 == 0:
                    raise DescriptionError("port takes NAME DIR pairs")
                for name, d in zip(words[1::2], words[2::2]):
                    if d not in DIRS:
                        raise DescriptionError(f"port direction {d!r}")
                    ports.append((name, d))
            elif kind == "section":
                items.append(("section", " ".join(words[1:])))
            elif kind == "M":
                name, model = words[1], words[2]
                if model not in MOS_MODELS:
                    raise DescriptionError(f"unknown MOS model {model!r}")
                nets = dict(zip(MOS_PINS, words[3:7]))
                params = dict(w.split("=", 1) for w in words[7:])
                for key in params:
                    if key not in ("W", "L", "nf"):
                        raise DescriptionError(f"parameter {key!r} (m= is never used)")
                if len(nets) != 4 or "W" not in params or "L" not in params:
                    raise DescriptionError("M needs four nets, W= and L=")
                if not reason.strip():
                    raise DescriptionError("every device needs its reason after ';'")
                items.append(("M", name, model, nets, params, reason.strip()))
            elif kind == "C":
                name, model, top, bot = words[1:5]
                if model != "cap_mim_m3_1":
                    raise DescriptionError(f"unknown capacitor model {model!r}")
                params = dict(w.split("=", 1) for w in words[5:])
                if set(params) != {"W", "L"} or not reason.strip():
                    raise DescriptionError("C needs W=, L= and a reason")
                items.append(("C", name, top, bot, params, reason.strip()))
            elif kind == "W":
                name, net, value = words[1:4]
                if not re.fullmatch(r"[0-9.]+[fp]", value):
                    raise DescriptionError(f"wire load {value!r} is not in f or p")
                items.append(("W", name, net, value, reason.strip() or "estimated wire load"))
            else:
                raise DescriptionError(f"unknown line kind {kind!r}")
        except (IndexError, ValueError) as exc:
            raise DescriptionError(f"line {num}: {raw!r}: {exc}") from None
        except DescriptionError as exc:
            raise DescriptionError(f"line {num}: {raw!r}: {exc}") from None
    if not ports:
        raise DescriptionError("no port line")
    return ports, items


def label(x, y, net, n):
    return f"C {{lab_pin.sym}} {x} {y} 0 0 {{name=l{n} lab={net}}}"


def render(cell, source, ports, items):
    out = ["v {xschem version=3.4.5 file_version=1.2}", "G {}", "K {}", "V {}", "S {}", "E {}"]
    out.append(f"T {{{esc(f'{cell}: generated by xschem/mksch.py from {source}; edit that file, not this one')}}} "
               "-200 -160 0 0 0.3 0.3 {}")
    for i, (name, d) in enumerate(ports):
        out.append(f"C {{{DIRS[d]}}} -200 {i * 20 - 100} 0 0 {{name=p{i} lab={name}}}")
    n = 0
    col, row = 0, 0
    for item in items:
        x0, y0 = col * 700, row * 120
        kind = item[0]
        if kind == "section":
            if row:
                col, row = col + 1, 0
                x0, y0 = col * 700, 0
            out.append(f"T {{{esc(item[1])}}} {x0} {y0 - 60} 0 0 0.4 0.4 {{}}")
            continue
        if kind == "note":
            out.append(f"T {{{esc(item[1])}}} {x0} {y0} 0 0 0.2 0.2 {{}}")
            row += 1
            continue
        if kind == "M":
            _, name, model, nets, params, reason = item
            pins = PPIN if model.startswith("p") else NPIN
            nf = params.get("nf", "1")
            out.append(f"C {{sky130_fd_pr/{model}.sym}} {x0} {y0} 0 0 {{name={name} L={params['L']} "
                       f"W={params['W']} nf={nf} mult=1 {JUNCTIONS} model={model} spiceprefix=X}}")
            for pin in MOS_PINS:
                px, py = pins[pin]
                n += 1
                out.append(label(x0 + px, y0 + py, nets[pin], n))
        elif kind == "C":
            _, name, top, bot, params, reason = item
            out.append(f"C {{sky130_fd_pr/cap_mim_m3_1.sym}} {x0} {y0} 0 0 {{name={name} "
                       f"model=cap_mim_m3_1 W={params['W']} L={params['L']} MF=1 spiceprefix=X}}")
            for net, dy in ((top, -30), (bot, 30)):
                n += 1
                out.append(label(x0, y0 + dy, net, n))
        elif kind == "W":
            _, name, net, value, reason = item
            out.append(f"C {{capa.sym}} {x0} {y0} 0 0 {{name={name} m=1 value={value}}}")
            for nn, dy in ((net, -30), ("vss", 30)):
                n += 1
                out.append(label(x0, y0 + dy, nn, n))
        out.append(f"T {{{esc(reason)}}} {x0 + 90} {y0 - 20} 0 0 0.2 0.2 {{}}")
        row += 1
        if row >= 14:
            col, row = col + 1, 0
    return "\n".join(out) + "\n"


def main(argv):
    if len(argv) != 3:
        sys.stderr.write("usage: mksch.py CELL.cell OUT.sch\n")
        return 2
    src, dst = argv[1], argv[2]
    cell = re.sub(r"\.cell$", "", src.rsplit("/", 1)[-1])
    try:
        with open(src) as fh:
            ports, items = parse(fh.read())
    except (OSError, DescriptionError) as exc:
        sys.stderr.write(f"mksch.py: {src}: {exc}\n")
        return 1
    with open(dst, "w") as fh:
        fh.write(render(cell, "xschem/cells/" + src.rsplit("/", 1)[-1], ports, items))
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
