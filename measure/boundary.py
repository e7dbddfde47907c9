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


def check_edges(differences):
    edges = list(range(FINE_SAMPLE, LAST_EDGE + 1))
    missing = [edge for edge in edges if edge not in differences]
    if missing:
        raise MeasureError(f"no input difference at fine edges {missing[:4]}{'...' if len(missing) > 4 else ''}")
    return edges


def crossing_edge(differences, threshold=0.0):
    """Where the comparator's input difference, above THRESHOLD before the trip, first falls below it.

    DIFFERENCES maps each fine sampling edge to V(GR) - V(GI) less its auto-zeroed value. The
    result is in edges, interpolated between the last sample at or above the threshold and the
    next one, together with that next edge, on which a comparator with that threshold would have
    taken the trip.
    """
    edges = check_edges(differences)
    if differences[FINE_SAMPLE] < threshold:
        raise MeasureError("the input difference is past the trip already at fine level 0, so the trip is not bracketed")
    for edge in edges[1:]:
        after = differences[edge] - threshold
        if after < 0:
            before = differences[edge - 1] - threshold
            return edge - 1 + before / (before - after), edge
    raise MeasureError("the input difference never changes sign in the fine window")


def counts(conversion):
    _, code, fbsw_edge, differences = conversion
    d1 = coarse_count(fbsw_edge)
    d2 = fine_count(code, d1)
    check_edges(differences)
    return d1, d2


def trip_bracket(conversion):
    """The comparator's threshold lies below the sample at the edge before SYNC took the trip and
    above the sample at that edge; a trip at the first fine edge leaves no upper bound."""
    _, d2 = counts(conversion)
    differences = conversion[3]
    sync_edge = FINE_SAMPLE + d2
    upper = differences[sync_edge - 1] if sync_edge > FINE_SAMPLE else math.inf
    return differences[sync_edge], upper


def comparator_threshold(conversions):
    """The threshold, in volts of the input difference, that every conversion's trip agrees with.

    The comparator trips a little past the auto-zeroed value of its input difference, by its
    offset after auto-zero and the overdrive that it needs within a cycle. That threshold is common
    to the conversions of one run, so it lies inside the bracket of each of them, and we take the
    middle of their common part. Where they share none, some trip was taken at another edge than the
    rest agree with, and the mid-scale conversion's bracket alone sets the threshold.
    """
    brackets = [trip_bracket(conversion) for conversion in conversions]
    lower = max(low for low, _ in brackets)
    upper = min(high for _, high in brackets)
    agreed = lower < upper
    if not agreed:
        lower, upper = brackets[0]
    if math.isinf(upper):
        raise MeasureError("the mid-scale conversion tripped at the first fine edge, so its threshold is not bracketed")
    return (lower + upper) / 2, agreed


def trip(conversion, threshold):
    """D1, D2, and where the input difference crosses THRESHOLD with the first edge after it."""
    d1, d2 = counts(conversion)
    crossing, first_edge = crossing_edge(conversion[3], threshold)
    return d1, d2, crossing, first_edge


def fractional_input(x, code, fbsw_edge, differences, threshold=0.0):
    """The input that the conversion resolved, in LSB, and its D1 and D2.

    The fine level j sits on the bus in cycle 64 + j and is sampled at edge 65 + j. With an ideal
    comparator the difference crosses its threshold at j = y - 1, where y = x - 32*D1 + 16, so the
    resolved input is 32*D1 - 16 + (crossing - 64). A trip that SYNC took at another edge than the
    first one after the crossing shifts it by that many LSB.
    """
    d1, d2, crossing, first_edge = trip((x, code, fbsw_edge, differences), threshold)
    sync_edge = FINE_SAMPLE + d2
    return 32 * d1 - 16 + (crossing - 64) + (sync_edge - first_edge), d1, d2


def trip_margin(conversion, threshold=0.0):
    """The level just short of the trip, how far short it was in LSB, and how early SYNC took it.

    The level just short is the last one sampled above the threshold, the margin is its sample's
    distance from the threshold in units of the step to the next sample, and the last value is the
    edge where SYNC took the trip less the first edge after the crossing (negative when early).
    """
    _, d2, crossing, first_edge = trip(conversion, threshold)
    return first_edge - 1 - FINE_SAMPLE, crossing - (first_edge - 1), FINE_SAMPLE + d2 - first_edge


def resolved_inputs(conversions):
    threshold, agreed = comparator_threshold(conversions)
    return [fractional_input(*conversion, threshold=threshold) for conversion in conversions], threshold, agreed


def boundary_errors_lsb(conversions):
    """Errors of the judged conversions after the first (mid-scale) one's error is removed.

    CONVERSIONS holds (x, code, fbsw_edge, differences) in the order they were converted.
    """
    if len(conversions) < 2:
        raise MeasureError("need the mid-scale conversion and at least one boundary conversion")
    resolved = [value for value, _, _ in resolved_inputs(conversions)[0]]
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
    results, threshold, agreed = resolved_inputs(conversions)
    print(f"{'conversion':>10} {'x (LSB)':>9} {'ideal':>6} {'code':>6} {'D1':>3} {'D2':>3} {'resolved':>9}"
          f" {'short':>5} {'margin':>6} {'SYNC':>4}")
    for number, (conversion, (resolved, d1, d2)) in enumerate(zip(conversions, results)):
        x, code = conversion[0], conversion[1]
        short, margin, late = trip_margin(conversion, threshold)
        print(f"{number:>10} {x:9.2f} {ideal_code(x):6d} {int(code):6d} {d1:3d} {d2:3d} {resolved:9.3f}"
              f" {short:5d} {margin:6.3f} {late:+4d}")
    print("short: the fine level just short of the trip; margin: how far short, in LSB; "
          "SYNC: the edge that took the trip less the first edge after the crossing")
    print(f"comparator threshold {threshold * 1e3:.3f} mV from its auto-zeroed value, "
          f"{'agreed by every trip' if agreed else 'from the mid-scale conversion alone'}")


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
    results, threshold, agreed = resolved_inputs(conversions)
    worst = max(errors, key=abs)
    for number, (conversion, (resolved, _, _)) in enumerate(zip(conversions, results)):
        print(f"ideal_code_{number} = {ideal_code(conversion[0])}")
        print(f"resolved_x_{number} = {resolved:.3f}")
    print(f"threshold_mv = {threshold * 1e3:.4f}")
    print(f"trips_agree = {int(agreed)}")
    print(f"boundary_error_lsb = {abs(worst):.3f}")
    print(f"boundary_signed_error_lsb = {worst:.3f}")


if __name__ == "__main__":
    run(main)
