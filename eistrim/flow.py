"""The trim decoder through the kit's stock OpenROAD flow: `python3 -m eistrim.flow`."""

import argparse
import os
import re
import shutil
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
DESIGN_CONFIG = ROOT / "flow" / "config.mk"
SDC = ROOT / "flow" / "constraint.sdc"
STA_SCRIPT = ROOT / "flow" / "final_sta.tcl"
CORNERS = ("slow", "fast")
# the same views as flow/config.mk
LIBRARY = "sky130A/libs.ref/sky130_fd_sc_hd/lib"
CORNER_LIBS = {"slow": "sky130_fd_sc_hd__ss_n40C_1v60.lib", "fast": "sky130_fd_sc_hd__ff_n40C_1v95.lib"}
RULE_COUNTS = ("max_slew_violations", "max_capacitance_violations", "max_fanout_violations", "antenna_violations")
STA_LINE = re.compile(r"^(setup_slack_ns|hold_slack_ns) (\w+) (\S+)$")
COUNT_LINE = re.compile(r"^(\w+_violations) (\S+)$")


class FlowError(RuntimeError):
    pass


def parse_sta(text):
    """Worst setup and hold slack over both corners, and the rule counts, from final_sta.tcl's lines."""
    slacks = {}
    counts = {}
    for line in text.splitlines():
        line = line.strip()
        if match := STA_LINE.match(line):
            kind, corner, value = match.groups()
            if corner not in CORNERS:
                raise FlowError(f"slack of an unknown corner: {line!r}")
            if (kind, corner) in slacks:
                raise FlowError(f"slack given twice: {line!r}")
            slacks[kind, corner] = number(value, line)
        elif (match := COUNT_LINE.match(line)) and match.group(1) in RULE_COUNTS:
            name, value = match.groups()
            if name in counts:
                raise FlowError(f"count given twice: {line!r}")
            if not value.isdigit():
                raise FlowError(f"count is not a whole number: {line!r}")
            counts[name] = int(value)
        elif re.match(r"^(setup_slack_ns|hold_slack_ns|\w+_violations)\b", line):
            raise FlowError(f"unparsed line: {line!r}")
    missing = [f"{kind} {corner}" for kind in ("setup_slack_ns", "hold_slack_ns") for corner in CORNERS
               if (kind, corner) not in slacks]
    missing += [name for name in RULE_COUNTS if name not in counts]
    if missing:
        raise FlowError("timing report lacks " + ", ".join(missing))
    setup = min(slacks["setup_slack_ns", corner] for corner in CORNERS)
    hold = min(slacks["hold_slack_ns", corner] for corner in CORNERS)
    return setup, hold, counts


def number(text, line):
    try:
        value = float(text)
    except ValueError:
        raise FlowError(f"not a number: {line!r}") from None
    if value != value or value in (float("inf"), float("-inf")):
        raise FlowError(f"slack is not finite: {line!r}")
    return value


def count_route_drc(text):
    """Violations in the detailed router's DRC report; a clean route leaves the file empty."""
    violations = len(re.findall(r"^\s*violation type:", text, re.MULTILINE))
    if violations == 0 and text.strip():
        raise FlowError("route DRC report has text but no violation entries")
    return violations


def count_klayout_drc(text):
    """The flow's count of KLayout DRC markers: one whole number."""
    value = text.strip()
    if not value.isdigit():
        raise FlowError(f"KLayout DRC count is not a whole number: {value[:40]!r}")
    return int(value)


def run(command, log, environment):
    # in the run folder: some steps write and delete scratch files in their working folder
    with open(log, "w") as output:
        result = subprocess.run(command, stdout=output, stderr=subprocess.STDOUT, env=environment,
                                stdin=subprocess.DEVNULL, cwd=log.parent)
    if result.returncode != 0:
        raise FlowError(f"{command[0]} exited with {result.returncode}, see {log}")


def read(path):
    if not path.is_file():
        raise FlowError(f"no report at {path}")
    return path.read_text()


def flow(folder):
    flow_home = os.environ.get("FLOW_HOME")
    pdk_root = os.environ.get("PDK_ROOT")
    if not flow_home or not pdk_root:
        raise FlowError("FLOW_HOME and PDK_ROOT must be set")
    for path in (DESIGN_CONFIG, SDC, STA_SCRIPT):
        if not path.is_file():
            raise FlowError(f"no file at {path}")

    # KLayout's deck asks for 4 threads; a run-time copy holds it to one
    stock_deck = Path(flow_home) / "platforms" / "sky130hd" / "drc" / "sky130hd.lydrc"
    deck = read(stock_deck)
    if deck.count("threads(4)") != 1:
        raise FlowError(f"{stock_deck} no longer has one threads(4) line")
    # a fresh work folder, or make would take an earlier run's results as up to date
    work = folder / "orfs"
    shutil.rmtree(work, ignore_errors=True)
    work.mkdir(parents=True)
    one_thread_deck = work / "sky130hd_one_thread.lydrc"
    one_thread_deck.write_text(deck.replace("threads(4)", "threads(1)"))

    environment = dict(os.environ, TMPDIR="/tmp")
    make = ["make", "-f", str(Path(flow_home) / "Makefile"), f"DESIGN_CONFIG={DESIGN_CONFIG}",
            f"WORK_HOME={work}", "NUM_CORES=1", f"KLAYOUT_DRC_FILE={one_thread_deck}"]
    run(make + ["finish"], folder / "flow.log", environment)
    run(make + ["drc"], folder / "drc.log", environment)

    results = work / "results" / "sky130hd" / "trim_dec" / "base"
    reports = work / "reports" / "sky130hd" / "trim_dec" / "base"
    libs = Path(pdk_root) / LIBRARY
    sta_environment = dict(environment, RESULTS_DIR=str(results), SDC=str(SDC),
                           SLOW_LIB=str(libs / CORNER_LIBS["slow"]), FAST_LIB=str(libs / CORNER_LIBS["fast"]))
    run(["openroad", "-no_init", "-exit", str(STA_SCRIPT)], folder / "sta.log", sta_environment)

    setup, hold, counts = parse_sta(read(folder / "sta.log"))
    route_drc = count_route_drc(read(reports / "5_route_drc.rpt"))
    klayout_drc = count_klayout_drc(read(reports / "6_drc_count.rpt"))
    violations = route_drc + klayout_drc + sum(counts.values())
    for name, value in [("route_drc", route_drc), ("klayout_drc", klayout_drc), *counts.items()]:
        print(f"  {name}: {value}", file=sys.stderr)
    return [("violations", violations), ("setup_slack_ns", setup), ("hold_slack_ns", hold)]


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m eistrim.flow",
                                     description="Place and route the trim decoder in the stock ORFS flow and report its figures.")
    parser.add_argument("--out", help="run folder (default $SIGNOFF_DIR)")
    arguments = parser.parse_args(argv)
    folder = arguments.out or os.environ.get("SIGNOFF_DIR")
    if not folder:
        print("flow failed: no run folder (--out or SIGNOFF_DIR)", file=sys.stderr)
        return 1
    folder = Path(folder).resolve()
    folder.mkdir(parents=True, exist_ok=True)
    try:
        figures = flow(folder)
    except (FlowError, OSError) as error:
        print(f"flow failed: {error}", file=sys.stderr)
        return 1
    for name, value in figures:
        print(f"{name} = {value}" if isinstance(value, int) else f"{name} = {value:.4f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
