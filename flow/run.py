#!/usr/bin/env python3
"""Place and route the sequencer with the stock OpenROAD flow and print its timing and routing figures."""

import json
import os
import re
import resource
import shutil
import subprocess
import sys
import time
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
CONFIG = ROOT / "flow" / "config.mk"
SDC = ROOT / "flow" / "sequencer.sdc"
WORK = ROOT / "build" / "flow"
PLATFORM = "ihp-sg13g2"
DESIGN = "sequencer"
CORNERS = ("slow", "fast")
DELAY_PORTS = ["fbsw"] + [f"tap[{bit}]" for bit in range(7)]
NUM_CORES = 4
FLOW_DIRS = ("results", "logs", "reports", "objects")

STA_SCRIPT = r"""
proc fail {message} {
  puts "STA-FAIL $message"
  exit 1
}

proc worst_slack {delay corner} {
  set ends [find_timing_paths -path_delay $delay -corner $corner -group_path_count 1]
  if {[llength $ends] == 0} { fail "no $delay path at $corner" }
  set worst {}
  foreach end $ends {
    set slack [get_property $end slack]
    if {$worst eq {} || $slack < $worst} { set worst $slack }
  }
  return $worst
}

# Arrival at the port of the latest or earliest path launched by a rising edge
proc port_arrival {port delay corner} {
  set ends [find_timing_paths -rise_from [get_clocks clk] -to [get_ports $port] \
    -path_delay $delay -corner $corner]
  if {[llength $ends] != 1} { fail "no $delay path from clk to $port at $corner" }
  return [get_property [lindex [get_property [lindex $ends 0] points] end] arrival]
}

if {[catch {
  read_db $::env(FLOW_RESULTS)/6_final.odb
  define_corners {*}$::env(FLOW_CORNERS)
  foreach corner $::env(FLOW_CORNERS) {
    foreach lib $::env([string toupper $corner]_LIB_FILES) {
      read_liberty -corner $corner $lib
    }
  }

  set ::clock_tree_built 1
  read_sdc $::env(FLOW_SDC)
  read_spef $::env(FLOW_RESULTS)/6_final.spef

  if {![check_setup -verbose -unconstrained_endpoints]} { fail "check_setup found unconstrained paths" }

  foreach corner $::env(FLOW_CORNERS) {
    puts "STA-SLACK setup $corner [worst_slack max $corner]"
    puts "STA-SLACK hold $corner [worst_slack min $corner]"
    foreach port $::env(FLOW_PORTS) {
      puts "STA-ARRIVAL $port $corner [port_arrival $port min $corner] [port_arrival $port max $corner]"
    }
  }

  # Paths into FBSW from either edge, and the limits of the cells
  set report [open $::env(FLOW_REPORT) w]
  close $report
  foreach corner $::env(FLOW_CORNERS) {
    foreach edge {-rise_from -fall_from} {
      foreach delay {max min} {
        report_checks $edge [get_clocks clk] -to [get_ports fbsw] -path_delay $delay \
          -corner $corner -format full_clock_expanded -digits 3 >> $::env(FLOW_REPORT)
      }
    }
    report_checks -path_delay max -corner $corner -group_path_count 10 -format end \
      >> $::env(FLOW_REPORT)
    report_checks -path_delay min -corner $corner -group_path_count 10 -format end \
      >> $::env(FLOW_REPORT)
  }
  report_check_types -max_slew -max_capacitance -max_fanout -violators >> $::env(FLOW_REPORT)
} message]} {
  fail [string map {"\n" " "} $message]
}

puts "STA-DONE"
"""


def fail(message):
    print(f"flow/run.py: {message}", file=sys.stderr)
    sys.exit(1)


def flow_home():
    home = os.environ.get("FLOW_HOME")
    if not home:
        home = "/opt/orfs/flow"
        print(f"flow/run.py: FLOW_HOME is not set, using {home}", file=sys.stderr)
    if not (Path(home) / "Makefile").is_file():
        fail(f"no ORFS Makefile in FLOW_HOME={home}")
    return Path(home)


def make_command(home, *targets):
    return ["make", "-C", str(home), f"DESIGN_CONFIG={CONFIG}", f"WORK_HOME={WORK}",
            f"NUM_CORES={NUM_CORES}", *targets]


def log_tail(path, lines=25):
    text = path.read_text(errors="replace").splitlines()
    return "\n".join(text[-lines:])


def make_variables(home, names):
    result = subprocess.run(make_command(home, *[f"print-{name}" for name in names]),
                            capture_output=True, text=True)
    if result.returncode != 0:
        fail(f"make could not print the flow's variables:\n{result.stderr.strip()}")
    values = {}
    for line in result.stdout.splitlines():
        match = re.match(r"(\w+): (.*)$", line)
        if match and match.group(1) in names:
            values[match.group(1)] = match.group(2).split()
    missing = [name for name in names if not values.get(name)]
    if missing:
        fail(f"the flow does not define {', '.join(missing)}")
    return values


def run_flow(home):
    for name in FLOW_DIRS:
        shutil.rmtree(WORK / name, ignore_errors=True)
    WORK.mkdir(parents=True, exist_ok=True)

    log = WORK / "flow.log"
    print(f"flow/run.py: running ORFS, log in {log}", file=sys.stderr)
    with open(log, "w") as handle:
        result = subprocess.run(make_command(home, "finish"), stdout=handle,
                                stderr=subprocess.STDOUT)
    if result.returncode != 0:
        fail(f"ORFS failed (make exit {result.returncode}), last lines of {log}:\n{log_tail(log)}")


