#!/usr/bin/env python3
"""Block simulations for the column model, and the parameter file derived from them."""

import argparse
import concurrent.futures
import math
import os
import re
import subprocess
import sys
import threading

import numpy as np

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))

LSB = 1.0 / 1024
COARSE_STEP = 1.0 / 32
IDEAL_GAMMA = 31.0 / 32
PARK_LEVEL = 1.5
AZ_LEVEL = 1.03125
VREF_LEVEL = 1.46875
AZ_TAP = 14
HELD_LEVELS = (0, 7, 16, 24, 31)
SAMPLER_INPUTS = tuple(1.0 + 0.125 * index for index in range(9))
COMPARATOR_LEVELS = (0, 15, 31)
OVERDRIVES = (0.25e-3, 0.5e-3, 1e-3, 2e-3, 4e-3, 8e-3)
FINE_LEVELS = 64
PARKING_POINT = 96

# Comparator trip search: two falling ramps about the nominal trip, the second at a quarter of
# the slope of the first, and a wide fast pair first if those miss. A falling ramp's lag grows
# about as its slope to the power 0.6 (0.52 at ss_cold, 0.63 at tt, against steps held 300 ns
# that bracket the static trip to 0.1 mV at mid-scale), which extrapolates the trip to zero slope.
OFFSET_SEARCH = {"center": 0.0, "span": 3e-3, "slope": 12.5e-6 / 1e-9, "ratio": 4.0}
OFFSET_WIDE = {"center": 0.0, "span": 25e-3, "slope": 0.1e-3 / 1e-9, "ratio": 4.0}
LAG_EXPONENT = 0.6
DELAY_WINDOW = 60e-9
DELAY_WINDOW_LONG = 200e-9

# Between the fine table's steps the comparator must let go of a trip of up to 8 mV and settle one
# LSB above its threshold, as it sits before a fine trip. At ss_cold and ss_hot 20 ns left it
# still tripped.
FINE_RECOVERY = 200e-9

MAX_PARALLEL = 2

SUFFIXES = {"t": 1e12, "g": 1e9, "meg": 1e6, "k": 1e3, "m": 1e-3, "u": 1e-6, "n": 1e-9,
            "p": 1e-12, "f": 1e-15}

# failure lines of ngspice and of the decks' own checks
FAILURE = re.compile(r"^\s*error\b|\berror\s*(:|on line)|\baborted\b|timestep too small"
                     r"|unknown subckt|unknown model", re.IGNORECASE)
VALUE = re.compile(r"^\s*([A-Za-z_][A-Za-z0-9_]*)\s*=\s*([-+0-9.eE]+|nan|inf|-inf)\s*$", re.IGNORECASE)

CPU_SECONDS = {}
_cpu_lock = threading.Lock()


class CharacteriseError(Exception):
    pass


class DeckError(CharacteriseError):
    pass


def spice_number(text):
    """A SPICE number with an optional scale suffix (42.85u, 5p, 1meg)."""
    match = re.fullmatch(r"([-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?)(meg|[tgkmunpf])?[a-z]*",
                         text.strip().lower())
    if not match:
        raise CharacteriseError(f"not a SPICE number: {text!r}")
    return float(match.group(1)) * SUFFIXES.get(match.group(2), 1.0)


# Deck composition and running

def subckt_names(text):
    return {match.group(1).lower() for match in re.finditer(r"^\s*\.subckt\s+(\S+)", text,
                                                             re.IGNORECASE | re.MULTILINE)}


def _read(path, what):
    try:
        with open(path) as handle:
            return handle.read()
    except OSError as error:
        raise CharacteriseError(f"cannot read {what} {path}: {error.strerror}") from None


