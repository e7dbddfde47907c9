#!/usr/bin/env python3
"""Write the ramp string netlist: rppd divider, coarse and fine taps, two Gray-coded tap trees."""

import argparse
import random
import statistics
import sys

# rppd model at the typical corner, resistance of one device in ohms with w and l in um
SHEET_OHMS = 260.0
HEAD_OHM_UM = 35.0
WIDTH_OFFSET_UM = 0.012
# local sheet mismatch of rppd, sigma of a device of area A is this over sqrt(A in um2)
SHEET_MISMATCH_PERCENT_UM = 1.5

COARSE_UNITS = 30
FINE_UNITS = 93
FINE_PER_COARSE = 31
TREE_BITS = 6
# Gray bits whose switches get a half-width dummy on their child node, against the select edge's
# kick into the subtree that a carry connects: bits 4 and 5 in both trees, and bit 3 in the fine
# tree alone, because in the coarse tree its dummies cost the ramp buffer 0.75 degrees of phase
# margin at ff_hot, where it has 0.8 to spare (design note on the fine trip at the carries)
DUMMY_BITS = (4, 5)
FINE_DUMMY_BITS = (3,)
# The coarse tree's switches of Gray bits 0 to 3 whose subtree holds only levels 0 to 15 are wider,
# because with their source at 1.0 to 1.47 V they have the least gate drive of the tree and set
# when a step near the top of the string reaches the buffer. The pair of bit 4 keeps one width, so
# that the carry from level 15 to 16 sees a matched pair (design note on the comparator).
TOP_HALF_SCALE = 3.0
PARKING_ADDRESS = 0b100000
VREF_FINE_NODE = 31
PARKING_FINE_NODE = 62
GRID_UM = 0.005
REFERENCE_VOLTS = 1.03125
LSB_PER_COARSE_UNIT = 32
HELD_LEVELS = (0, 7, 16, 24, 31)

# hv MOS diffusion extents, as in the kit's own defaults
END_DIFFUSION_UM = 0.34

# Wire estimate: tap pitch along the tree, local wiring and capacitance per length. The coarse
# units sit in two rows on either side of the tree (16 um a unit along it) and the fine units in
# two stacks (3.5 um a unit).
COARSE_PITCH_UM = 16.0
FINE_PITCH_UM = 3.5
LOCAL_WIRE_UM = 10.0
WIRE_FF_PER_UM = 0.15
SEL_WIRE_FF = 30.0
VREFTAP_WIRE_FF = 20.0

PORTS = ["vrt", "vrb"] + [name for bit in range(7) for name in (f"tap{bit}", f"tap{bit}_b")] + [
    "sel", "vreftap", "vdda", "vss"]


def gray(n):
    return n ^ (n >> 1)


def rppd_ohms(width, length):
    return SHEET_OHMS * length / (width + WIDTH_OFFSET_UM) + 2.0 * HEAD_OHM_UM / width


def fine_width(coarse_width, length, segments):
    """Width whose rppd resistance is exactly 1/31 of the coarse unit, by bisection."""
    target = segments * rppd_ohms(coarse_width, length) / FINE_PER_COARSE
    low, high = coarse_width, 100.0 * FINE_PER_COARSE * coarse_width
    for _ in range(200):
        middle = 0.5 * (low + high)
        if rppd_ohms(middle, length) > target:
            low = middle
        else:
            high = middle
    return round(0.5 * (low + high) / GRID_UM) * GRID_UM


def level_spread(coarse_sigma, fine_sigma, draws, seed=1):
    """Spread of the held levels from unit mismatch alone, in LSB: mean, sigma, mean + 3 sigma.

    Every unit of the string gets an independent Gaussian error, each draw gives the five held
    levels against their ideal taps, and the spread is the largest minus the smallest of them.
    """
    generator = random.Random(seed)
    spreads = []
    for _ in range(draws):
        units = [1.0 + generator.gauss(0.0, coarse_sigma) for _ in range(COARSE_UNITS)]
        units += [(1.0 + generator.gauss(0.0, fine_sigma)) / FINE_PER_COARSE for _ in range(FINE_UNITS)]
        total = sum(units)
        errors = []
        for level in HELD_LEVELS:
            below = COARSE_UNITS + VREF_FINE_NODE if level == 0 else 31 - level
            ideal = (31 - level) / (COARSE_UNITS + FINE_UNITS / FINE_PER_COARSE)
            errors.append(LSB_PER_COARSE_UNIT * (COARSE_UNITS + FINE_UNITS / FINE_PER_COARSE)
                          * (sum(units[:below]) / total - ideal))
        spreads.append(max(errors) - min(errors))
    mean = statistics.fmean(spreads)
    sigma = statistics.pstdev(spreads)
    return mean, sigma, mean + 3.0 * sigma