def read_metric(path, key):
    if not path.is_file():
        fail(f"missing metrics file {path}")
    try:
        metrics = json.loads(path.read_text())
    except json.JSONDecodeError as error:
        fail(f"cannot parse {path}: {error}")
    if key not in metrics:
        fail(f"{path} has no {key}")
    value = metrics[key]
    if not isinstance(value, (int, float)) or isinstance(value, bool):
        fail(f"{key} in {path} is not a number: {value!r}")
    return value


def run_sta(variables):
    results = Path(variables["RESULTS_DIR"][0])
    for name in ("6_final.odb", "6_final.spef"):
        if not (results / name).is_file():
            fail(f"the flow left no {results / name}")

    script = WORK / "sta.tcl"
    script.write_text(STA_SCRIPT)
    log = WORK / "sta.log"
    environment = dict(os.environ,
                       FLOW_RESULTS=str(results),
                       FLOW_CORNERS=" ".join(CORNERS),
                       FLOW_SDC=str(SDC),
                       FLOW_PORTS=" ".join(DELAY_PORTS),
                       FLOW_REPORT=str(WORK / "timing.rpt"))
    for corner in CORNERS:
        key = f"{corner.upper()}_LIB_FILES"
        environment[key] = " ".join(variables[key])

    openroad = variables["OPENROAD_EXE"][0]
    with open(log, "w") as handle:
        result = subprocess.run([openroad, "-no_init", "-no_splash", "-threads", "1", "-exit",
                                 str(script)], stdout=handle, stderr=subprocess.STDOUT,
                                env=environment)
    text = log.read_text(errors="replace")
    failure = re.search(r"^STA-FAIL (.*)$", text, re.M)
    if failure:
        fail(f"timing of the routed design failed: {failure.group(1)} (see {log})")
    if result.returncode != 0 or "STA-DONE" not in text:
        fail(f"OpenSTA stopped (exit {result.returncode}), last lines of {log}:\n{log_tail(log)}")

    slacks = {}
    for kind, corner, value in re.findall(r"^STA-SLACK (\w+) (\w+) (\S+)$", text, re.M):
        slacks[kind, corner] = parse_number(value, f"{kind} slack at {corner}")
    arrivals = {}
    for port, corner, earliest, latest in re.findall(r"^STA-ARRIVAL (\S+) (\w+) (\S+) (\S+)$",
                                                     text, re.M):
        arrivals[port, corner] = (parse_number(earliest, f"min arrival of {port} at {corner}"),
                                  parse_number(latest, f"max arrival of {port} at {corner}"))

    for kind in ("setup", "hold"):
        for corner in CORNERS:
            if (kind, corner) not in slacks:
                fail(f"no {kind} slack at {corner} in {log}")
    for port in DELAY_PORTS:
        for corner in CORNERS:
            if (port, corner) not in arrivals:
                fail(f"no arrival of {port} at {corner} in {log}")
    return slacks, arrivals


def parse_number(text, what):
    try:
        value = float(text)
    except ValueError:
        fail(f"{what} is not a number: {text!r}")
    if value != value or value in (float("inf"), float("-inf")):
        fail(f"{what} is not finite: {text}")
    return value


def write_delays(arrivals):
    lines = [f"{'port':<8} {'corner':<6} {'min_ns':>7} {'max_ns':>7}"]
    for port in DELAY_PORTS:
        for corner in CORNERS:
            earliest, latest = arrivals[port, corner]
            lines.append(f"{port:<8} {corner:<6} {earliest:7.3f} {latest:7.3f}")
    (WORK / "output_delays.txt").write_text("\n".join(lines) + "\n")


def main():
    if len(sys.argv) > 1:
        fail(f"takes no arguments, got {' '.join(sys.argv[1:])}")
    for tool in ("make", "yosys", "openroad", "klayout"):
        if shutil.which(tool) is None:
            fail(f"{tool} is not on PATH")
    home = flow_home()
    start = time.monotonic()

    run_flow(home)
    variables = make_variables(home, ["RESULTS_DIR", "LOG_DIR", "OPENROAD_EXE",
                                      "SLOW_LIB_FILES", "FAST_LIB_FILES"])
    log_dir = Path(variables["LOG_DIR"][0])
    violations = read_metric(log_dir / "5_2_route.json", "detailedroute__route__drc_errors")
    cells = read_metric(log_dir / "6_report.json", "finish__design__instance__count__stdcell")
    slacks, arrivals = run_sta(variables)
    write_delays(arrivals)

    usage = resource.getrusage(resource.RUSAGE_CHILDREN)
    print(f"flow/run.py: {int(cells)} cells, {time.monotonic() - start:.0f} s wall, "
          f"{usage.ru_utime + usage.ru_stime:.0f} s CPU", file=sys.stderr)

    print(f"setup_slack_ns = {min(slacks['setup', corner] for corner in CORNERS):.4f}")
    print(f"hold_slack_ns = {min(slacks['hold', corner] for corner in CORNERS):.4f}")
    print(f"route_violations = {int(violations)}")


if __name__ == "__main__":
    main()
