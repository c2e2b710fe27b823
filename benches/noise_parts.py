#!/usr/bin/env python3
"""The noise bench's split of an integrated .noise result into 1/f and thermal parts.

ngspice's noise analysis, run with a points-per-summary argument, keeps each noise generator's
integrated output noise (V rms) in its integrated-noise plot: onoise_total, then per device
onoise_total.<device> and its parts onoise_total.<device>.<source> (BSIM4: .1overf, .id, .rg, ...;
a resistor: onoise_total_<r>_1overf, _thermal). The noise bench writes that plot with
`print all > FILE`; this reads it back. Uncorrelated generators add in power, so
  flicker = sqrt(sum of the squares of every onoise_total part whose source is 1/f)
and the rest of onoise_total is thermal (and shot) noise.

Command line (the bench calls it through ngspice's backquotes, which read standard output):
  noise_parts.py flicker FILE   prints the 1/f part in V rms, or -1 when FILE is missing, garbled
                                or has no onoise_total (the bench then stops)
runs/noise.py imports read_dump and by_device for the attribution record.
"""
import math
import re
import sys

LINE = re.compile(r"^(\S+) = (\S+)$")


class DumpError(Exception):
    pass


def read_dump(text):
    """{name: value} of the 'name = value' lines of `print all` of an integrated-noise plot."""
    out = {}
    for n, line in enumerate(text.splitlines(), 1):
        if not line.strip():
            continue
        m = LINE.match(line.strip())
        if not m:
            raise DumpError(f"line {n} is not 'name = value': {line!r}")
        try:
            v = float(m.group(2))
        except ValueError:
            raise DumpError(f"line {n}: {m.group(2)!r} is not a number") from None
        if not math.isfinite(v) or v < 0:
            raise DumpError(f"line {n}: {v} is not an rms value")
        out[m.group(1)] = v
    if "onoise_total" not in out:
        raise DumpError("no onoise_total")
    return out


def is_flicker(name):
    return name.startswith("onoise_total") and name != "onoise_total" and (
        name.endswith(".1overf") or name.endswith("_1overf"))


def flicker(d):
    """The 1/f part of onoise_total, V rms."""
    return math.sqrt(sum(v * v for k, v in d.items() if is_flicker(k)))


def by_device(d):
    """{device: (flicker V^2, total V^2)} for every device-level onoise entry. A device is
    onoise_total.<path> without a source suffix (a MOS), or onoise_total_<name> (a resistor);
    its parts are the entries that extend that name by one more field."""
    dev = {}
    for k, v in d.items():
        if k.startswith("onoise_total.") and not re.search(r"\.(1overf|id|ig[bds]|rbdb|rbpb|rbpd|rbps|rbsb|rd|rg|rs|corl)$", k):
            dev[k[len("onoise_total."):]] = [0.0, v * v]
        elif k.startswith("onoise_total_") and not re.search(r"_(1overf|thermal)$", k):
            dev[k[len("onoise_total_"):]] = [0.0, v * v]
    for k, v in d.items():
        if not is_flicker(k):
            continue
        base = k[len("onoise_total."):-len(".1overf")] if k.startswith("onoise_total.") \
            else k[len("onoise_total_"):-len("_1overf")]
        if base not in dev:
            raise DumpError(f"1/f part {k} has no device entry")
        dev[base][0] += v * v
    return {k: tuple(v) for k, v in dev.items()}


def main(argv):
    if len(argv) != 3 or argv[1] != "flicker":
        print(-1)
        print("usage: noise_parts.py flicker FILE", file=sys.stderr)
        return 2
    try:
        with open(argv[2]) as f:
            d = read_dump(f.read())
    except (OSError, DumpError) as e:
        print(-1)
        print(f"noise_parts: {argv[2]}: {e}", file=sys.stderr)
        return 1
    print(f"{flicker(d):.6e}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
