"""Spread of the level held on CH over the coarse levels, common offset removed."""

import os
import sys

import numpy as np

sys.path.insert(0, os.path.dirname(os.path.dirname(os.path.abspath(__file__))))
from measure.readings import LSB, MeasureError, read_rows, run, table_path  # noqa: E402

SEGMENTS = 33
VRT_NOMINAL = 1.53125
VRB_NOMINAL = 0.5


def ideal_level(index, vrt=VRT_NOMINAL, vrb=VRB_NOMINAL):
    """Coarse level INDEX as a tap of the string between the voltages at its VRT and VRB pins."""
    return vrb + (31 - index) * (vrt - vrb) / SEGMENTS


def hold_errors_lsb(rows):
    """Held minus ideal level, in LSB, for rows of (coarse level, held volts, VRT, VRB)."""
    errors = []
    for index, held, vrt, vrb in rows:
        if index != int(index) or not 0 <= index <= 31:
            raise MeasureError(f"coarse level {index} is not an integer in 0..31")
        if not 0.9 < vrt - vrb < 1.2:
            raise MeasureError(f"VRT - VRB = {vrt - vrb:.4f} V at level {int(index)} is not a reference of about 1.03 V")
        errors.append((held - ideal_level(int(index), vrt, vrb)) / LSB)
    levels = [int(row[0]) for row in rows]
    if len(set(levels)) != len(levels):
        raise MeasureError(f"a coarse level appears twice in {levels}")
    return np.array(errors)


def volts_from_deviations(rows):
    """Rows of (level, held, VRT, VRB) from the bench's deviations in uV from their nominal values.

    The bench writes deviations because ngspice prints six digits, 1 uV at a level of 1.5 V.
    """
    volts = []
    for index, held_uv, vrt_uv, vrb_uv in rows:
        if index != int(index) or not 0 <= index <= 31:
            raise MeasureError(f"coarse level {index} is not an integer in 0..31")
        volts.append((index, ideal_level(int(index)) + held_uv * 1e-6, VRT_NOMINAL + vrt_uv * 1e-6, VRB_NOMINAL + vrb_uv * 1e-6))
    return volts


def hold_spread_lsb(rows):
    errors = hold_errors_lsb(rows)
    return float(np.max(errors) - np.min(errors)), float(np.mean(errors))


def main(argv):
    path = table_path(argv, "hold.txt")
    rows = volts_from_deviations(read_rows(path, 4, least_rows=5))
    spread, offset = hold_spread_lsb(rows)
    for index, error in zip((int(row[0]) for row in rows), hold_errors_lsb(rows)):
        print(f"hold_error_{index}_lsb = {error:.4f}")
    print(f"hold_spread_lsb = {spread:.4f}")
    print(f"hold_offset_lsb = {offset:.4f}")


if __name__ == "__main__":
    run(main)
