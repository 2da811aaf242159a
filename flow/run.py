#!/usr/bin/env python3
"""boaflash_logic through the stock OpenROAD flow on sky130hd, timed at the slow and fast corners, with
its leakage at the kit's hottest fast Liberty."""

import argparse
import json
import math
import os
import re
import shutil
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
CONFIG = ROOT / "flow" / "config.mk"
SDC = ROOT / "flow" / "constraint.sdc"
DESIGN = "boaflash_logic"
PLATFORM = "sky130hd"
CORNERS = ("slow", "fast")
METRICS = ("finish__design__instance__count__stdcell", "finish__design__instance__area__stdcell",
           "finish__design__die__area")

# Leakage corners: the kit's hottest fast Liberty, an upper bound at 70 C (the kit has no 70 C
# Liberty), and the flow's fast corner for comparison
LEAKAGE_CORNERS = ("ff_100C_1v95", "ff_n40C_1v95")

# Comparator count and the folder that the flow works in
WORK = {15: ROOT / "build" / "flow", 31: ROOT / "build" / "flow_log"}

# One session for each corner, on the routed design with parasitics extracted afresh
STA_TCL = """\
read_liberty {liberty}
read_db {odb}
read_sdc {sdc}
set_propagated_clock [all_clocks]
set_timing_derate -early 0.95
set_timing_derate -late 1.05

define_process_corner -ext_model_index 0 X
extract_parasitics -ext_model_file {rcx_rules}
write_spef {spef}
read_spef {spef}

puts "constraints_clean [check_setup -verbose]"
report_worst_slack -max -digits 4
report_worst_slack -min -digits 4
report_checks -path_delay max -group_path_count 3 -format end
report_checks -path_delay min -group_path_count 3 -format end
report_checks -path_delay min_max -digits 3

# Signal nets with two or more pins and no wire
set unrouted 0
foreach net [[ord::get_db_block] getNets] {{
  if {{[$net isSpecial]}} continue
  set pins [expr {{[llength [$net getITerms]] + [llength [$net getBTerms]]}}]
  if {{$pins >= 2 && [$net getWire] eq "NULL"}} {{ incr unrouted }}
}}
puts "unrouted_nets $unrouted"
"""


# The routed design's power at one Liberty, leakage read from the JSON report
POWER_TCL = """\
read_liberty {liberty}
read_db {odb}
read_sdc {sdc}
report_power -format json -digits 6 > {report}
"""


class FlowError(Exception):
    pass


def _one_number(pattern, text, what):
    matches = re.findall(pattern, text, re.MULTILINE)
    if len(matches) != 1:
        raise FlowError(f"{what}: expected one line, found {len(matches)}")
    try:
        value = float(matches[0])
    except ValueError:
        raise FlowError(f"{what}: cannot read {matches[0]!r}") from None
    if not math.isfinite(value):
        raise FlowError(f"{what}: {matches[0]} is not a slack")
    return value


def read_sta(text):
    """Setup and hold slack in ns and the unrouted net count from one corner's session log."""
    clean = _one_number(r"^constraints_clean (\S+)\s*$", text, "check_setup")
    if clean != 1:
        raise FlowError("check_setup found unconstrained or badly constrained paths")
    setup = _one_number(r"^worst slack max (\S+)\s*$", text, "setup slack")
    hold = _one_number(r"^worst slack min (\S+)\s*$", text, "hold slack")
    unrouted = _one_number(r"^unrouted_nets (\S+)\s*$", text, "unrouted nets")
    if unrouted != int(unrouted) or unrouted < 0:
        raise FlowError(f"unrouted nets: {unrouted} is not a count")
    return setup, hold, int(unrouted)


def count_drc(report, log):
    """Violations in the detailed router's report, checked against the count in its log."""
    listed = sum(1 for line in report.splitlines() if line.startswith("violation type:"))
    logged = re.findall(r"\[INFO DRT-0199\]\s+Number of violations = (\d+)\.", log)
    if not logged:
        raise FlowError("the detailed router's log gives no violation count")
    if int(logged[-1]) != listed:
        raise FlowError(f"the router's report lists {listed} violations, its log {logged[-1]}")
    return listed


def liberty_voltage(text):
    """The Liberty's nominal supply in volts."""
    return _one_number(r"^\s*nom_voltage\s*:\s*([^;\s]+)\s*;", text, "the Liberty's nom_voltage")


def read_leakage(report, volts):
    """Total leakage from report_power's JSON, in uA at the Liberty's supply."""
    try:
        watts = json.loads(report)["Total"]["leakage"]
    except (ValueError, KeyError, TypeError) as error:
        raise FlowError(f"the power report gives no total leakage: {error}") from None
    if isinstance(watts, bool) or not isinstance(watts, (int, float)) or not math.isfinite(watts) \
            or watts <= 0:
        raise FlowError(f"the power report gives a total leakage of {watts!r} W")
    if not math.isfinite(volts) or volts <= 0:
        raise FlowError(f"the Liberty's supply is {volts} V")
    return watts / volts * 1e6


def worst(per_corner):
    """Worst setup and hold slack over the corners, and the largest unrouted count."""
    if set(per_corner) != set(CORNERS):
        raise FlowError(f"corners timed: {sorted(per_corner)}")
    setup = min(values[0] for values in per_corner.values())
    hold = min(values[1] for values in per_corner.values())
    unrouted = max(values[2] for values in per_corner.values())
    return setup, hold, unrouted