def compose_deck(template_path, overrides, header=None, netlist=None, root=ROOT):
    """Deck text from a template: its title line, the header and netlist includes, then its body.

    An include of a project file whose subcircuits all come with the netlist is dropped, other
    project includes get absolute paths, $ROOT stands for the project's root, and OVERRIDES (a
    mapping or pairs of name and value) become .param lines just before .end.
    """
    header = header or os.environ.get("SIGNOFF_HEADER")
    netlist = netlist or os.environ.get("SIGNOFF_NETLIST")
    if not header or not netlist:
        raise CharacteriseError("SIGNOFF_HEADER and SIGNOFF_NETLIST must name signoff's header and netlist")
    for path, what in ((header, "header"), (netlist, "netlist")):
        if not os.path.isfile(path):
            raise CharacteriseError(f"no {what} file {path}")
    provided = subckt_names(_read(netlist, "netlist"))

    lines = _read(template_path, "template").replace("$ROOT", root).splitlines()
    if not lines or lines[0].lstrip().startswith("."):
        raise CharacteriseError(f"{template_path}: the first line must be the deck's title")
    body = []
    for line in lines[1:]:
        match = re.match(r"^\s*\.include\s+(\S+)\s*$", line, re.IGNORECASE)
        if match:
            target = match.group(1).strip("'\"")
            path = target if os.path.isabs(target) else os.path.join(root, target)
            if os.path.abspath(path).startswith(os.path.abspath(root) + os.sep):
                if not os.path.isfile(path):
                    raise CharacteriseError(f"{template_path}: included file {target} does not exist")
                defined = subckt_names(_read(path, "include"))
                if defined and defined <= provided:
                    continue
                line = f".include {os.path.abspath(path)}"
        body.append(line)

    ends = [index for index, line in enumerate(body) if line.strip().lower() == ".end"]
    if not ends:
        raise CharacteriseError(f"{template_path}: no .end line")
    items = overrides.items() if hasattr(overrides, "items") else overrides
    params = []
    for name, value in items:
        if not re.fullmatch(r"[A-Za-z_][A-Za-z0-9_]*", str(name)):
            raise CharacteriseError(f"bad parameter name {name!r}")
        if isinstance(value, (int, float)):
            if not math.isfinite(value):
                raise CharacteriseError(f"parameter {name} is not finite: {value}")
            value = repr(float(value))
        params.append(f".param {name}={value}")
    body[ends[-1]:ends[-1]] = params
    return "\n".join([lines[0], f".include {header}", f".include {netlist}"] + body) + "\n"


def check_log(log, name):
    """Raise DeckError at the first line of LOG that says the run failed."""
    for line in log.splitlines():
        if FAILURE.search(line):
            raise DeckError(f"deck {name}: {line.strip()}")


def run_deck(text, name, folder):
    """Write TEXT to FOLDER/NAME.sp, run ngspice -b on it there and return its log.

    The log is also kept as FOLDER/NAME.log. A non-zero exit or an error line raises DeckError.
    """
    os.makedirs(folder, exist_ok=True)
    deck = os.path.join(folder, f"{name}.sp")
    log_path = os.path.join(folder, f"{name}.log")
    with open(deck, "w") as handle:
        handle.write(text)
    environment = dict(os.environ, OMP_NUM_THREADS="1")
    try:
        with open(log_path, "w") as log_file:
            process = subprocess.Popen(["ngspice", "-b", f"{name}.sp"], cwd=folder, stdout=log_file,
                                       stderr=subprocess.STDOUT, stdin=subprocess.DEVNULL, env=environment)
            _, status, usage = os.wait4(process.pid, 0)
            process.returncode = os.waitstatus_to_exitcode(status)
    except FileNotFoundError:
        raise DeckError("ngspice is not on the PATH") from None
    with _cpu_lock:
        CPU_SECONDS[name] = usage.ru_utime + usage.ru_stime
    log = _read(log_path, "log")
    if process.returncode != 0:
        raise DeckError(f"deck {name}: ngspice exited with {process.returncode}, see {log_path}")
    check_log(log, name)
    return log


def parse_values(log):
    """Every 'name = number' line of LOG; a name printed twice keeps its last value."""
    values = {}
    for line in log.splitlines():
        match = VALUE.match(line)
        if match:
            values[match.group(1).lower()] = float(match.group(2))
    return values