def fmt(value):
    return f"{value:.4g}"


def fmt_grid(value):
    """A drawn size on the 5 nm grid, with every digit that the grid needs."""
    return f"{round(value / GRID_UM) * GRID_UM:.3f}".rstrip("0").rstrip(".")


def mos(name, drain, gate, source, width, length):
    area = width * END_DIFFUSION_UM
    perimeter = 2 * (width + END_DIFFUSION_UM)
    return (f"{name} {drain} {gate} {source} vss sg13_hv_nmos w={fmt(width)}u l={fmt(length)}u ng=1 "
            f"as={fmt(area)}p ad={fmt(area)}p ps={fmt(perimeter)}u pd={fmt(perimeter)}u")


def string_node(kind, index):
    """Name of coarse tap or fine node; the ends are the ports."""
    if kind == "coarse":
        return "vrb" if index == 0 else f"coarse{index}"
    if index == 0:
        return f"coarse{COARSE_UNITS}"
    if index == FINE_UNITS:
        return "vrt"
    if index == VREF_FINE_NODE:
        return "vreftap"
    return f"fine{index}"


def position(node):
    """Distance of a string node from vrb in um, for the wire estimates."""
    if node == "vrb":
        return 0.0
    if node.startswith("coarse"):
        return COARSE_PITCH_UM * int(node[len("coarse"):])
    index = {"vreftap": VREF_FINE_NODE, "vrt": FINE_UNITS}.get(node)
    if index is None:
        index = int(node[len("fine"):])
    return COARSE_PITCH_UM * COARSE_UNITS + FINE_PITCH_UM * index


def coarse_leaves():
    leaves = {}
    for level in range(32):
        node = string_node("fine", VREF_FINE_NODE) if level == 0 else string_node("coarse", 31 - level)
        leaves[gray(level)] = node
    leaves[PARKING_ADDRESS] = string_node("fine", PARKING_FINE_NODE)
    return leaves


def fine_leaves():
    return {gray(level): string_node("fine", 78 - level) for level in range(64)}


def tree(prefix, leaves, widths, length, dummy_bits, top_half_scale=1.0):
    """Binary tree decoding bit k at level k + 1, so that a Gray step moves one switch pair.

    A node at level k is named by the address bits above it (bits k to 5). Switches whose
    subtree holds no leaf are left out. Each switch is placed at the middle of the string
    stretch that its subtree covers, so a node's wire runs between its two child switches.
    """
    lines = []
    loads = []
    for level in range(1, TREE_BITS + 1):
        bit = level - 1
        for parent in range(1 << (TREE_BITS - level)):
            parent_node = f"{prefix}_root" if level == TREE_BITS else f"{prefix}{level}_{parent}"
            spots = [position(node) for address, node in leaves.items() if address >> level == parent]
            if not spots:
                continue
            centres = []
            for value in (0, 1):
                child = (parent << 1) | value
                if not any(address >> bit == child for address in leaves):
                    continue
                child_spots = [position(node) for address, node in leaves.items() if address >> bit == child]
                centres.append(0.5 * (max(child_spots) + min(child_spots)))
                child_node = leaves[child] if level == 1 else f"{prefix}{level - 1}_{child}"
                gate = f"tap{bit}" if value else f"tap{bit}_b"
                width = widths[bit]
                if bit < 4 and (child << bit) >> 4 == 0:
                    width *= top_half_scale
                lines.append(mos(f"x{prefix}{level}_{child}", parent_node, gate, child_node,
                                 width, length))
                if bit in dummy_bits:
                    # half-width dummy on the child node, gated by the other select line: its
                    # gate edge and channel charge cancel what the switch's own gate puts on the
                    # child node before it conducts (design note on the fine trip at the carries)
                    other = f"tap{bit}_b" if value else f"tap{bit}"
                    lines.append(mos(f"xd{prefix}{level}_{child}", child_node, other, child_node,
                                     width / 2, length))
            wire = WIRE_FF_PER_UM * (max(centres) - min(centres) + LOCAL_WIRE_UM)
            loads.append(f"cw_{parent_node} {parent_node} vss {fmt(wire)}f")
    return lines, loads


