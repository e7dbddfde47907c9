#!/usr/bin/env python3
"""Draw the datasheet's curves from the model bench's records of a signoff run."""

import argparse
import pathlib
import sys

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import numpy as np  # noqa: E402

ROOT = pathlib.Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from measure.linearity import linearity, read_transitions  # noqa: E402
from measure.readings import LSB, MeasureError, read_rows  # noqa: E402

CORNERS = ("tt", "ss_cold", "ss_hot", "ff_hot")
SIZE = (5.0, 3.0)
DPI = 100


def read_parameters(path):
    """name -> list of values by index, from the model bench's parameter file."""
    if not path.is_file():
        raise MeasureError(f"{path}: no such file")
    values = {}
    for number, line in enumerate(path.read_text().splitlines(), 1):
        if not line.strip() or line.startswith("#"):
            continue
        fields = line.split()
        if len(fields) != 3:
            raise MeasureError(f"{path}:{number}: expected 'name index value'")
        name, index, value = fields[0], int(fields[1]), float(fields[2])
        values.setdefault(name, {})[index] = value
    return {name: [entries[index] for index in sorted(entries)] for name, entries in values.items()}


def save(figure, path):
    figure.tight_layout()
    figure.savefig(path, dpi=DPI)
    plt.close(figure)
    print(f"wrote {path}")


def linearity_plot(folder, out, source):
    dnl, inl, _ = linearity(read_transitions(str(folder / "transitions.txt")))
    figure, (upper, lower) = plt.subplots(2, 1, figsize=(SIZE[0], SIZE[1] * 1.3), sharex=True)
    upper.plot(np.arange(1, 1023), dnl, linewidth=0.6)
    upper.set_ylabel("DNL (LSB)")
    lower.plot(np.arange(1, 1024), inl, linewidth=0.6)
    lower.set_ylabel("INL (LSB)")
    lower.set_xlabel("code")
    upper.set_title(f"Model at tt, noise off\n{source}", fontsize=8)
    for axis in (upper, lower):
        axis.grid(alpha=0.3)
    save(figure, out / "linearity.png")


def spectrum_plot(folder, out, cycles, source):
    codes = np.array([row[0] for row in read_rows(str(folder / "sine.txt"), 1, least_rows=64)])
    power = np.abs(np.fft.rfft(codes - np.mean(codes))) ** 2
    power_db = 10 * np.log10(power / power[cycles] + 1e-30)
    frequency = np.arange(len(power)) / len(codes) * 390.625
    figure, axis = plt.subplots(figsize=SIZE)
    axis.plot(frequency[1:], power_db[1:], linewidth=0.5)
    axis.set_xlabel("frequency (kHz), 390.625 kS/s")
    axis.set_ylabel("dB against the tone")
    axis.set_ylim(-130, 5)
    axis.set_title(f"Model at tt, {len(codes)} codes of a 500 LSB sine, noise on\n{source}", fontsize=8)
    axis.grid(alpha=0.3)
    save(figure, out / "spectrum.png")


def held_plot(run, out, source):
    figure, axis = plt.subplots(figsize=SIZE)
    levels = np.arange(32)
    for corner in CORNERS:
        parameters = read_parameters(run / corner / "parameters.txt")
        held = np.array(parameters["coarse_level_v"]) + np.interp(levels, parameters["hold_level"],
                                                                   parameters["hold_error_v"])
        error = (held - (1.5 - (levels + 1) * 32 * LSB)) / LSB
        axis.plot(levels, error - np.mean(error), marker=".", linewidth=0.8, label=corner)
    axis.set_xlabel("coarse level")
    axis.set_ylabel("held level less its mean (LSB)")
    axis.set_title(f"Level held on CH against the ideal tap, without string mismatch\n{source}", fontsize=8)
    axis.legend(fontsize=8)
    axis.grid(alpha=0.3)
    save(figure, out / "held_level.png")


def settling_plot(run, out, source):
    figure, axis = plt.subplots(figsize=SIZE)
    time_ns = np.linspace(0, 30, 601)
    for corner in CORNERS:
        parameters = read_parameters(run / corner / "parameters.txt")
        delay = parameters["tap_delay_s"][0] * 1e9
        tau = parameters["bus_tau_s"][0] * 1e9
        step = np.where(time_ns > delay, 1 - np.exp(-(time_ns - delay) / tau), 0.0)
        axis.plot(time_ns, 32 * (1 - step), linewidth=0.8, label=f"{corner}: {delay:.1f} ns + {tau:.2f} ns")
    axis.axhline(0.5, color="grey", linewidth=0.6, linestyle="--")
    axis.set_yscale("log")
    axis.set_ylim(0.05, 40)
    axis.set_xlabel("time from the clock edge (ns)")
    axis.set_ylabel("VCOMP from its level (LSB)")
    axis.set_title(f"Coarse step of 32 LSB at VCOMP, first-order fit\n{source}", fontsize=8)
    axis.legend(fontsize=7)
    axis.grid(alpha=0.3, which="both")
    save(figure, out / "settling.png")


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("run", type=pathlib.Path,
                        help="the model bench's folders of one run, holding tt, ss_cold, ss_hot and ff_hot")
    parser.add_argument("--source", required=True, help="the run to name on every plot")
    parser.add_argument("--cycles", type=int, default=1021, help="cycles of the bench's sine")
    parser.add_argument("--out", type=pathlib.Path, default=ROOT / "doc" / "plots")
    args = parser.parse_args(argv)
    for corner in CORNERS:
        if not (args.run / corner).is_dir():
            parser.error(f"{args.run / corner}: no such folder")
    args.out.mkdir(parents=True, exist_ok=True)
    linearity_plot(args.run / "tt", args.out, args.source)
    spectrum_plot(args.run / "tt", args.out, args.cycles, args.source)
    held_plot(args.run, args.out, args.source)
    settling_plot(args.run, args.out, args.source)
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (MeasureError, KeyError) as error:
        print(f"error: {error}", file=sys.stderr)
        sys.exit(2)
