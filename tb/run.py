#!/usr/bin/env python3
"""Build and check the sequencer: Icarus testbenches around the column model, d_cosim image and
Yosys latch check."""

import argparse
import pathlib
import re
import shutil
import subprocess
import sys

ROOT = pathlib.Path(__file__).resolve().parent.parent
RTL = ROOT / "rtl" / "sequencer.sv"
MODEL = ROOT / "model" / "adc_model.sv"
BENCHES = ("sequencer_tb", "reset_tb")
KNOWN_MISSES = ROOT / "tb" / "known_misses.txt"
BUILD = ROOT / "build" / "rtl"
LOGIC_BUILD = BUILD / "logic"

# Exit codes
FAILED = 1
BROKEN = 2

CASE_LINE = re.compile(r"^(PASS|FAIL) (\S+)( .*)?$")
PLAN_LINE = re.compile(r"^plan (\d+) cases$")
COUNT_LINE = re.compile(r"^(failures|reset_unknowns) = (\d+)$")
COUNTS = ("failures", "reset_unknowns")


class Broken(Exception):
    """The testbench could not be built or run, or printed something unreadable."""


def run(command, log):
    tool = shutil.which(command[0])
    if tool is None:
        raise Broken(f"{command[0]} is not on PATH")
    result = subprocess.run(command, cwd=ROOT, capture_output=True, text=True)
    log.write_text(result.stdout + result.stderr)
    if result.returncode != 0:
        sys.stderr.write(result.stdout + result.stderr)
        raise Broken(f"{' '.join(command)} exited with {result.returncode}, see {log.relative_to(ROOT)}")
    return result.stdout


def build_cosim():
    """Compile the sequencer alone; benches/sequencer_cosim.inc loads this image."""
    BUILD.mkdir(parents=True, exist_ok=True)
    image = BUILD / "sequencer.vvp"
    run(["iverilog", "-g2012", "-Wall", "-o", str(image), str(RTL)], BUILD / "sequencer.compile.log")
    print(f"built {image.relative_to(ROOT)}")


def read_known_misses():
    if not KNOWN_MISSES.exists():
        raise Broken(f"{KNOWN_MISSES.relative_to(ROOT)} is missing")
    misses = {}
    for number, line in enumerate(KNOWN_MISSES.read_text().splitlines(), 1):
        line = line.strip()
        if not line or line.startswith("#"):
            continue
        name, _, reason = line.partition(" ")
        if not reason.strip():
            raise Broken(f"{KNOWN_MISSES.relative_to(ROOT)}:{number}: a known miss needs a reason")
        misses[name] = reason.strip()
    return misses


def parse(output):
    """Return (cases, counts) from a testbench output, or raise Broken."""
    planned = None
    cases = {}
    counts = {}
    for line in output.splitlines():
        if match := PLAN_LINE.match(line):
            if planned is not None:
                raise Broken("the testbench printed two plan lines")
            planned = int(match.group(1))
        elif match := CASE_LINE.match(line):
            verdict, name = match.group(1), match.group(2)
            if name in cases:
                raise Broken(f"case {name} reported twice")
            cases[name] = verdict
        elif match := COUNT_LINE.match(line):
            if match.group(1) in counts:
                raise Broken(f"the testbench printed '{match.group(1)} = N' twice")
            counts[match.group(1)] = int(match.group(2))
        elif line.startswith(("PASS", "FAIL")):
            raise Broken(f"unreadable case line: {line!r}")
        elif line.startswith(("plan", *COUNTS)):
            raise Broken(f"unreadable line: {line!r}")
        elif line.startswith(("ERROR", "FATAL")):
            raise Broken(f"the simulation stopped on an error: {line!r}")
    if planned is None:
        raise Broken("the testbench printed no plan line")
    if len(cases) != planned:
        raise Broken(f"the testbench planned {planned} cases and reported {len(cases)}")
    for name in COUNTS:
        if name not in counts:
            raise Broken(f"the testbench printed no '{name} = N' line")
    failed = sum(1 for verdict in cases.values() if verdict == "FAIL")
    if counts["failures"] != failed:
        raise Broken(f"the failures line says {counts['failures']} but {failed} cases failed")
    return cases, counts