def unit_sigmas(args, width_fine):
    """Relative sigma of a coarse unit and of a fine unit from the sheet mismatch."""
    coarse = SHEET_MISMATCH_PERCENT_UM / 100.0 / (args.segments * args.width * args.length) ** 0.5
    fine = SHEET_MISMATCH_PERCENT_UM / 100.0 / (width_fine * args.length) ** 0.5
    return coarse, fine


def netlist(args):
    coarse_ohms = args.segments * rppd_ohms(args.width, args.length)
    width_fine = fine_width(args.width, args.length, args.segments)
    ratio = coarse_ohms / rppd_ohms(width_fine, args.length)
    widths = args.switch_widths
    current_ua = 1e6 * REFERENCE_VOLTS / (coarse_ohms * (COARSE_UNITS + FINE_UNITS / FINE_PER_COARSE))
    coarse_sigma, _ = unit_sigmas(args, width_fine)
    out = [f"* Ramp string and tap trees, generated by cells/ramp_string.py; edit the generator, not this file",
           f"* coarse unit {fmt(coarse_ohms)} ohm, fine unit ratio {ratio:.6f}",
           f".subckt ramp_string {' '.join(PORTS)}",
           "",
           f"* coarse units of {args.segments} segments {fmt(args.width)}u x {fmt(args.length)}u in series, "
           f"for {current_ua:.0f} uA and {100 * coarse_sigma:.3f} % unit mismatch.",
           "* Every device of the string has the same length, so the heads take the same share of every",
           "* unit and the fine-to-coarse ratio holds over the resistor corners and temperature.",
           ]
    for index in range(COARSE_UNITS):
        nodes = [string_node('coarse', index)]
        nodes += [f"coarse{index}_{segment}" for segment in range(1, args.segments)]
        nodes.append(string_node('coarse', index + 1))
        for segment in range(args.segments):
            out.append(f"xrc{index}_{segment} {nodes[segment]} {nodes[segment + 1]} vss "
                       f"rppd w={fmt(args.width)}u l={fmt(args.length)}u")
    out += ["",
            "* fine units, one segment long, with a width solved in the rppd model for exactly 1/31",
            "* of a coarse unit",
            ]
    for index in range(FINE_UNITS):
        out.append(f"xrf{index} {string_node('fine', index)} {string_node('fine', index + 1)} vss "
                   f"rppd w={fmt_grid(width_fine)}u l={fmt(args.length)}u")

    out += ["",
            "* coarse tree; the leaves stay narrow because one select line drives 49 of them across both",
            "* trees. The upper levels are kept moderate too, because a toggling switch there dumps its",
            "* channel charge into a whole subtree, and the string takes several ns to drain it.",
            f"* Switches of bits 0 to 3 that serve levels 0 to 15 alone are {fmt(TOP_HALF_SCALE)} times as wide, because",
            "* near the top of the string they have the least gate drive.",
            f"* Each switch of Gray bits {', '.join(str(bit) for bit in DUMMY_BITS)} (and {', '.join(str(bit) for bit in FINE_DUMMY_BITS)} in the fine tree) has a half-width dummy (xd) with source and drain on",
            "* its child node, gated by the other select line. Without it the select edge kicked the",
            "* child node by about 60 mV before the switch conducted, the tree's output 10 mV past the new",
            "* level, and the fine trip at the carry came one edge late at ss_hot."]
    lines, coarse_loads = tree("ctree", coarse_leaves(), widths, args.switch_length, DUMMY_BITS,
                               TOP_HALF_SCALE)
    out += lines
    out += ["", "* fine tree, sized as the coarse tree"]
    lines, fine_loads = tree("ftree", fine_leaves(), widths, args.switch_length,
                              DUMMY_BITS + FINE_DUMMY_BITS)
    out += lines
    out += ["",
            "* tree select, the widest switches because every code passes one of them",
            mos("xselect_coarse", "sel", "tap6_b", "ctree_root", widths[TREE_BITS], args.switch_length),
            mos("xselect_fine", "sel", "tap6", "ftree_root", widths[TREE_BITS], args.switch_length),
            "",
            "* wire estimates",
            ]
    out += coarse_loads + fine_loads
    out += [f"cw_sel sel vss {fmt(SEL_WIRE_FF)}f",
            f"cw_vreftap vreftap vss {fmt(VREFTAP_WIRE_FF)}f",
            ".ends ramp_string",
            ""]
    return "\n".join(out)


