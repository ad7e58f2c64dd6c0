#!/usr/bin/env python3
"""Trace of the conversion residue on short chopped conversions of the whole circuit.

Run from the top folder of a copy of the project with tests/cases/short_halves.patch and tests/cases/offset_probe.patch
applied and `make rtl layout` done there. HEADER and NETLIST are the $SIGNOFF_HEADER and
$SIGNOFF_NETLIST of a `signoff sim signoff/ilotrim.toml loop --corner tt` run of that copy.

    python3 tests/cases/residue_trace.py HEADER NETLIST WORKDIR NAME:OTA_MV:COMPARATOR_MV ...

Each case runs in its own ngspice process (one thread) with the probe sources set, and the script prints
per half: the ones and the final decision, the front end read 20 ns before phase 1 ends (as the
conversion bench reads it), the summing node's settling error at the end of phase 2 by packet, and the
integrator's step by the previous and the present packet. It ends with COUNT and the ideal loop's COUNT
(scripts/ideal_loop.py) for the run's own ratio and probe offset.
"""

import os
import re
import subprocess
import sys

import numpy as np

ROOT = os.getcwd()
sys.path.insert(0, os.path.join(ROOT, "scripts"))
sys.path.insert(0, os.path.join(ROOT, "benches"))

import ideal_loop  # noqa: E402
import loop  # noqa: E402
import measure  # noqa: E402

HALF = 128
VDD = 1.8
COLUMNS = "BS RESET EA EB BASE PH2 OUT INTN COMPARATOR VCM".split()
VECTORS = ("v(BS) v(RESET) v(xdut.EA) v(xdut.EB) v(xdut.BASE) v(xdut.PH2) v(xdut.OUT) v(xdut.INTN) "
           "v(COMPARATOR) v(xdut.VCM)")
HOLD_RATIO = 2.04  # (C_int + hold + summing-node wiring) / C_int: OUT - 2.04 INTN is kept through phase 1


def deck(work, name, ota_mv, comparator_mv, header, netlist):
    macro = open(os.path.join(ROOT, "cir/ilotrim.sp")).read()
    macro = re.sub(r"^vprobe_ota VCM VCM_PROBE .*$", f"vprobe_ota VCM VCM_PROBE {ota_mv}m", macro, flags=re.M)
    macro = re.sub(r"^vprobe_comparator VMID VMID_PROBE .*$",
                   f"vprobe_comparator VMID VMID_PROBE {comparator_mv}m", macro, flags=re.M)
    if "VCM_PROBE" not in macro:
        sys.exit("cir/ilotrim.sp has no probe sources: apply tests/cases/offset_probe.patch")
    macro_path = os.path.join(work, f"{name}_ilotrim.sp")
    open(macro_path, "w").write(macro)
    bench = open(os.path.join(ROOT, "benches/ilotrim_tb.inc")).read()
    bench = bench.replace("$ROOT", ROOT).replace(".include cir/ilotrim.sp", f".include {macro_path}")
    stop_us = 6.5 + 2 * HALF + 12
    return f"""residue trace {name}
.include {header}
.include {netlist}
{bench}
.param mode = 0
.param code = {loop.typical_code()}
.control
set num_threads=1
save {VECTORS}
tran 50n {stop_us}u
wrdata {name}.data {VECTORS}
.endc
.end
"""


def at(times, values, time):
    return float(np.interp(time, times, values))


def edges(times, values, rising):
    high = values > VDD / 2
    mask = (~high[:-1] & high[1:]) if rising else (high[:-1] & ~high[1:])
    return times[1:][mask]


