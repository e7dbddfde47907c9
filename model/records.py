#!/usr/bin/env python3
"""Longer records of the column model from parameter files that the model bench wrote: a ramp's
code histogram with the noise on, and a long sine."""

import argparse
import pathlib
import sys

import numpy as np

ROOT = pathlib.Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from measure.linearity import histogram_dnl, read_histogram, sndr_db, worst  # noqa: E402
from measure.readings import MeasureError, read_rows  # noqa: E402
from model.bench import SEED, SOURCES, BenchError, command  # noqa: E402

def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("parameters", nargs="+", type=pathlib.Path,
                        help="parameters.txt of the model bench, one for each corner")
    parser.add_argument("--out", type=pathlib.Path, required=True, help="folder for the records")
    parser.add_argument("--hits", type=int, default=64, help="conversions a code in the histogram")
    parser.add_argument("--samples", type=int, default=16384, help="conversions of the sine")
    parser.add_argument("--cycles", type=int, default=8191, help="sine cycles in the record, odd")
    args = parser.parse_args(argv)
    if args.hits < 1 or args.samples < 64 or args.cycles % 2 == 0 or not 0 < args.cycles < args.samples // 2:
        parser.error("need hits >= 1, 64 samples or more, and an odd number of cycles below half the samples")
    for path in args.parameters:
        if not path.is_file():
            parser.error(f"{path}: no such file")

    args.out = args.out.resolve()
    args.out.mkdir(parents=True, exist_ok=True)
    image = args.out / "model.vvp"
    command(["iverilog", "-g2012", "-o", str(image)] + [str(ROOT / source) for source in SOURCES],
            args.out / "compile.log", args.out)

    print(f"{'parameters':<60} {'hist. DNL':>9} {'SNDR':>7}")
    for index, path in enumerate(args.parameters):
        folder = args.out / f"record_{index}"
        folder.mkdir(exist_ok=True)
        common = ["vvp", "-n", str(image), f"+parameters={path.resolve()}", f"+seed={SEED}"]
        command(common + ["+mode=histogram", f"+hits={args.hits}", f"+out={folder / 'histogram.txt'}"],
                folder / "histogram.log", folder)
        command(common + ["+mode=sine", f"+samples={args.samples}", f"+cycles={args.cycles}", "+amplitude=500",
                          f"+out={folder / 'sine.txt'}"], folder / "sine.log", folder)
        dnl = histogram_dnl(read_histogram(str(folder / "histogram.txt")))
        codes = np.array([row[0] for row in read_rows(str(folder / "sine.txt"), 1, least_rows=args.samples)])
        print(f"{str(path):<60} {worst(dnl):+9.3f} {sndr_db(codes, args.cycles):7.2f}")
    print(f"histogram of {args.hits} hits a code with the noise on (its counting alone gives about "
          f"{1 / np.sqrt(args.hits):.2f} LSB of DNL sigma a code); sine of {args.samples} samples and "
          f"{args.cycles} cycles, 500 LSB amplitude; seed {SEED}")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (BenchError, MeasureError) as error:
        print(f"error: {error}", file=sys.stderr)
        sys.exit(2)