def need(values, names, deck):
    """The values of NAMES, each finite; a missing one is an error that names the deck."""
    out = []
    for name in names:
        if name not in values:
            raise CharacteriseError(f"deck {deck} printed no {name}")
        if not math.isfinite(values[name]):
            raise CharacteriseError(f"deck {deck} printed {name} = {values[name]}")
        out.append(values[name])
    return out


def read_waveform(path):
    """Time and value columns of an ngspice wrdata file."""
    if not os.path.isfile(path):
        raise CharacteriseError(f"no waveform file {path}")
    try:
        data = np.loadtxt(path, ndmin=2)
    except ValueError as error:
        raise CharacteriseError(f"{path}: {error}") from None
    if data.shape[1] != 2 or data.shape[0] < 10:
        raise CharacteriseError(f"{path}: expected two columns of at least 10 rows, got {data.shape}")
    if not np.all(np.isfinite(data)) or np.any(np.diff(data[:, 0]) <= 0):
        raise CharacteriseError(f"{path}: times not increasing or values not finite")
    return data[:, 0], data[:, 1]


# Derivations

def ideal_coarse(level):
    return PARK_LEVEL - (level + 1) * COARSE_STEP


def ideal_fine(level):
    return VREF_LEVEL + (47 - level) * LSB / IDEAL_GAMMA


def bus_levels(values):
    """Levels from the sweep of every tap code: VREF, auto-zero, parking, coarse and fine."""
    points = need(values, [f"bus_{point}" for point in range(PARKING_POINT + 1)], "levels")
    (vref,) = need(values, ["vref_az"], "levels")
    return {"vref_v": vref, "az_level_v": points[AZ_TAP], "park_level_v": points[PARKING_POINT],
            "coarse_level_v": points[:32], "fine_level_v": points[32:32 + FINE_LEVELS]}


def slice_gamma(values):
    vcomp_first, b_first, vcomp_second, b_second = need(
        values, ["vcomp_first", "b_first", "vcomp_second", "b_second"], "gamma")
    step = b_second - b_first
    if abs(step + 32 * LSB / IDEAL_GAMMA) > 2e-3:
        raise CharacteriseError(f"deck gamma: B stepped by {step * 1e3:.3f} mV, not with the bus")
    return (vcomp_second - vcomp_first) / step


def hold_error(values, level, coarse_levels):
    """VCOMP held before SADC1 opens, minus the DC coarse level; the switch states are checked."""
    held, b_read, vref_read, vcomp_open, bus_open = need(
        values, [f"{name}_{level}" for name in ("held", "b_read", "vref_read", "vcomp_open", "bus_open")], "hold")
    if abs(vcomp_open - bus_open) > 10e-3:
        raise CharacteriseError(f"deck hold: VCOMP is {vcomp_open - bus_open:+.4f} V off the bus "
                                f"before FBSW opens at level {level}")
    if abs(b_read - vref_read) > 10e-3:
        raise CharacteriseError(f"deck hold: B is {b_read - vref_read:+.4f} V off VREF "
                                f"before SADC1 opens at level {level}")
    if abs(bus_open - coarse_levels[level]) > COARSE_STEP / 2:
        raise CharacteriseError(f"deck hold: the bus is at {bus_open:.5f} V, not on level {level}, when FBSW opens")
    return held - coarse_levels[level]


def _crossing(times, values, index, level):
    """Time where VALUES crosses LEVEL between samples INDEX - 1 and INDEX."""
    t0, t1 = times[index - 1], times[index]
    v0, v1 = values[index - 1], values[index]
    if v1 == v0:
        return t1
    return t0 + (level - v0) * (t1 - t0) / (v1 - v0)


