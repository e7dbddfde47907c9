#!/usr/bin/env python3
"""Model bench at one corner: block parameters, the model's records in Icarus, and the boundary
conversions on transistors at the same inputs."""

import os
import pathlib
import re
import shutil
import subprocess
import sys

ROOT = pathlib.Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from measure.boundary import read_conversions as read_records, resolved_inputs  # noqa: E402
from measure.linearity import linearity, read_transitions, sndr_db, worst  # noqa: E402
from measure.readings import MeasureError, read_rows  # noqa: E402
from model.characterise import compose_deck  # noqa: E402

# The conversion bench's boundary inputs (top boundary, 12 LSB apart), without its mid-scale one
BOUNDARY_INPUTS = (980.5, 992.5, 1004.5)

# String draw and noise
SEED = 1

# Coherent sine near half the sample rate about mid-span, 12 LSB inside each end of the span so
# that a column offset of that size does not clip it (-0.2 dB of full scale)
SINE_SAMPLES = 2048
SINE_CYCLES = 1021
SINE_AMPLITUDE_LSB = 500.0

SOURCES = ["model/model_tb.sv", "model/adc_model.sv", "rtl/sequencer.sv"]

ROOT_PATH = re.compile(r"\$ROOT/([^\s\"\]]+)")


class BenchError(Exception):
    pass


def command(arguments, log, folder):
    result = subprocess.run(arguments, cwd=folder, capture_output=True, text=True)
    log.write_text(result.stdout + result.stderr)
    if result.returncode != 0 or "FATAL" in result.stdout + result.stderr:
        raise BenchError(f"{' '.join(str(a) for a in arguments)} failed, see {log}:\n"
                         + (result.stdout + result.stderr)[-2000:])
    return result.stdout


def start_transistor_run(folder):
    """The boundary conversions of the whole circuit, started in the background."""
    overrides = {"conversions": len(BOUNDARY_INPUTS)}
    overrides.update({f"x{index}": value for index, value in enumerate(BOUNDARY_INPUTS)})
    text = compose_deck(ROOT / "benches" / "conversion.sp", overrides)
    (folder / "boundary.sp").write_text(inline_root_includes(text, folder))
    log = open(folder / "boundary.log", "w")
    return subprocess.Popen(["ngspice", "-b", "boundary.sp"], cwd=folder, stdout=log, stderr=subprocess.STDOUT)


def inline_root_includes(text, folder):
    """Included project files that name $ROOT (the d_cosim image's path) are inlined, and each file
    under $ROOT that they name is copied into FOLDER and named there, as signoff does for its own
    decks. ngspice lowercases the path in a d_cosim model line, so a path with capitals would not
    be found."""
    lines = []
    for line in text.splitlines():
        fields = line.split()
        if len(fields) == 2 and fields[0].lower() == ".include":
            path = pathlib.Path(fields[1])
            if path.is_relative_to(ROOT) and "$ROOT" in path.read_text():
                lines.append(ROOT_PATH.sub(lambda match: local_copy(match.group(1), folder), path.read_text()))
                continue
        lines.append(line)
    return "\n".join(lines) + "\n"


def local_copy(relative, folder):
    source = ROOT / relative
    if not source.is_file():
        raise BenchError(f"{source} is missing; run make rtl first")
    target = folder / source.name.lower()
    shutil.copyfile(source, target)
    return f"./{target.name}"


def finish_transistor_run(process, folder):
    if process.wait() != 0:
        tail = (folder / "boundary.log").read_text()[-2000:]
        raise BenchError(f"the transistor run of the boundary conversions failed, see {folder / 'boundary.log'}:\n{tail}")
    return read_conversions(folder)


def read_conversions(folder):
    conversions = read_records(str(folder))
    if len(conversions) != len(BOUNDARY_INPUTS):
        raise BenchError(f"{folder}: {len(conversions)} conversions, expected {len(BOUNDARY_INPUTS)}")
    return conversions