def trace(path, ota_mv):
    data = np.loadtxt(path)
    times = data[:, 0]
    col = {name: data[:, 1 + 2 * i] for i, name in enumerate(COLUMNS)}
    releases = edges(times, col["RESET"], rising=False)[:2]
    phase2 = edges(times, col["PH2"], rising=True)
    phase2_end = edges(times, col["PH2"], rising=False)
    count = 0
    vbe_sum = dvbe_sum = 0.0
    for half, release in enumerate(releases):
        starts = phase2[phase2 > release][:HALF]
        packets = [int(at(times, col["BS"], a + 0.2e-6) > VDD / 2) for a in starts]
        last = int(at(times, col["COMPARATOR"], starts[-1] + 0.75e-6) > VDD / 2) ^ half
        count += 2 * sum(packets) + last
        # front end, read as the conversion bench reads it
        cycle0 = loop.CLOCK_DELAY + np.floor((release - loop.CLOCK_DELAY) / loop.PERIOD) * loop.PERIOD
        reads = []
        for k in range(HALF):
            t = cycle0 + (k + loop.READ_PHASE) * loop.PERIOD
            reads.append(loop.frontend_sample(*(at(times, col[c], t) for c in ("EA", "EB", "BASE"))))
        vbe, dvbe = np.mean(reads, axis=0)
        vbe_sum += vbe
        dvbe_sum += dvbe
        # summing node at the end of phase 2, by packet
        settle = {0: [], 1: []}
        for a, packet in zip(starts[1:-1], packets[1:-1]):
            b = phase2_end[phase2_end > a][0]
            settle[packet].append(at(times, col["INTN"], b - 3e-9) - at(times, col["VCM"], b - 3e-9))
        # integrator step by (previous, present) packet, from OUT - k INTN late in phase 1
        def state(t):
            return at(times, col["OUT"], t) - HOLD_RATIO * at(times, col["INTN"], t)
        steps = {}
        previous = state(starts[0] - 0.1e-6)
        for k, a in enumerate(starts):
            now = state(a + 0.95e-6)
            if 0 < k < HALF - 1:
                steps.setdefault((packets[k - 1], packets[k]), []).append(now - previous)
            previous = now
        print(f"  half {half + 1}: ones {sum(packets)} of {HALF}, final decision {last}, "
              f"VBE {1e3 * vbe:.3f} mV, dVBE {1e3 * dvbe:.3f} mV")
        print("    summing node at the end of phase 2: " + ", ".join(
            f"packet {p} {1e3 * np.mean(v):+.3f} mV" for p, v in settle.items() if v))
        print("    integrator step by (previous, present) packet: " + ", ".join(
            f"{key} {1e3 * np.mean(v):+.3f} mV x{len(v)}" for key, v in sorted(steps.items())))
    alpha = measure.capacitor_alpha(loop.typical_code())
    ratio = measure.mu(vbe_sum / 2, dvbe_sum / 2, alpha)
    offset = (1 + alpha) * ota_mv * 1e-3 / (vbe_sum / 2 + alpha * dvbe_sum / 2)
    ideal = ideal_loop.count(ratio, 2 * HALF, offset)
    print(f"  COUNT {count}, 2 N ratio {2 * 2 * HALF * ratio:.3f}, ideal loop COUNT {ideal}")


def main(argv):
    if len(argv) < 5:
        sys.exit(__doc__)
    header, netlist, work = (os.path.abspath(x) for x in argv[1:4])
    os.makedirs(work, exist_ok=True)
    cases = [arg.split(":") for arg in argv[4:]]
    processes = []
    for name, ota_mv, comparator_mv in cases:
        with open(os.path.join(work, f"{name}.sp"), "w") as handle:
            handle.write(deck(work, name, ota_mv, comparator_mv, header, netlist))
        log = open(os.path.join(work, f"{name}.log"), "w")
        processes.append(subprocess.Popen(["ngspice", "-b", f"{name}.sp"], cwd=work, stdout=log,
                                          stderr=subprocess.STDOUT))
    if any([process.wait() != 0 for process in processes]):
        sys.exit("ngspice failed")
    for name, ota_mv, _ in cases:
        print(name)
        trace(os.path.join(work, f"{name}.data"), float(ota_mv))


if __name__ == "__main__":
    main(sys.argv)