def first_order_fit(times, volts, edge, final, settle_band=0.5 * LSB, end=None):
    """Delay and time constant of a step, VCOMP(t) = final + (start - final) exp(-(t - edge - delay)/tau).

    START is the value at EDGE. The fit passes through the 10 % point and the last entry into
    the band of SETTLE_BAND about FINAL, up to END. Returns (delay, tau, settled_at).
    """
    times = np.asarray(times, dtype=float)
    volts = np.asarray(volts, dtype=float)
    if end is None:
        end = times[-1]
    if not times[0] < edge < end <= times[-1]:
        raise CharacteriseError(f"step edge {edge:.4g} s is not inside the waveform before {end:.4g} s")
    start = float(np.interp(edge, times, volts))
    step = final - start
    if abs(step) <= 2 * settle_band:
        raise CharacteriseError(f"step of {step * 1e3:.3f} mV is too small to fit")
    window = (times >= edge) & (times <= end)
    t = np.concatenate(([edge], times[window]))
    fraction = (np.concatenate(([start], volts[window])) - start) / step
    beyond = np.nonzero(fraction >= 0.1)[0]
    if len(beyond) == 0:
        raise CharacteriseError("the step never reaches 10 % of its size")
    ten = _crossing(t, fraction, beyond[0], 0.1)
    error = np.abs(fraction - 1.0) * abs(step)
    outside = np.nonzero(error > settle_band)[0]
    last = outside[-1]
    if last == len(t) - 1:
        raise CharacteriseError(f"the step does not settle within {settle_band * 1e3:.3f} mV by {end:.4g} s")
    settled = _crossing(t, error, last + 1, settle_band)
    folds = math.log(abs(step) / settle_band) - math.log(1 / 0.9)
    tau = (settled - ten) / folds
    delay = ten - edge - tau * math.log(1 / 0.9)
    return delay, tau, settled


def sampler_errors(values):
    """Error of each of the nine inputs: V(P) - V(GI) held, minus VIN - V(GI) 1 ns after AZ opens."""
    errors = []
    for index in range(len(SAMPLER_INPUTS)):
        vin, gi, held = need(values, [f"vin_{index}", f"gi_{index}", f"held_{index}"], "sampler")
        if abs(vin - SAMPLER_INPUTS[index]) > 5e-3:
            raise CharacteriseError(f"deck sampler: VIN is {vin:.5f} V at the sampling instant "
                                    f"of input {SAMPLER_INPUTS[index]} V")
        errors.append(held - (vin - gi))
    return errors


def trip_offset(values, vin, vaz, ratio, deck):
    """Static falling trip in d = (VCOMP - az) - (VREF - VIN) for the DC input VIN, from two ramps
    RATIO apart in slope, or None when CMP did not fall on both ramps."""
    (tripped,) = need(values, ["tripped"], deck)
    if tripped < 0.5:
        return None
    vcomp_fast, vref_fast, vcomp_slow, vref_slow = need(
        values, ["vcomp_fast", "vref_fast", "vcomp_slow", "vref_slow"], deck)
    fast = (vcomp_fast - vaz) - (vref_fast - vin)
    slow = (vcomp_slow - vaz) - (vref_slow - vin)
    if slow < fast - 0.05e-3:
        raise CharacteriseError(f"deck {deck}: the slow ramp tripped at {slow * 1e3:.3f} mV, "
                                f"below the fast one at {fast * 1e3:.3f} mV")
    lag = max(slow - fast, 0.0) / (ratio ** LAG_EXPONENT - 1)
    return slow + lag


def comparator_delays(values, deck):
    """Delay at each overdrive, or None for a step that did not trip within its window."""
    delays = []
    for index in range(len(OVERDRIVES)):
        before, rail = need(values, [f"cmp_before_{index}", "logic_rail"], deck)
        if before < 0.9 * rail:
            raise CharacteriseError(f"deck {deck}: CMP is low ({before:.3f} V) before step {index}")
        name = f"delay_{index}"
        delays.append(need(values, [name], deck)[0] if name in values else None)
    return delays


def rppd_mismatch_percent(library_text):
    """smm_rsh of res_rppd in the kit's resistor library: percent sigma of a 1 um2 device."""
    match = re.search(r"^\s*\.model\s+res_rppd\b(.*?)(?=^\s*\.|\Z)", library_text,
                      re.IGNORECASE | re.MULTILINE | re.DOTALL)
    if not match:
        raise CharacteriseError("no .model res_rppd in the resistor library")
    value = re.search(r"\bsmm_rsh\s*=\s*([-+0-9.eE]+)", match.group(1), re.IGNORECASE)
    if not value:
        raise CharacteriseError("res_rppd has no smm_rsh")
    return float(value.group(1))