def run_model(image, folder, parameters, mode, *plusargs):
    arguments = ["vvp", "-n", str(image), f"+parameters={parameters}", f"+mode={mode}",
                 f"+seed={SEED}", *plusargs]
    return command(arguments, folder / f"model_{mode}.log", folder)


def main():
    for name in ("SIGNOFF_DIR", "SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_CORNER"):
        if not os.environ.get(name):
            raise BenchError(f"{name} is not set; the bench runs under signoff")
    folder = pathlib.Path(os.environ["SIGNOFF_DIR"])

    # transistors, alongside the block simulations
    transistor_folder = folder / "transistor"
    transistor_folder.mkdir(exist_ok=True)
    transistors = start_transistor_run(transistor_folder)
    try:
        records(folder, transistors, transistor_folder)
    finally:
        if transistors.poll() is None:
            transistors.terminate()
            transistors.wait()


def records(folder, transistors, transistor_folder):
    parameters = folder / "parameters.txt"
    command([sys.executable, str(ROOT / "model" / "characterise.py"), "--out", str(parameters)],
            folder / "characterise.log", folder)

    image = folder / "model.vvp"
    command(["iverilog", "-g2012", "-o", str(image)] + [str(ROOT / source) for source in SOURCES],
            folder / "model_compile.log", folder)

    # static linearity from transition levels, noise off
    run_model(image, folder, parameters, "transitions", f"+out={folder / 'transitions.txt'}")
    dnl, inl, missing = linearity(read_transitions(str(folder / "transitions.txt")))

    # a sine with the noise on
    run_model(image, folder, parameters, "sine", f"+out={folder / 'sine.txt'}", f"+samples={SINE_SAMPLES}",
          f"+cycles={SINE_CYCLES}", f"+amplitude={SINE_AMPLITUDE_LSB}")
    codes = [row[0] for row in read_rows(str(folder / "sine.txt"), 1, least_rows=SINE_SAMPLES)]
    sndr = sndr_db(codes, SINE_CYCLES)

    # the transistors' inputs through the model, noise off
    measured = finish_transistor_run(transistors, transistor_folder)
    model_folder = folder / "model_boundary"
    model_folder.mkdir(exist_ok=True)
    (model_folder / "inputs.txt").write_text("".join(f"{conversion[0]:.4f}\n" for conversion in measured))
    run_model(image, folder, parameters, "inputs", f"+inputs={model_folder / 'inputs.txt'}", f"+out={model_folder}")
    modelled = read_conversions(model_folder)

    transistor_inputs, transistor_threshold, _ = resolved_inputs(measured)
    model_inputs, model_threshold, _ = resolved_inputs(modelled)
    differences = []
    print("boundary conversions: x, code and resolved input on transistors, then on the model")
    for conversion, own, (resolved, _, _), (model_resolved, _, _) in zip(measured, modelled, transistor_inputs,
                                                                        model_inputs):
        differences.append(model_resolved - resolved)
        print(f"  x {conversion[0]:9.3f}  code {int(conversion[1]):4d}  {resolved:9.3f}   "
              f"code {int(own[1]):4d}  {model_resolved:9.3f}")
    print(f"comparator threshold from the trips: {transistor_threshold * 1e3:.3f} mV on transistors, "
          f"{model_threshold * 1e3:.3f} mV on the model (gate and ramp referred)")

    worst_dnl = worst(dnl)
    worst_inl = worst(inl)
    print(f"DNL {worst_dnl:+.3f} LSB at code {int(abs(dnl).argmax()) + 1}, INL {worst_inl:+.3f} LSB at code "
          f"{int(abs(inl).argmax()) + 1}, against the end-point line through the first and last transitions")
    print(f"dnl_lsb = {abs(worst_dnl):.4f}")
    print(f"missing_codes = {len(missing)}")
    print(f"inl_lsb = {abs(worst_inl):.4f}")
    print(f"sndr_db = {sndr:.3f}")
    print(f"agreement_lsb = {max(abs(value) for value in differences):.4f}")


if __name__ == "__main__":
    try:
        main()
    except (BenchError, MeasureError) as error:
        print(f"error: {error}", file=sys.stderr)
        sys.exit(1)
