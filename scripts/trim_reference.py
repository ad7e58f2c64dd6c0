#!/usr/bin/env python3
"""Trim code from the six COUNT values of a heater-assisted trim, by the rule of rtl/trim_seq.sv."""

import argparse
import sys

TRIM_MID = 32
RISE_MIN = 7760          # half counts, 35 C at 111 ones per kelvin
RISE_MAX = 9980          # 45 C
PAIR_LIMIT = 20          # half counts between the two V counts of one point
COUNT_MAX = 131072       # two halves of 32768 cycles, each with its residue
NAMES = ("v1a", "t1", "v1b", "v2a", "t2", "v2b")


class TrimInputError(ValueError):
    pass


def check_count(name, value):
    if isinstance(value, bool) or not isinstance(value, int):
        raise TrimInputError(f"{name} is not an integer count: {value!r}")
    if not 0 <= value <= COUNT_MAX:
        raise TrimInputError(f"{name} = {value} lies outside 0..{COUNT_MAX}")


def solve(v1a, t1, v1b, v2a, t2, v2b):
    """Return (code, trim_fail, quotient); quotient is None where the divider is skipped.

    The quotient is floor((800*dV2 + dT) / (2*dT)), so a tie rounds up exactly as the restoring divider
    does; Python's round() would take it to the even side.
    """
    for name, value in zip(NAMES, (v1a, t1, v1b, v2a, t2, v2b)):
        check_count(name, value)
    rise = t2 - t1
    dv2 = v1a + v1b - v2a - v2b
    pairs_ok = abs(v1a - v1b) <= PAIR_LIMIT and abs(v2a - v2b) <= PAIR_LIMIT
    if not (RISE_MIN <= rise <= RISE_MAX and dv2 > 0):
        return TRIM_MID, True, None
    quotient = (800 * dv2 + rise) // (2 * rise)
    code = quotient - 768
    if pairs_ok and 0 <= code <= 63:
        return code, False, quotient
    return TRIM_MID, True, quotient


def parse_counts(words):
    if len(words) != len(NAMES):
        raise TrimInputError(f"expected six counts ({' '.join(NAMES)}), got {len(words)}")
    counts = []
    for name, word in zip(NAMES, words):
        try:
            counts.append(int(word, 10))
        except ValueError:
            raise TrimInputError(f"{name} is not an integer count: {word!r}") from None
    return counts


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("counts", nargs="*", help="V1a T1 V1b V2a T2 V2b in half counts")
    arguments = parser.parse_args(argv)
    try:
        counts = parse_counts(arguments.counts)
        code, fail, quotient = solve(*counts)
    except TrimInputError as error:
        print(f"trim_reference: {error}", file=sys.stderr)
        return 2
    print(f"code = {code}")
    print(f"trim_fail = {int(fail)}")
    print(f"quotient = {quotient if quotient is not None else 'none'}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
