#!/usr/bin/env python3
"""The low-noise mode's estimate (benches/noise_lnm_est.sp): what correlated double sampling leaves
of the in-band continuous-time noise, from the integrated-noise plots of two frozen networks.

This is an estimate from frozen networks, not a periodic noise analysis (ngspice has none). In the
mode the stage's phase-2 output carries, referred to the input, the amplifier's noise sampled at
the zero phase's end (the charge it leaves on the summing node) subtracted from the same noise at
phase 2's end, a time dlt later. For one noise generator whose in-band transfers to the two samples
are a2 (phase 2, the frozen phase-2 network) and aZ (the zero phase, benches/phaseZ.inc), real, of
one sign and flat in band (below both loops' crossovers, where the summing nodes' bench-only DC
paths give the capacitors' own transfer), the in-band difference has power
    |a2 - aZ e^(-j 2 pi f dlt)|^2 S(f) = (a2 - aZ)^2 S(f) + a2 aZ 4 sin^2(pi f dlt) S(f),
so over the band
    static^2 = sum over devices of (A2 - AZ)^2       (A: the device's in-band rms in each network)
    cds^2    = w * sum over devices of A2 AZ,         w = int S 4 sin^2(pi f dlt) df / int S df,
with w from phase 2's whole in-band input spectrum (the 1/f devices dominate it). A device of one
network is matched with its twin in the other by its instance path, the network's prefix (xf for
phase 2, xz for the zero phase) left out; a device with no twin (a switch that is on in one phase
only) counts whole. Devices of neither network (the clocked stage, the bench's sources, the other
network's devices through the shared vcm) count whole from each plot, as "bench".

Command line (the deck reads standard output through ngspice's backquotes; -1 when a file cannot
be read, and the deck then stops):
  noise_lnm_cds.py static DUMP2 DUMPZ GCL     static part, V rms at the input
  noise_lnm_cds.py cds DUMP2 DUMPZ GCL SPEC2 DLT   the 4 sin^2 part, V rms at the input
  noise_lnm_cds.py bench DUMP2 DUMPZ GCL      the bench's own part (in static), V rms at the input
  noise_lnm_cds.py group DUMP PREFIX...       rms of the devices whose top instance starts with
                                              one of the prefixes, V rms as in DUMP
DUMP2 is phase 2's integrated-noise plot (output-referred: divided here by GCL), DUMPZ the zero
phase's (already input-referred, GCL not applied), SPEC2 phase 2's in-band output spectrum as
ngspice's wrdata writes it (frequency, density in V/sqrt(Hz)).
"""
import math
import sys

from noise_parts import DumpError, by_device, read_dump


def network(dev):
    """('f' or 'z', key) for a device of one of the two frozen networks, else (None, dev)."""
    parts = dev.split(".")
    if len(parts) > 1 and parts[0] == "m" and parts[1][:2] in ("xf", "xz"):
        return parts[1][1], ".".join(["m", "x" + parts[1][2:]] + parts[2:])
    return None, dev


def split(dump, scale):
    """{key: rms} of the network's own devices and {device: rms} of the rest, each total / scale."""
    own, rest = {}, {}
    for dev, (_, tot2) in by_device(dump).items():
        net, key = network(dev)
        rms = math.sqrt(tot2) / scale
        if net is None:
            rest[dev] = rms
        else:
            own.setdefault(net, {})[key] = rms
    return own, rest


def load(path2, pathz, gcl):
    with open(path2) as f:
        own2, rest2 = split(read_dump(f.read()), gcl)
    with open(pathz) as f:
        ownz, restz = split(read_dump(f.read()), 1.0)
    a2 = own2.get("f", {})
    az = ownz.get("z", {})
    if not a2 or not az:
        raise DumpError("a plot holds no device of its own network")
    # the other network's devices, seen through the shared vcm, are the bench's
    bench2 = list(rest2.values()) + list(own2.get("z", {}).values())
    benchz = list(restz.values()) + list(ownz.get("f", {}).values())
    return a2, az, bench2, benchz


def weight(path, dlt):
    """w = int S 4 sin^2(pi f dlt) df / int S df over the spectrum's points (trapezoids)."""
    f, s2 = [], []
    with open(path) as fh:
        for line in fh:
            cols = line.split()
            if len(cols) < 2:
                continue
            f.append(float(cols[0]))
            s2.append(float(cols[1]) ** 2)
    if len(f) < 10:
        raise DumpError(f"{path}: {len(f)} points, not a spectrum")
    num = den = 0.0
    for i in range(1, len(f)):
        df = f[i] - f[i - 1]
        w0 = 4 * math.sin(math.pi * f[i - 1] * dlt) ** 2
        w1 = 4 * math.sin(math.pi * f[i] * dlt) ** 2
        num += 0.5 * df * (s2[i - 1] * w0 + s2[i] * w1)
        den += 0.5 * df * (s2[i - 1] + s2[i])
    return num / den


def static(a2, az):
    return math.sqrt(sum((a2.get(k, 0.0) - az.get(k, 0.0)) ** 2 for k in set(a2) | set(az)))


def main(argv):
    try:
        mode = argv[1]
        if mode == "group":
            with open(argv[2]) as f:
                d = by_device(read_dump(f.read()))
            pre = tuple(argv[3:])
            if not pre:
                raise DumpError("no prefix")
            tot2 = sum(t for dev, (_, t) in d.items()
                       if len(dev.split(".")) > 1 and dev.split(".")[1].startswith(pre))
            print(f"{math.sqrt(tot2):.6e}")
            return 0
        a2, az, bench2, benchz = load(argv[2], argv[3], float(argv[4]))
        bench = math.sqrt(sum(v * v for v in bench2 + benchz))
        if mode == "static":
            print(f"{math.sqrt(static(a2, az) ** 2 + bench ** 2):.6e}")
        elif mode == "bench":
            print(f"{bench:.6e}")
        elif mode == "cds":
            w = weight(argv[5], float(argv[6]))
            cross = sum(a2[k] * az[k] for k in set(a2) & set(az))
            print(f"{math.sqrt(w * cross):.6e}")
        else:
            raise DumpError(f"unknown mode {mode}")
    except (OSError, IndexError, ValueError, DumpError) as e:
        print(-1)
        print(f"noise_lnm_cds: {e}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