def string_units(netlist_text):
    """Coarse and fine units of ramp_string as lists of (w, l) in um.

    A coarse unit k is every rppd instance xrc<k>_<segment>, in series; a fine unit k is the one
    instance xrf<k>. These are the names that cells/ramp_string.py gives.
    """
    match = re.search(r"^\s*\.subckt\s+ramp_string\b(.*?)^\s*\.ends", netlist_text,
                      re.IGNORECASE | re.MULTILINE | re.DOTALL)
    if not match:
        raise CharacteriseError("the netlist has no ramp_string subcircuit")
    coarse, fine = {}, {}
    for line in match.group(1).splitlines():
        fields = line.split()
        if len(fields) < 5 or fields[4].lower() != "rppd":
            continue
        name = fields[0].lower()
        sizes = dict(field.lower().split("=", 1) for field in fields[5:] if "=" in field)
        if "w" not in sizes or "l" not in sizes:
            raise CharacteriseError(f"ramp_string: {fields[0]} has no w and l")
        size = (spice_number(sizes["w"]) * 1e6, spice_number(sizes["l"]) * 1e6)
        coarse_name = re.fullmatch(r"xrc(\d+)_(\d+)", name)
        fine_name = re.fullmatch(r"xrf(\d+)", name)
        if coarse_name:
            coarse.setdefault(int(coarse_name.group(1)), []).append(size)
        elif fine_name:
            fine.setdefault(int(fine_name.group(1)), []).append(size)
    if not coarse or not fine:
        raise CharacteriseError(f"ramp_string: found {len(coarse)} coarse and {len(fine)} fine units")
    return [coarse[key] for key in sorted(coarse)], [fine[key] for key in sorted(fine)]


def unit_sigma(devices, percent_um):
    """Relative sigma of devices in series, each with PERCENT_UM / sqrt(area) of sheet mismatch."""
    resistances = [length / width for width, length in devices]
    sigmas = [percent_um / 100.0 / math.sqrt(width * length) for width, length in devices]
    spread = math.sqrt(sum((r * s) ** 2 for r, s in zip(resistances, sigmas)))
    return spread / sum(resistances)


def string_sigmas(netlist_text, library_text):
    """Largest relative sigma of a coarse unit and of a fine unit."""
    percent_um = rppd_mismatch_percent(library_text)
    coarse, fine = string_units(netlist_text)
    return (max(unit_sigma(unit, percent_um) for unit in coarse),
            max(unit_sigma(unit, percent_um) for unit in fine))


# Parameter ranges

def parameter_ranges():
    """(low, high) of each parameter and index: broad, physical bounds."""
    half = COARSE_STEP / 2
    ranges = {
        "vref_v": [(VREF_LEVEL - half, VREF_LEVEL + half)],
        "az_level_v": [(AZ_LEVEL - half, AZ_LEVEL + half)],
        "park_level_v": [(PARK_LEVEL - half, PARK_LEVEL + half)],
        "coarse_level_v": [(ideal_coarse(level) - half, ideal_coarse(level) + half) for level in range(32)],
        "fine_level_v": [(ideal_fine(level) - half, ideal_fine(level) + half) for level in range(FINE_LEVELS)],
        "gamma": [(0.8, 1.0)],
        "hold_level": [(level, level) for level in HELD_LEVELS],
        "hold_error_v": [(-half, half)] * len(HELD_LEVELS),
        "sampler_vin_v": [(vin, vin) for vin in SAMPLER_INPUTS],
        "sampler_error_v": [(-20e-3, 20e-3)] * len(SAMPLER_INPUTS),
        "comparator_vin_v": [(comparator_input(level), comparator_input(level)) for level in COMPARATOR_LEVELS],
        "comparator_offset_v": [(-20e-3, 20e-3)] * len(COMPARATOR_LEVELS),
        "comparator_overdrive_v": [(value, value) for value in OVERDRIVES],
        "comparator_delay_s": [(0.05e-9, 1e-6)] * (len(OVERDRIVES) * len(COMPARATOR_LEVELS)),
        "comparator_fine_delay_s": [(0.05e-9, 1e-6)] * (len(OVERDRIVES) * len(COMPARATOR_LEVELS)),
        "tap_delay_s": [(0.05e-9, 1e-6)],
        "bus_tau_s": [(0.05e-9, 1e-6)],
        "noise_v": [(10e-6, 2e-3)],
        "string_sigma_coarse": [(0.0, 0.01)],
        "string_sigma_fine": [(0.0, 0.01)],
    }
    return ranges


