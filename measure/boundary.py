"""Boundary conversions against the ideal, from each conversion's fractional fine trip."""

import math
import os
import sys
from collections import defaultdict

sys.path.insert(0, os.path.dirname(os.path.dirname(os.path.abspath(__file__))))
from measure.readings import MeasureError, read_rows, run  # noqa: E402

COARSE_SAMPLE = 25
COARSE_FORCE = 56
FINE_SAMPLE = 65
LAST_EDGE = 128


def ideal_code(x):
    return min(max(math.floor(x), 0), 1023)


def coarse_count(fbsw_edge):
    """D1 from the rising edge that opened FBSW (edge 56 also stands for the forced decision)."""
    if fbsw_edge != int(fbsw_edge) or not COARSE_SAMPLE <= fbsw_edge <= COARSE_FORCE:
        raise MeasureError(f"FBSW opened at edge {fbsw_edge}, outside the coarse window {COARSE_SAMPLE}..{COARSE_FORCE}")
    return int(fbsw_edge) - COARSE_SAMPLE


def fine_count(code, d1):
    d2 = int(code) + 16 - 32 * d1
    if code != int(code) or not 0 <= d2 <= 63:
        raise MeasureError(f"code {code} with D1 = {d1} gives D2 = {d2}, outside 0..63 (clamped or inconsistent)")
    return d2


def crossing_edge(differences):
    """Where the comparator's input difference, positive before the trip, first reaches zero.

    DIFFERENCES maps each fine sampling edge to V(GR) - V(GI) less its auto-zeroed value. The
    result is in edges, interpolated between the last positive sample and the next one, together
    with that next edge, which an ideal SYNC register would have sampled the trip on.
    """
    edges = list(range(FINE_SAMPLE, LAST_EDGE + 1))
    missing = [edge for edge in edges if edge not in differences]
    if missing:
        raise MeasureError(f"no input difference at fine edges {missing[:4]}{'...' if len(missing) > 4 else ''}")
    if differences[FINE_SAMPLE] <= 0:
        raise MeasureError("the input difference is past the trip already at fine level 0, so the trip is not bracketed")
    for edge in edges[1:]:
        after = differences[edge]
        if after <= 0:
            before = differences[edge - 1]
            return edge - 1 + before / (before - after), edge
    raise MeasureError("the input difference never changes sign in the fine window")


def fractional_input(x, code, fbsw_edge, differences):
    """The input that the conversion resolved, in LSB, and its D1 and D2.

    The fine level j sits on the bus in cycle 64 + j and is sampled at edge 65 + j. With an ideal
    comparator the difference crosses zero at j = y - 1, where y = x - 32*D1 + 16, so the resolved
    input is 32*D1 - 16 + (crossing - 64). A trip that SYNC took at another edge than the first one
    after the crossing shifts it by that many LSB.
    """
    d1 = coarse_count(fbsw_edge)
    d2 = fine_count(code, d1)
    crossing, first_edge = crossing_edge(differences)
    sync_edge = FINE_SAMPLE + d2
    return 32 * d1 - 16 + (crossing - 64) + (sync_edge - first_edge), d1, d2


def boundary_errors_lsb(conversions):
    """Errors of the judged conversions after the first (mid-scale) one's error is removed.

    CONVERSIONS holds (x, code, fbsw_edge, differences) in the order they were converted.
    """
    if len(conversions) < 2:
        raise MeasureError("need the mid-scale conversion and at least one boundary conversion")
    resolved = [fractional_input(*conversion)[0] for conversion in conversions]
    offset = resolved[0] - conversions[0][0]
    return [value - conversion[0] - offset for value, conversion in zip(resolved[1:], conversions[1:])]


def read_conversions(folder):
    rows = read_rows(os.path.join(folder, "conversion.txt"), 3, least_rows=2)
    edges = read_rows(os.path.join(folder, "conversion_edges.txt"), 3)
    differences = defaultdict(dict)
    for index, edge, value in edges:
        if index != int(index) or edge != int(edge):
            raise MeasureError(f"conversion_edges.txt: conversion {index} and edge {edge} must be integers")
        if int(edge) in differences[int(index)]:
            raise MeasureError(f"conversion_edges.txt: edge {int(edge)} of conversion {int(index)} appears twice")
        differences[int(index)][int(edge)] = value
    extra = sorted(set(differences) - set(range(len(rows))))
    if extra:
        raise MeasureError(f"conversion_edges.txt: conversions {extra} are not in conversion.txt")
    return [(x, code, fbsw_edge, differences[index]) for index, (x, code, fbsw_edge) in enumerate(rows)]


def print_table(conversions):
    print(f"{'conversion':>10} {'x (LSB)':>9} {'ideal':>6} {'code':>6} {'D1':>3} {'D2':>3} {'resolved':>9}")
    for number, conversion in enumerate(conversions):
        x, code = conversion[0], conversion[1]
        resolved, d1, d2 = fractional_input(*conversion)
        print(f"{number:>10} {x:9.2f} {ideal_code(x):6d} {int(code):6d} {d1:3d} {d2:3d} {resolved:9.3f}")


def main(argv):
    arguments = argv[1:]
    table = bool(arguments) and arguments[0] == "--table"
    if table:
        arguments = arguments[1:]
    if len(arguments) > 1:
        raise MeasureError(f"expected at most one run folder, got {len(arguments)}")
    folder = arguments[0] if arguments else os.environ.get("SIGNOFF_DIR")
    if not folder:
        raise MeasureError("no run folder given and SIGNOFF_DIR is not set")
    if not os.path.isdir(folder):
        raise MeasureError(f"{folder}: no such folder")
    conversions = read_conversions(folder)
    if table:
        print_table(conversions)
        return
    errors = boundary_errors_lsb(conversions)
    worst = max(errors, key=abs)
    for number, conversion in enumerate(conversions):
        resolved, d1, d2 = fractional_input(*conversion)
        print(f"ideal_code_{number} = {ideal_code(conversion[0])}")
        print(f"resolved_x_{number} = {resolved:.3f}")
    print(f"boundary_error_lsb = {abs(worst):.3f}")
    print(f"boundary_signed_error_lsb = {worst:.3f}")


if __name__ == "__main__":
    run(main)