def positive(text):
    try:
        value = float(text)
    except ValueError:
        raise argparse.ArgumentTypeError(f"not a number: {text!r}")
    if not value > 0:
        raise argparse.ArgumentTypeError(f"must be positive: {text!r}")
    return value


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("-o", "--output", default="-", help="netlist file, - for standard output")
    # Segments are short and wide for half the resistance of a square unit at the same area. The
    # rppd units put about 11 pF on the string, and every Gray step kicks all taps through the tree
    # switches; at 114 uA the taps took most of a cycle to recover. The current also flows through
    # the output impedance of the reference at vrt and vrb, about 0.9 LSB of range compression per
    # 100 uA with 5 ohm at each pin, which is a gain error common to coarse and fine levels.
    parser.add_argument("--width", type=positive, default=42.85, help="coarse segment width in um")
    parser.add_argument("--length", type=positive, default=3.5, help="segment length in um")
    parser.add_argument("--segments", type=int, default=6, help="segments in series per coarse unit")
    parser.add_argument("--switch-widths", type=positive, nargs=TREE_BITS + 1,
                        default=[2.0, 3.0, 4.0, 5.0, 5.0, 6.0, 8.0],
                        help="switch width in um for tap bits 0 to 6")
    parser.add_argument("--switch-length", type=positive, default=0.45, help="switch length in um")
    parser.add_argument("--spread", type=int, metavar="DRAWS",
                        help="print the spread of the held levels from unit mismatch over DRAWS draws, "
                             "and write no netlist")
    args = parser.parse_args(argv)
    if args.width < 0.5 or args.length < 0.5:
        parser.error("rppd units need a width and a length of 0.5 um or more")
    if args.switch_length < 0.45:
        parser.error("sg13_hv_nmos needs a length of 0.45 um or more")
    if min(args.switch_widths) < 0.3:
        parser.error("sg13_hv_nmos needs a width of 0.3 um or more")
    if args.segments < 1:
        parser.error("a coarse unit needs one segment or more")
    if args.spread is not None:
        if args.spread < 2:
            parser.error("the spread needs two draws or more")
        coarse_sigma, fine_sigma = unit_sigmas(args, fine_width(args.width, args.length, args.segments))
        mean, sigma, three_sigma = level_spread(coarse_sigma, fine_sigma, args.spread)
        print(f"coarse unit sigma {100 * coarse_sigma:.4f} % ({LSB_PER_COARSE_UNIT * coarse_sigma:.4f} LSB), "
              f"fine unit sigma {100 * fine_sigma:.4f} %")
        print(f"held levels {', '.join(map(str, HELD_LEVELS))} over {args.spread} draws: spread mean "
              f"{mean:.4f} LSB, sigma {sigma:.4f} LSB, mean + 3 sigma {three_sigma:.4f} LSB")
        return 0
    text = netlist(args)
    if args.output == "-":
        sys.stdout.write(text)
    else:
        try:
            with open(args.output, "w") as handle:
                handle.write(text)
        except OSError as error:
            print(f"ramp_string.py: cannot write {args.output}: {error.strerror}", file=sys.stderr)
            return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
