import argparse
import re
import sys
from pathlib import Path

from olive.crossings import FIGURE_ITEM, drawn_text, read_config, spec_rows
from olive.waves import MeasurementError

GENERATOR = "olive/startup_report.py"
RUN_LINE = re.compile(r"^startup (\S+) enable_phase=(\S+): (.+)$")
FIGURES = ("summing_cm_v", "tail_headroom_v", "cm_error_mv")
ROWS = {"summing_cm_v": "start_summing_cm", "tail_headroom_v": "start_tail_headroom", "cm_error_mv": "cm_start"}


def read_log(path):
    """Figures of every start-up run in a signoff sim log, keyed by corner and enable phase."""
    path = Path(path)
    if not path.is_file():
        raise MeasurementError(f"{path}: no such log")
    runs = {}
    for line in path.read_text().splitlines():
        match = RUN_LINE.match(line)
        if not match:
            continue
        corner, phase, rest = match.groups()
        try:
            phase = float(phase)
        except ValueError:
            raise MeasurementError(f"{path}: enable phase {phase!r} is not a number") from None
        figures = {}
        for item in rest.split(", "):
            parsed = FIGURE_ITEM.match(item.strip())
            if parsed:
                figures[parsed.group(1)] = float(parsed.group(2))
        missing = [name for name in FIGURES if name not in figures]
        runs[(corner, phase)] = (figures, f"no {', '.join(missing)}: {rest}" if missing else "")
    if not runs:
        raise MeasurementError(f"{path}: no start-up runs")
    return runs


def limits(config):
    rows = {row.name: row for row in spec_rows(read_config(config))}
    found = {}
    for figure, name in ROWS.items():
        if name not in rows:
            raise MeasurementError(f"{config}: no row {name}")
        found[figure] = rows[name]
    return found


def report(runs, rows):
    """Markdown table of the runs against the rows' limits, and whether every run held them."""
    lines = ["| corner | en after a rising clk edge (periods) | " + " | ".join(
        f"{figure} ({rows[figure].limit_text()})" for figure in FIGURES) + " |"]
    lines.append("|---|---|" + "---|" * len(FIGURES))
    held = True
    for (corner, phase), (figures, problem) in sorted(runs.items()):
        if problem:
            held = False
            lines.append(f"| {corner} | {phase:g} | " + " | ".join("failed" for _ in FIGURES) + " |")
            continue
        cells = []
        for figure in FIGURES:
            value = figures[figure]
            ok = rows[figure].holds(value)
            held = held and ok
            cells.append(f"{value:.4g}" if ok else f"{value:.4g}, missed")
        lines.append(f"| {corner} | {phase:g} | " + " | ".join(cells) + " |")
    return "\n".join(lines), held


def phase_spreads(runs):
    """Largest minus smallest summing_cm_v over the phases of each corner with two phases or more."""
    values = {}
    for (corner, _), (figures, problem) in runs.items():
        if not problem:
            values.setdefault(corner, []).append(figures["summing_cm_v"])
    return {corner: max(found) - min(found) for corner, found in values.items() if len(found) > 1}


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m olive.startup_report",
                                     description="start-up runs at several enable phases, as a table in doc/")
    parser.add_argument("log", type=Path, help="output of signoff sim for the startup bench")
    parser.add_argument("target", type=Path)
    parser.add_argument("--config", type=Path, required=True)
    args = parser.parse_args(argv)
    try:
        runs = read_log(args.log)
        table, held = report(runs, limits(args.config))
    except MeasurementError as error:
        print(f"startup_report: {error}", file=sys.stderr)
        return 1
    failed = [f"{corner} at {phase:g}: {problem}" for (corner, phase), (_, problem) in sorted(runs.items()) if problem]
    text = [
        "# Start-up from enable",
        "",
        "The modulator was started with en rising at several phases of clk, as a fraction of the period after a "
        "rising edge, and converted +0.15 V from enable. Each run is the transistor modulator of the cm_start row "
        f"({drawn_text(args.config)}), simulated by `signoff sim` on "
        f"`{args.config}` through `make startup`, outside CI. The figures are those of cm_start: the common mode "
        "of OTA1's summing nodes and the headroom of its tail at the end of the first p2 after rst, and the "
        "largest output common-mode error from clock 20 to clock 40. Limits are those of the project's rows.",
        "",
        table,
        "",
    ]
    if failed:
        text += ["Runs that gave no figures:", ""] + [f"- {item}" for item in failed] + [""]
    spreads = phase_spreads(runs)
    if spreads:
        text += ["Largest difference between the phases of a corner: " + ", ".join(
            f"{corner} {spread * 1000:.2f} mV of summing_cm_v" for corner, spread in sorted(spreads.items())) + ".", ""]
    text += [f"Written by `{GENERATOR}` from the runs' log.", ""]
    args.target.write_text("\n".join(text))
    print(f"startup_report: {len(runs)} runs, {'every row held' if held else 'a row was missed'}")
    return 0 if held else 1


if __name__ == "__main__":
    sys.exit(main())
