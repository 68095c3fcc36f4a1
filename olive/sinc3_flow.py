import argparse
import json
import math
import os
import re
import shutil
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
CONFIG = ROOT / "flow" / "config.mk"
REPORT_SCRIPT = ROOT / "flow" / "report_corner.tcl"
CORNERS = ("slow", "fast")
THREADS = 2
FLOW_MINUTES = 20
DERATES = ("set_timing_derate -early 0.9500", "set_timing_derate -late 1.0500")
SLACK_LINE = re.compile(r"worst slack (max|min) (\S+)")


class FlowError(RuntimeError):
    pass


def parse_worst_slack(text):
    """Setup and hold slack in ns from report_worst_slack -max and -min, each printed once."""
    found = {}
    for line in text.splitlines():
        if not line.strip():
            continue
        match = SLACK_LINE.fullmatch(line.strip())
        if not match:
            raise FlowError(f"unparsed line in the slack report: {line!r}")
        kind, value = match.groups()
        if kind in found:
            raise FlowError(f"the slack report gives worst slack {kind} twice")
        try:
            number = float(value)
        except ValueError:
            raise FlowError(f"worst slack {kind} is not a number: {value!r}") from None
        if not math.isfinite(number):
            raise FlowError(f"worst slack {kind} is {value}, so no path was timed")
        found[kind] = number
    for kind in ("max", "min"):
        if kind not in found:
            raise FlowError(f"the slack report has no worst slack {kind}")
    return found["max"], found["min"]


def metric(metrics, key):
    if key not in metrics:
        raise FlowError(f"the flow's metrics have no {key}")
    value = metrics[key]
    if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
        raise FlowError(f"{key} is not a number: {value!r}")
    return value


def route_violations(metrics):
    """Design-rule and antenna violations left after detailed routing."""
    drc = metric(metrics, "detailedroute__route__drc_errors")
    antenna = metric(metrics, "detailedroute__antenna__violating__nets")
    if drc < 0 or antenna < 0:
        raise FlowError(f"negative violation count ({drc}, {antenna})")
    return int(drc), int(antenna)


def drv_counts(metrics):
    """Nets over the liberty's slew, capacitance and fanout limits in the flow's final report."""
    counts = {}
    for name in ("slew", "cap", "fanout"):
        value = metric(metrics, f"finish__timing__drv__max_{name}")
        if value < 0 or value != int(value):
            raise FlowError(f"max {name} violations are not a count: {value!r}")
        counts[name] = int(value)
    return counts


def cell_figures(metrics):
    """Standard cells, their area with fillers left out, and the die area, from the final report."""
    cells = metric(metrics, "finish__design__instance__count__stdcell")
    area = metric(metrics, "finish__design__instance__area__stdcell")
    die = metric(metrics, "finish__design__die__area")
    if cells <= 0 or area <= 0 or die < area:
        raise FlowError(f"the final design holds {cells} cells of {area} um2 on a die of {die} um2")
    return int(cells), float(area), float(die)


def check_derates(sdc_text):
    for line in DERATES:
        if line not in sdc_text:
            raise FlowError(f"the final SDC lacks '{line}'")


def read_json(path):
    if not path.is_file():
        raise FlowError(f"missing {path}")
    try:
        return json.loads(path.read_text())
    except json.JSONDecodeError as error:
        raise FlowError(f"{path}: {error}") from None


def flow_variables(make_arguments, names):
    result = subprocess.run(["make", "-s", *make_arguments, *(f"print-{name}" for name in names)],
                            capture_output=True, text=True, timeout=120)
    if result.returncode != 0:
        raise FlowError(f"the flow's variables could not be read: {result.stderr.strip()[-400:]}")
    values = {}
    for line in result.stdout.splitlines():
        name, _, value = line.partition(": ")
        if name in names:
            values[name] = value.strip()
    for name in names:
        if not values.get(name):
            raise FlowError(f"the flow gives no {name}")
    return values


def main(argv=None):
    parser = argparse.ArgumentParser(description="sinc3 through the kit's OpenROAD flow, timed one corner at a time")
    parser.parse_args(argv)
    folder = Path(os.environ.get("SIGNOFF_DIR") or ROOT / "build" / "sinc3_flow").resolve()
    work = folder / "flow"
    try:
        flow_home = os.environ.get("FLOW_HOME")
        if not flow_home or not Path(flow_home, "Makefile").is_file():
            raise FlowError("FLOW_HOME does not name the OpenROAD flow")

        # a fresh work folder, so that every figure comes from this run
        shutil.rmtree(work, ignore_errors=True)
        work.mkdir(parents=True)
        make_arguments = ["-C", flow_home, f"DESIGN_CONFIG={CONFIG}", f"WORK_HOME={work}", f"SINC3_ROOT={ROOT}",
                          f"NUM_CORES={THREADS}"]
        variables = flow_variables(make_arguments, ["RESULTS_DIR", "LOG_DIR", "SLOW_LIB_FILES", "FAST_LIB_FILES"])

        with open(folder / "flow.log", "w") as log:
            result = subprocess.run(["make", *make_arguments, "finish"], stdout=log, stderr=subprocess.STDOUT,
                                    timeout=FLOW_MINUTES * 60)
        if result.returncode != 0:
            raise FlowError(f"the flow failed ({result.returncode}), see {folder / 'flow.log'}")

        results = Path(variables["RESULTS_DIR"])
        logs = Path(variables["LOG_DIR"])
        for name in ("6_final.odb", "6_final.sdc", "6_final.spef"):
            if not (results / name).is_file():
                raise FlowError(f"the flow wrote no {results / name}")
        check_derates((results / "6_final.sdc").read_text())
        drc, antenna = route_violations(read_json(logs / "5_2_route.json"))
        final = read_json(logs / "6_report.json")
        cells, area, die = cell_figures(final)
        drv = drv_counts(final)

        slacks = {}
        for corner in CORNERS:
            report = folder / f"{corner}.slack"
            report.unlink(missing_ok=True)
            environment = dict(os.environ, RESULTS_DIR=str(results), CORNER_REPORT=str(report),
                               CORNER_LIBERTY=variables[f"{corner.upper()}_LIB_FILES"])
            with open(folder / f"{corner}.log", "w") as log:
                result = subprocess.run(["openroad", "-no_init", "-exit", "-threads", "1", str(REPORT_SCRIPT)],
                                        stdout=log, stderr=subprocess.STDOUT, env=environment, timeout=600)
            if result.returncode != 0:
                raise FlowError(f"timing at {corner} failed ({result.returncode}), see {folder / (corner + '.log')}")
            if not report.is_file():
                raise FlowError(f"timing at {corner} wrote no {report}")
            slacks[corner] = parse_worst_slack(report.read_text())
    except (FlowError, OSError, subprocess.TimeoutExpired) as error:
        print(f"sinc3_flow: {error}", file=sys.stderr)
        return 1

    print(f"cells = {cells}")
    print(f"cell_area_um2 = {area:.1f}")
    print(f"die_area_um2 = {die:.1f}")
    print(f"drc_violations = {drc}")
    print(f"antenna_violations = {antenna}")
    print(f"route_violations = {drc + antenna}")
    for name, count in drv.items():
        print(f"max_{name}_violations = {count}")
    for corner in CORNERS:
        setup, hold = slacks[corner]
        print(f"setup_slack_{corner}_ns = {setup:.4f}")
        print(f"hold_slack_{corner}_ns = {hold:.4f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