def comparator_input(level):
    """VIN that trips at coarse level LEVEL with an ideal comparator."""
    return AZ_LEVEL + VREF_LEVEL - ideal_coarse(level)


def check_parameters(parameters):
    """Every parameter present with all its indices, finite and in range."""
    ranges = parameter_ranges()
    for name, bounds in ranges.items():
        if name not in parameters:
            raise CharacteriseError(f"parameter {name} was not derived")
        values = parameters[name]
        if len(values) != len(bounds):
            raise CharacteriseError(f"parameter {name} has {len(values)} values, expected {len(bounds)}")
        for index, (value, (low, high)) in enumerate(zip(values, bounds)):
            if value is None or not math.isfinite(value):
                raise CharacteriseError(f"parameter {name} {index} is {value}")
            slack = 1e-12 * max(1.0, abs(low), abs(high))
            if not low - slack <= value <= high + slack:
                raise CharacteriseError(f"parameter {name} {index} = {value:.6g} is outside {low:.6g} .. {high:.6g}")
    extra = set(parameters) - set(ranges)
    if extra:
        raise CharacteriseError(f"unknown parameters {sorted(extra)}")


def format_parameters(parameters, comments=()):
    lines = [f"# {comment}" for comment in comments]
    for name in parameter_ranges():
        for index, value in enumerate(parameters[name]):
            lines.append(f"{name} {index} {value:.10g}")
    return "\n".join(lines) + "\n"


def read_parameters(text):
    """Parameters from the file's text, each name's indices 0..n-1 in any order."""
    table = {}
    for number, line in enumerate(text.splitlines(), 1):
        line = line.split("#", 1)[0].strip()
        if not line:
            continue
        fields = line.split()
        if len(fields) != 3:
            raise CharacteriseError(f"line {number}: expected 'name index value', got {line!r}")
        try:
            index, value = int(fields[1]), float(fields[2])
        except ValueError:
            raise CharacteriseError(f"line {number}: unparsable {line!r}") from None
        if index in table.setdefault(fields[0], {}):
            raise CharacteriseError(f"line {number}: {fields[0]} {index} given twice")
        table[fields[0]][index] = value
    parameters = {}
    for name, entries in table.items():
        if sorted(entries) != list(range(len(entries))):
            raise CharacteriseError(f"{name}: indices {sorted(entries)} are not 0..{len(entries) - 1}")
        parameters[name] = [entries[index] for index in range(len(entries))]
    return parameters


# The block simulations

