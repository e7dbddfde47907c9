#!/usr/bin/env python3
"""Comparator testbench at one corner and sample: the ramp generator's DC levels and its bus and
VREF through a coarse ramp on transistors, then the slice's decision error on that bus."""

import math
import os
import pathlib
import sys

import numpy as np

ROOT = pathlib.Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from model.characterise import (COARSE_STEP, CharacteriseError, bus_levels, compose_deck, need,  # noqa: E402
                                parse_values, run_deck)

# coarse levels where each Gray bit of the tap code changes, 0 from the parking level, and 31;
# benches/comparator.sp bisects the same list
LEVELS = (0, 1, 2, 8, 15, 16, 28, 31)

RECORD_START = 0.0
RECORD_END = 20e-9 + 56 * 20e-9


def thresholds(values):
    """VREF + VAZ - bus of each level, all at the generator's DC levels."""
    levels = bus_levels(values)
    bus = levels["coarse_level_v"]
    for level in range(1, 32):
        step = bus[level - 1] - bus[level]
        if not 0.5 * COARSE_STEP < step < 1.5 * COARSE_STEP:
            raise CharacteriseError(f"deck levels: coarse level {level} lies {step * 1e3:.2f} mV below "
                                    f"level {level - 1}, not one coarse step")
    return {level: levels["vref_v"] + levels["az_level_v"] - bus[level] for level in LEVELS}


def check_record(path):
    """The generator run's file for the testbench's file source: time, bus and VREF.

    ngspice steps in fractions of a femtosecond after a breakpoint, and rows whose time repeats
    at the printed precision are dropped, so that the file source sees rising times.
    """
    try:
        data = np.loadtxt(path, ndmin=2)
    except (OSError, ValueError) as error:
        raise CharacteriseError(f"{path}: {error}") from None
    if data.shape[1] != 3 or data.shape[0] < 1000:
        raise CharacteriseError(f"{path}: expected three columns of at least 1000 rows, got {data.shape}")
    if not np.all(np.isfinite(data)) or np.any(np.diff(data[:, 0]) < 0):
        raise CharacteriseError(f"{path}: times going back or values not finite")
    repeated = np.concatenate(([False], np.diff(data[:, 0]) == 0))
    if np.any(repeated):
        data = data[~repeated]
        np.savetxt(path, data, fmt="%.12e")
    if data[0, 0] > RECORD_START or data[-1, 0] < RECORD_END:
        raise CharacteriseError(f"{path}: covers {data[0, 0]:.3g} to {data[-1, 0]:.3g} s, "
                                f"not the coarse ramp up to {RECORD_END:.3g} s")


def main():
    for name in ("SIGNOFF_DIR", "SIGNOFF_HEADER", "SIGNOFF_NETLIST"):
        if not os.environ.get(name):
            raise CharacteriseError(f"{name} is not set; the bench runs under signoff")
    folder = pathlib.Path(os.environ["SIGNOFF_DIR"])

    # DC levels of the generator
    log = run_deck(compose_deck(ROOT / "model" / "decks" / "levels.sp", {}), "levels", folder)
    threshold = thresholds(parse_values(log))

    # bus and VREF through the coarse ramp
    run_deck(compose_deck(ROOT / "benches" / "comparator_bus.sp", {}), "bus", folder)
    check_record(folder / "bus.txt")

    # decision error on the recorded bus
    overrides = {f"threshold{level}": threshold[level] for level in LEVELS}
    log = run_deck(compose_deck(ROOT / "benches" / "comparator.sp", overrides), "decision", folder)
    values = parse_values(log)
    names = [f"decision_error_level{level}_lsb" for level in LEVELS] + ["decision_error_lsb"]
    figures = need(values, names, "decision")
    for level in LEVELS:
        print(f"threshold_level{level}_v = {threshold[level]:.6f}")
    for name, figure in zip(names, figures):
        print(f"{name} = {figure:.4f}")
    worst = max(figures[:-1], key=abs)
    if not math.isclose(worst, figures[-1], abs_tol=1e-6):
        raise CharacteriseError(f"deck decision: decision_error_lsb {figures[-1]} is not the worst level ({worst})")


if __name__ == "__main__":
    try:
        main()
    except CharacteriseError as error:
        print(f"error: {error}", file=sys.stderr)
        sys.exit(1)