def run_bench(bench, folder):
    """Compile one testbench with the model and the sequencer, run it, return its output."""
    folder.mkdir(parents=True, exist_ok=True)
    image = folder / f"{bench}.vvp"
    sources = [ROOT / "tb" / f"{bench}.sv", MODEL, RTL]
    for source in sources:
        if not source.exists():
            raise Broken(f"{source.relative_to(ROOT)} is missing")
    run(["iverilog", "-g2012", "-Wall", "-s", bench, "-o", str(image), *map(str, sources)],
        folder / f"{bench}.compile.log")
    return run(["vvp", "-n", str(image)], folder / f"{bench}.log")


def run_benches(folder, echo):
    """Run every testbench and return the cases and the counts of all of them together."""
    cases = {}
    counts = dict.fromkeys(COUNTS, 0)
    for bench in BENCHES:
        output = run_bench(bench, folder)
        if echo:
            sys.stdout.write(output)
        try:
            bench_cases, bench_counts = parse(output)
        except Broken as error:
            raise Broken(f"{bench}: {error}") from None
        for name, verdict in bench_cases.items():
            if name in cases:
                raise Broken(f"case {name} is reported by two testbenches")
            cases[name] = verdict
        for name in COUNTS:
            counts[name] += bench_counts[name]
    return cases, counts


def note_misses(cases, misses):
    for name in misses:
        if name not in cases:
            print(f"note: known miss {name} is not a case of the testbenches")
        elif cases[name] == "PASS":
            print(f"note: known miss {name} passes now")


def test():
    misses = read_known_misses()
    build_cosim()
    cases, counts = run_benches(BUILD, echo=True)

    unexpected = [name for name, verdict in cases.items() if verdict == "FAIL" and name not in misses]
    note_misses(cases, misses)
    listed = sum(1 for name, verdict in cases.items() if verdict == "FAIL" and name in misses)
    print(f"summary: {len(cases)} cases, {counts['failures']} failed, {listed} of them known misses")
    if unexpected:
        print("unlisted failures: " + " ".join(unexpected))
        return FAILED
    return 0


def logic():
    """Both testbenches for the sign-off, which prints one verdict a case and then the two figures.

    Failed cases are counted whether they are known misses or not, and the exit status is 0
    whenever both testbenches ran and were read. The figures are the sums over both benches."""
    misses = read_known_misses()
    cases, counts = run_benches(LOGIC_BUILD, echo=False)
    for name, verdict in cases.items():
        print(f"{verdict} {name}" + (" (known miss)" if verdict == "FAIL" and name in misses else ""))
    note_misses(cases, misses)
    print(f"logs in {LOGIC_BUILD.relative_to(ROOT)}")
    print(f"failures = {counts['failures']}")
    print(f"reset_unknowns = {counts['reset_unknowns']}")
    return 0


def synth():
    """Synthesise with Yosys and refuse any latch."""
    BUILD.mkdir(parents=True, exist_ok=True)
    latches = "t:$_DLATCH* t:$_SR_* t:$dlatch t:$adlatch t:$dlatchsr t:$sr"
    script = f"read_slang {RTL}; synth -top sequencer; select -assert-none {latches}"
    output = run(["yosys", "-p", script], BUILD / "synth.log")
    statistics = output.rpartition("Printing statistics")[2]
    cells = re.findall(r"^\s+(\d+)\s+\$_(\w+)_\s*$", statistics, re.MULTILINE)
    if not cells:
        raise Broken("no cell statistics in the Yosys log")
    flops = sum(int(count) for count, kind in cells if kind.startswith(("DFF", "SDFF", "DFFE")))
    print(f"synthesis: {flops} flip-flops, no latches (log in {(BUILD / 'synth.log').relative_to(ROOT)})")
    return 0


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("step", nargs="?", default="test", choices=["test", "build", "synth", "logic"],
                        help="test (default) builds and runs the testbenches; build makes the "
                             "d_cosim image only; synth checks synthesis for latches; logic runs "
                             "the testbenches for the sign-off and prints its two figures")
    step = parser.parse_args().step
    try:
        if step == "build":
            build_cosim()
            return 0
        if step == "synth":
            return synth()
        if step == "logic":
            return logic()
        return test()
    except Broken as error:
        print(f"error: {error}", file=sys.stderr)
        return BROKEN


if __name__ == "__main__":
    sys.exit(main())