class Runner:
    """Composes and runs the decks of one corner in FOLDER, each in its own subfolder."""

    def __init__(self, folder):
        self.folder = folder

    def run(self, template, name, overrides=()):
        path = template if os.path.isabs(template) else os.path.join(ROOT, template)
        text = compose_deck(path, overrides)
        folder = os.path.join(self.folder, name)
        return parse_values(run_deck(text, name, folder)), folder

    def levels(self):
        values, _ = self.run("model/decks/levels.sp", "levels")
        return bus_levels(values)

    def gamma(self):
        values, _ = self.run("model/decks/gamma.sp", "gamma")
        return slice_gamma(values)

    def noise(self):
        values, _ = self.run("benches/noise.sp", "noise")
        (microvolts,) = need(values, ["noise_uv"], "noise")
        return microvolts * 1e-6

    def sampler(self):
        step = SAMPLER_INPUTS[1] - SAMPLER_INPUTS[0]
        values, _ = self.run("model/decks/sampler.sp", "sampler", {"vin_first": SAMPLER_INPUTS[0], "vin_step": step})
        return sampler_errors(values)

    def hold(self):
        values, folder = self.run("model/decks/hold.sp", "hold")
        edge, end, level = need(values, ["step_edge", "step_end", "step_level"], "hold")
        times, volts = read_waveform(os.path.join(folder, "step.txt"))
        return values, (times, volts, edge, end, int(round(level)))

    def comparator(self, level):
        vin = comparator_input(level)
        name = f"comparator_level{level}"
        values, _ = self.run("model/decks/comparator_offset.sp", f"{name}_offset", dict(vin=vin, **OFFSET_SEARCH))
        offset = trip_offset(values, vin, AZ_LEVEL, OFFSET_SEARCH["ratio"], f"{name}_offset")
        if offset is None:
            values, _ = self.run("model/decks/comparator_offset.sp", f"{name}_wide", dict(vin=vin, **OFFSET_WIDE))
            rough = trip_offset(values, vin, AZ_LEVEL, OFFSET_WIDE["ratio"], f"{name}_wide")
            if rough is None:
                raise CharacteriseError(f"{name}: the comparator does not trip "
                                        f"within ±{OFFSET_WIDE['span'] * 1e3:.0f} mV")
            search = dict(OFFSET_SEARCH, center=rough)
            values, _ = self.run("model/decks/comparator_offset.sp", f"{name}_fine", dict(vin=vin, **search))
            offset = trip_offset(values, vin, AZ_LEVEL, OFFSET_SEARCH["ratio"], f"{name}_fine")
            if offset is None:
                raise CharacteriseError(f"{name}: the slow ramps about {rough * 1e3:.3f} mV found no trip")
        overrides = {"vin": vin, "offset": offset, "window": DELAY_WINDOW}
        overrides.update({f"overdrive{index}": value for index, value in enumerate(OVERDRIVES)})
        tables = []
        for phase, step_above, recovery in (("", COARSE_STEP, None), ("_fine", LSB, FINE_RECOVERY)):
            overrides["step_above"] = step_above
            overrides["window"] = DELAY_WINDOW
            if recovery is not None:
                overrides["recovery"] = recovery
            values, _ = self.run("model/decks/comparator_delay.sp", f"{name}{phase}_delay", overrides)
            delays = comparator_delays(values, f"{name}{phase}_delay")
            if None in delays:
                overrides["window"] = DELAY_WINDOW_LONG
                values, _ = self.run("model/decks/comparator_delay.sp", f"{name}{phase}_delay_long", overrides)
                delays = comparator_delays(values, f"{name}{phase}_delay_long")
                missing = [OVERDRIVES[index] for index, delay in enumerate(delays) if delay is None]
                if missing:
                    raise CharacteriseError(f"{name}: no trip within {DELAY_WINDOW_LONG * 1e9:.0f} ns "
                                            f"at overdrives {missing} V")
            tables.append(delays)
        return vin, offset, tables[0], tables[1]


