#!/usr/bin/env python3
import math
import os
import re
import shutil
import signal
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
CONFIG = ROOT / "flow" / "config.mk"
SDC = ROOT / "flow" / "constraint.sdc"
KIT_LIB = Path("ihp-sg13g2/libs.ref/sg13g2_stdcell/lib")
CORNERS = {
    "slow": "sg13g2_stdcell_slow_1p08V_125C.lib",
    "fast": "sg13g2_stdcell_fast_1p32V_m40C.lib",
}
FLOW_TIMEOUT_S = 3600
STA_TIMEOUT_S = 600

STA_TCL = """\
read_liberty $::env(STA_LIBERTY)
read_db $::env(STA_ODB)
read_spef $::env(STA_SPEF)
set ::clock_tree_built 1
read_sdc $::env(STA_SDC)
report_checks -path_delay min_max -format full_clock_expanded > $::env(STA_PATHS)
report_worst_slack -max -digits 4
report_worst_slack -min -digits 4
"""

DESIGN_TCL = """\
read_db $::env(STA_ODB)
check_antennas -report_file $::env(ANTENNA_REPORT)
set block [ord::get_db_block]
set dbu [expr {double([$block getDbUnitsPerMicron])}]
set die [$block getDieArea]
puts "die_um [expr {[$die dx] / $dbu}] [expr {[$die dy] / $dbu}]"
set cells 0
foreach inst [$block getInsts] {
  if {![[$inst getMaster] isFiller]} { incr cells }
}
puts "cells $cells"
"""


class FlowError(Exception):
    pass


# REPORT PARSERS

def number(word, what):
    try:
        value = float(word)
    except ValueError:
        raise FlowError(f"{what}: '{word}' is not a number") from None
    if not math.isfinite(value):
        raise FlowError(f"{what}: {word}")
    return value


def only(matches, what):
    if len(matches) != 1:
        raise FlowError(f"{what}: found {len(matches)} times, expected once")
    return matches[0]


def worst_slack(text, side):
    """Worst slack in ns from OpenSTA's 'worst slack max|min' line."""
    word = only(re.findall(rf"^worst slack {side} (\S+)\s*$", text, re.M), f"worst slack {side}")
    return number(word, f"worst slack {side}")


def worst(values):
    if not values:
        raise FlowError("no slack to compare")
    return min(values)


def drc_violations(report, log):
    """Violations in the detailed router's final report, checked against its last count in the log."""
    entries = len(re.findall(r"^\s*violation type:", report, re.M))
    if entries == 0 and report.strip():
        raise FlowError("DRC report has text but no violation entries")
    counts = re.findall(r"Number of violations = (\d+)", log)
    if not counts:
        raise FlowError("routing log gives no violation count")
    if int(counts[-1]) != entries:
        raise FlowError(f"DRC report lists {entries} violations, the routing log ends at {counts[-1]}")
    return entries


def antenna_violations(text):
    """Nets that break the antenna rule, from check_antennas."""
    only(re.findall(r"Found (\d+) pin violations", text), "antenna pin count")
    return int(only(re.findall(r"Found (\d+) net violations", text), "antenna net count"))


def design_size(text):
    width, height = only(re.findall(r"^die_um (\S+) (\S+)\s*$", text, re.M), "die size")
    cells = only(re.findall(r"^cells (\d+)\s*$", text, re.M), "cell count")
    return number(width, "die width"), number(height, "die height"), int(cells)


# TOOLS

def tool(name):
    path = shutil.which(name)
    if path is None:
        raise FlowError(f"{name} not found")
    return path


def yaml_python():
    # ORFS reads its variable table with PyYAML, in whatever PYTHON_EXE names.
    for candidate in (sys.executable, "/usr/bin/python3"):
        if subprocess.run([candidate, "-c", "import yaml"], capture_output=True).returncode == 0:
            return candidate
    raise FlowError("no Python with PyYAML for ORFS")


def run(command, log, timeout, cwd, env):
    with open(log, "w") as stream:
        process = subprocess.Popen(command, cwd=cwd, env=env, stdout=stream, stderr=subprocess.STDOUT,
                                   start_new_session=True)
        try:
            code = process.wait(timeout=timeout)
        except subprocess.TimeoutExpired:
            os.killpg(process.pid, signal.SIGKILL)
            process.wait()
            raise FlowError(f"{command[0]} timed out after {timeout} s, see {log}") from None
    if code != 0:
        tail = Path(log).read_text(errors="replace").splitlines()[-30:]
        sys.stderr.write("\n".join(tail) + "\n")
        raise FlowError(f"{command[0]} exited with {code}, see {log}")
    return Path(log).read_text(errors="replace")


