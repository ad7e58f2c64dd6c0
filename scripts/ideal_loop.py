#!/usr/bin/env python3
"""The chopped incremental loop of ilotrim_ctrl with ideal blocks, for the quantization part of a residue.

Each half starts from a reset integrator at the comparator's threshold. Its first packet is the dVBE
packet (+x in units of VBE + alpha dVBE), then every decision d picks the next packet: -(1 - x) when d is
1, +x when it is 0. The ones of N - 1 decisions are counted and the N-th decision adds half a count. The
second half inverts every packet and the comparator's sense, so a constant charge per cycle (the OTA's
offset, in the same units) enters the two halves with opposite signs against the signal.

    python3 scripts/ideal_loop.py MU CYCLES [OFFSET ...]

prints COUNT and COUNT - 2 N MU for each offset (default 0).
"""

import sys


def half(mu, cycles, offset):
    """Ones and final decision of one half; offset is the constant charge in the half's own sign."""
    state = 0.0
    ones = 0
    packet = 0
    for cycle in range(cycles):
        state += (mu if packet == 0 else mu - 1.0) - offset
        decision = 1 if state > 0 else 0
        if cycle < cycles - 1:
            ones += decision
            packet = decision
        else:
            return ones, decision
    raise ValueError("no cycles")


def count(mu, total_cycles, offset=0.0):
    """COUNT in half counts of a conversion of total_cycles, as ilotrim_ctrl forms it."""
    if total_cycles < 2 or total_cycles % 2:
        raise ValueError("a conversion has an even number of cycles, at least two")
    cycles = total_cycles // 2
    ones_a, last_a = half(mu, cycles, offset)
    ones_b, last_b = half(mu, cycles, -offset)
    return 2 * (ones_a + ones_b) + last_a + last_b


def main(argv):
    if len(argv) < 3:
        sys.exit(__doc__)
    mu, cycles = float(argv[1]), int(argv[2])
    for offset in [float(x) for x in argv[3:]] or [0.0]:
        value = count(mu, cycles, offset)
        print(f"offset {offset:+.5f}: count = {value}, count - 2 N mu = {value - 2 * cycles * mu:+.3f}")


if __name__ == "__main__":
    main(sys.argv)