def characterise(folder, netlist, library):
    runner = Runner(folder)
    jobs = {}
    with concurrent.futures.ThreadPoolExecutor(max_workers=MAX_PARALLEL) as pool:
        jobs["hold"] = pool.submit(runner.hold)
        jobs["sampler"] = pool.submit(runner.sampler)
        for level in COMPARATOR_LEVELS:
            jobs[f"comparator{level}"] = pool.submit(runner.comparator, level)
        jobs["levels"] = pool.submit(runner.levels)
        jobs["gamma"] = pool.submit(runner.gamma)
        jobs["noise"] = pool.submit(runner.noise)
        results = {}
        failures = []
        for key, job in jobs.items():
            try:
                results[key] = job.result()
            except CharacteriseError as error:
                failures.append(str(error))
        if failures:
            raise CharacteriseError("; ".join(failures))

    parameters = dict(results["levels"])
    coarse = parameters["coarse_level_v"]
    parameters["gamma"] = [results["gamma"]]
    parameters["noise_v"] = [results["noise"]]
    for name in ("vref_v", "az_level_v", "park_level_v"):
        parameters[name] = [parameters[name]]

    parameters["hold_level"] = [float(level) for level in HELD_LEVELS]
    hold_values, (times, volts, edge, end, step_level) = results["hold"]
    parameters["hold_error_v"] = [hold_error(hold_values, held, coarse) for held in HELD_LEVELS]
    delay, tau, settled = first_order_fit(times, volts, edge, coarse[step_level], end=end)
    parameters["tap_delay_s"] = [delay]
    parameters["bus_tau_s"] = [tau]

    parameters["sampler_vin_v"] = list(SAMPLER_INPUTS)
    parameters["sampler_error_v"] = results["sampler"]

    parameters["comparator_vin_v"] = []
    parameters["comparator_offset_v"] = []
    parameters["comparator_delay_s"] = []
    parameters["comparator_fine_delay_s"] = []
    for level in COMPARATOR_LEVELS:
        vin, offset, delays, fine_delays = results[f"comparator{level}"]
        parameters["comparator_vin_v"].append(vin)
        parameters["comparator_offset_v"].append(offset)
        parameters["comparator_delay_s"].extend(delays)
        parameters["comparator_fine_delay_s"].extend(fine_delays)
    parameters["comparator_overdrive_v"] = list(OVERDRIVES)

    sigma_coarse, sigma_fine = string_sigmas(netlist, library)
    parameters["string_sigma_coarse"] = [sigma_coarse]
    parameters["string_sigma_fine"] = [sigma_fine]
    notes = [f"tap_delay_s and bus_tau_s from the step into coarse level {step_level}, which settles to "
             f"0.5 LSB {(settled - edge) * 1e9:.2f} ns after the tap input's edge"]
    return parameters, notes


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("--out", required=True, help="parameter file to write")
    parser.add_argument("--folder", help="run folder for the decks (default: $SIGNOFF_DIR/characterise)")
    args = parser.parse_args(argv)

    try:
        for variable in ("SIGNOFF_DIR", "SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_CORNER", "SIGNOFF_VDD",
                         "SIGNOFF_TEMP"):
            if not os.environ.get(variable):
                raise CharacteriseError(f"{variable} is not set; run this as signoff's command bench")
        pdk = os.environ.get("PDK_ROOT")
        if not pdk:
            raise CharacteriseError("PDK_ROOT is not set, so the rppd mismatch cannot be read")
        library = _read(os.path.join(pdk, "ihp-sg13g2", "libs.tech", "ngspice", "models", "resistors_mod.lib"),
                        "resistor library")
        netlist = _read(os.environ["SIGNOFF_NETLIST"], "netlist")
        folder = args.folder or os.path.join(os.environ["SIGNOFF_DIR"], "characterise")
        parameters, notes = characterise(folder, netlist, library)
        check_parameters(parameters)
    except CharacteriseError as error:
        print(f"characterise: error: {error}", file=sys.stderr)
        return 1

    corner = os.environ["SIGNOFF_CORNER"]
    cpu = sum(CPU_SECONDS.values())
    comments = [f"Block parameters of the column model at corner {corner} "
                f"({os.environ['SIGNOFF_VDD']} V, {os.environ['SIGNOFF_TEMP']} C), written by model/characterise.py",
                "name index value, in volts and seconds"] + notes + [
                "string sigmas: a coarse unit is the rppd devices xrc<k>_* of ramp_string in series, "
                "a fine unit the device xrf<k>, each with smm_rsh of res_rppd over sqrt(w l)",
                f"ngspice CPU time {cpu:.1f} s: " + ", ".join(f"{name} {seconds:.1f}"
                                                             for name, seconds in sorted(CPU_SECONDS.items()))]
    try:
        with open(args.out, "w") as handle:
            handle.write(format_parameters(parameters, comments))
    except OSError as error:
        print(f"characterise: error: cannot write {args.out}: {error.strerror}", file=sys.stderr)
        return 1
    for name, seconds in sorted(CPU_SECONDS.items()):
        print(f"deck {name}: {seconds:.1f} s of CPU")
    print(f"parameters written to {args.out}, {cpu:.1f} s of ngspice CPU in all")
    return 0


if __name__ == "__main__":
    sys.exit(main())