def need(path):
    if not path.is_file():
        raise FlowError(f"missing {path}")
    return path


def read(path):
    return need(path).read_text(errors="replace")


# FLOW

def main():
    flow_home = os.environ.get("FLOW_HOME")
    pdk_root = os.environ.get("PDK_ROOT")
    if not flow_home or not pdk_root:
        raise FlowError("FLOW_HOME and PDK_ROOT must be set")
    libraries = {corner: Path(pdk_root) / KIT_LIB / name for corner, name in CORNERS.items()}
    for library in libraries.values():
        need(library)
    openroad = tool("openroad")
    tool("klayout")

    # A stale result would let make skip stages, so every run starts empty.
    signoff_dir = os.environ.get("SIGNOFF_DIR")
    work = Path(signoff_dir) / "orfs" if signoff_dir else ROOT / "build" / "flow"
    if work.exists():
        shutil.rmtree(work)
    work.mkdir(parents=True)

    # make runs in the run folder, so that nothing a tool drops in its working
    # directory (RCX's totCap, a core file) lands in FLOW_HOME.
    env = dict(os.environ, PYTHONDONTWRITEBYTECODE="1")
    make = [tool("make"), f"--file={flow_home}/Makefile", f"FLOW_HOME={flow_home}",
            f"DESIGN_CONFIG={CONFIG}", f"WORK_HOME={work}", f"OPENROAD_EXE={openroad}",
            f"OPENSTA_EXE={tool('sta')}", f"YOSYS_EXE={tool('yosys')}", f"PYTHON_EXE={yaml_python()}"]
    run(make, work / "make.log", FLOW_TIMEOUT_S, work, env)

    results = work / "results" / "ihp-sg13g2" / "sequencer" / "base"
    reports = work / "reports" / "ihp-sg13g2" / "sequencer" / "base"
    logs = work / "logs" / "ihp-sg13g2" / "sequencer" / "base"
    odb = results / "6_final.odb"
    spef = results / "6_final.spef"
    need(odb)
    need(spef)
    drc = drc_violations(read(reports / "5_route_drc.rpt"), read(logs / "5_2_route.log"))

    # STATIC TIMING, ONE CORNER AT A TIME
    (work / "sta.tcl").write_text(STA_TCL)
    (work / "design.tcl").write_text(DESIGN_TCL)
    openroad_command = [openroad, "-no_init", "-no_splash", "-threads", "1", "-exit"]
    setup, hold = {}, {}
    for corner, library in libraries.items():
        sta_env = dict(env, STA_LIBERTY=str(library), STA_ODB=str(odb), STA_SPEF=str(spef), STA_SDC=str(SDC),
                       STA_PATHS=str(work / f"paths_{corner}.rpt"))
        text = run(openroad_command + [str(work / "sta.tcl")], work / f"sta_{corner}.log", STA_TIMEOUT_S, work,
                   sta_env)
        setup[corner] = worst_slack(text, "max")
        hold[corner] = worst_slack(text, "min")

    design_env = dict(env, STA_ODB=str(odb), ANTENNA_REPORT=str(work / "antenna.rpt"))
    text = run(openroad_command + [str(work / "design.tcl")], work / "design.log", STA_TIMEOUT_S, work, design_env)
    antennas = antenna_violations(text)
    width, height, cells = design_size(text)

    print(f"setup_ns = {worst(list(setup.values())):.4f}")
    print(f"hold_ns = {worst(list(hold.values())):.4f}")
    print(f"violations = {drc + antennas}")
    for corner in libraries:
        print(f"setup_{corner}_ns = {setup[corner]:.4f}")
        print(f"hold_{corner}_ns = {hold[corner]:.4f}")
    print(f"drc_violations = {drc}")
    print(f"antenna_violations = {antennas}")
    print("note: parasitics are the flow's OpenRCX extraction (6_final.spef, nominal rules), "
          "read at both corners")
    print(f"note: die {width:.2f} x {height:.2f} um ({width * height:.0f} um2), "
          f"{cells} cells without fillers")


if __name__ == "__main__":
    try:
        main()
    except (FlowError, OSError) as error:
        print(f"flow: {error}", file=sys.stderr)
        sys.exit(1)