def _run(command, log, cwd, env):
    with open(log, "w") as stream:
        status = subprocess.run(command, cwd=cwd, env=env, stdout=stream, stderr=subprocess.STDOUT).returncode
    if status != 0:
        tail = Path(log).read_text(errors="replace").splitlines()[-30:]
        raise FlowError(f"{command[0]} exited with {status}; {log}:\n" + "\n".join(tail))


def _read(path):
    if not path.is_file():
        raise FlowError(f"missing {path}")
    return path.read_text(errors="replace")


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--comparators", type=int, choices=sorted(WORK), default=15)
    comparators = parser.parse_args(argv).comparators
    work = WORK[comparators]

    flow_home = os.environ.get("FLOW_HOME")
    if not flow_home or not Path(flow_home, "Makefile").is_file():
        raise FlowError("FLOW_HOME does not point at the OpenROAD flow scripts")

    # The outer make's flags would change how the flow's own make runs.
    env = {key: value for key, value in os.environ.items() if key not in ("MAKEFLAGS", "MFLAGS", "MAKELEVEL")}
    make = ["make", "-f", str(Path(flow_home, "Makefile")), f"DESIGN_CONFIG={CONFIG}", f"WORK_HOME={work}",
            f"COMPARATORS={comparators}"]

    shutil.rmtree(work, ignore_errors=True)
    work.mkdir(parents=True)
    _run(make + ["finish"], work / "flow.log", work, env)

    variables = {}
    _run(make + ["print-SLOW_LIB_FILES", "print-FAST_LIB_FILES", "print-RCX_RULES"], work / "vars.log", work, env)
    for line in _read(work / "vars.log").splitlines():
        name, _, value = line.partition(": ")
        variables[name] = value.split()

    results = work / "results" / PLATFORM / DESIGN / "base"
    reports = work / "reports" / PLATFORM / DESIGN / "base"
    logs = work / "logs" / PLATFORM / DESIGN / "base"
    odb = results / "6_final.odb"
    if not odb.is_file():
        raise FlowError(f"missing {odb}")
    violations = count_drc(_read(reports / "5_route_drc.rpt"), _read(logs / "5_2_route.log"))

    per_corner = {}
    for corner in CORNERS:
        liberty = variables.get(f"{corner.upper()}_LIB_FILES", [])
        rcx_rules = variables.get("RCX_RULES", [])
        if len(liberty) != 1 or len(rcx_rules) != 1:
            raise FlowError(f"the flow names {liberty} for {corner} and {rcx_rules} for extraction")
        script = work / f"sta_{corner}.tcl"
        script.write_text(STA_TCL.format(liberty=liberty[0], odb=odb, sdc=SDC, rcx_rules=rcx_rules[0],
                                         spef=work / f"sta_{corner}.spef"))
        log = work / f"sta_{corner}.log"
        _run(["openroad", "-exit", "-no_init", "-threads", "1", str(script)], log, work, env)
        per_corner[corner] = read_sta(_read(log))

    setup, hold, unrouted = worst(per_corner)

    # Leakage from the routed netlist, at the fast Liberty's folder
    leakage = {}
    fast = variables.get("FAST_LIB_FILES", [])
    for corner in LEAKAGE_CORNERS:
        liberty = Path(fast[0]).parent / f"sky130_fd_sc_hd__{corner}.lib" if len(fast) == 1 else None
        if liberty is None or not liberty.is_file():
            raise FlowError(f"no Liberty for the leakage at {corner} beside {fast}")
        script = work / f"power_{corner}.tcl"
        report = work / f"power_{corner}.json"
        report.unlink(missing_ok=True)
        script.write_text(POWER_TCL.format(liberty=liberty, odb=odb, sdc=SDC, report=report))
        _run(["openroad", "-exit", "-no_init", "-threads", "1", str(script)], work / f"power_{corner}.log",
             work, env)
        leakage[corner] = read_leakage(_read(report), liberty_voltage(_read(liberty)))

    metrics = json.loads(_read(logs / "6_report.json"))
    missing = [key for key in METRICS if key not in metrics]
    if missing:
        raise FlowError(f"6_report.json lacks {missing}")
    summary = [f"{corner}: setup {values[0]:.3f} ns, hold {values[1]:.3f} ns, unrouted nets {values[2]}"
               for corner, values in per_corner.items()]
    summary.append(f"cells {metrics['finish__design__instance__count__stdcell']}, "
                   f"area {metrics['finish__design__instance__area__stdcell']:.0f} um2, "
                   f"die {metrics['finish__design__die__area']:.0f} um2, "
                   f"router's violations {violations}")
    summary += [f"leakage at {corner}: {value:.4g} uA" for corner, value in leakage.items()]
    (work / "summary.txt").write_text("\n".join(summary) + "\n")
    print("\n".join(summary), file=sys.stderr)

    print(f"setup_slack_ns = {setup:.3f}")
    print(f"hold_slack_ns = {hold:.3f}")
    print(f"route_violations = {violations + unrouted}")
    for corner, value in leakage.items():
        print(f"leakage_{corner.lower()}_ua = {value:.4g}")


if __name__ == "__main__":
    try:
        main()
    except FlowError as error:
        print(f"flow: {error}", file=sys.stderr)
        sys.exit(1)
