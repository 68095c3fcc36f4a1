import argparse
import re
import sys
import tomllib
from dataclasses import dataclass
from pathlib import Path

from olive.waves import MeasurementError

GENERATOR = "olive/crossings.py"
FIGURE_LINE = re.compile(r"^(\S+) (\S+): (.+)$")
FIGURE_ITEM = re.compile(r"^([A-Za-z_][A-Za-z0-9_]*)=([-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?)$")
SCHEMATIC_LINE = re.compile(r"Schematic of ([^;]+);")
MORE_CELLS = re.compile(r" and \d+ more$")


@dataclass(frozen=True)
class Row:
    name: str
    bench: str
    figure: str
    low: float | None
    high: float | None
    unit: str
    stretch: bool

    def limit_text(self):
        unit = f" {self.unit}" if self.unit else ""
        if self.low is not None and self.high is not None:
            text = f"exactly {number(self.low)}{unit}" if self.low == self.high else \
                f"{number(self.low)} to {number(self.high)}{unit}"
        elif self.low is not None:
            text = f"at least {number(self.low)}{unit}"
        else:
            text = f"at most {number(self.high)}{unit}"
        return f"{text}, stretch" if self.stretch else text

    def holds(self, value):
        return (self.low is None or value >= self.low) and (self.high is None or value <= self.high)


@dataclass
class Run:
    bench: str
    corner: str
    figures: dict
    problem: str = ""


def number(value):
    return f"{value:g}"


def drawn_text(config_path):
    """The drawn cells of a configuration and its includes, as a phrase for the generated reports."""
    drawn = sorted(cell["name"] for cell in read_config(config_path).get("cell", []) if "layout" in cell)
    return f"{', '.join(drawn)} extracted, the other cells from their schematics" if drawn else "every cell from its schematic"


def read_config(path, seen=None):
    """The tables of a configuration with those of its includes, which add up."""
    path = Path(path)
    seen = set() if seen is None else seen
    if path.resolve() in seen:
        raise MeasurementError(f"{path}: included twice")
    seen.add(path.resolve())
    if not path.is_file():
        raise MeasurementError(f"{path}: no such configuration")
    with path.open("rb") as handle:
        table = tomllib.load(handle)
    merged = {"corner": [], "spec": [], "cell": []}
    includes = table.get("include", [])
    for include in [includes] if isinstance(includes, str) else includes:
        for key, values in read_config(include, seen).items():
            merged[key].extend(values)
    for key in merged:
        merged[key].extend(table.get(key, []))
    return merged


def spec_rows(config):
    rows = []
    for entry in config["spec"]:
        figure = entry.get("figure", "")
        if "." not in figure or ("min" not in entry and "max" not in entry):
            raise MeasurementError(f"spec row {entry.get('name')!r} has no bench figure and limit")
        bench, name = figure.split(".", 1)
        rows.append(Row(entry["name"], bench, name, entry.get("min"), entry.get("max"), entry.get("unit", ""),
                        bool(entry.get("stretch", False))))
    return rows


def read_log(path, bench, corners):
    """Figures that one signoff sim run printed, a Run for each corner asked for."""
    runs = {corner: Run(bench, corner, {}) for corner in corners}
    path = Path(path)
    if not path.is_file():
        for run in runs.values():
            run.problem = f"no log {path}"
        return runs, []
    schematic = []
    for number_of_line, line in enumerate(path.read_text(errors="replace").splitlines(), start=1):
        found = SCHEMATIC_LINE.search(line)
        if found:
            # a long list ends in 'and N more', whose cells other runs may name
            cells = MORE_CELLS.sub("", found.group(1))
            schematic.extend(cell.strip() for cell in cells.split(","))
        match = FIGURE_LINE.match(line)
        if not match or match.group(1) != bench:
            continue
        corner = match.group(2)
        if corner not in runs:
            raise MeasurementError(f"{path}:{number_of_line}: figures at {corner!r}, which was not asked for")
        run = runs[corner]
        if run.figures or run.problem:
            run.problem = f"{path}:{number_of_line}: figures printed twice at {corner}"
            run.figures = {}
            continue
        figures = {}
        for item in match.group(3).split(", "):
            parsed = FIGURE_ITEM.match(item.strip())
            if not parsed:
                run.problem = f"{path}:{number_of_line}: unreadable figure {item.strip()!r}"
                figures = {}
                break
            figures[parsed.group(1)] = parsed.group(2)
        run.figures = figures
    for run in runs.values():
        if not run.figures and not run.problem:
            run.problem = f"{path}: no figures printed at {run.corner}"
    return runs, schematic


def judge(runs, rows):
    """Rows of the table: bench, crossing, figure, value, limit and status."""
    table = []
    for run in runs:
        for row in rows:
            if row.bench != run.bench:
                continue
            printed = run.figures.get(row.figure)
            if printed is None:
                status = "failed, " + (run.problem or f"{row.figure} not printed")
                table.append((run.bench, run.corner, row.figure, "none", row.limit_text(), status))
                continue
            status = "met" if row.holds(float(printed)) else "missed"
            table.append((run.bench, run.corner, row.figure, printed, row.limit_text(), status))
    return table


def corner_words(corner):
    passives = []
    for key in ("res", "cap"):
        passives.append(f"{key} {corner.get(key, 'typ')}")
    return f"{corner['process']}, {number(corner['vdd'])} V, {number(corner['temp'])} C, {', '.join(passives)}"


def markdown_table(header, rows):
    lines = ["| " + " | ".join(header) + " |", "|" + "---|" * len(header)]
    lines += ["| " + " | ".join(str(cell) for cell in row) + " |" for row in rows]
    return lines


def report(config_path, plan, runs, rows, schematic):
    config = read_config(config_path)
    corners = {corner["name"]: corner for corner in config["corner"]}
    drawn = sorted(cell["name"] for cell in config["cell"] if "layout" in cell)
    used = [corner for corner in dict.fromkeys(corner for _, corner in plan)]
    table = judge(runs, rows)
    unmet = [line for line in table if line[5] != "met"]

    text = [f"<!-- generated by {GENERATOR} from the logs of make crossings -->", "",
            "# Crossings of the supply and temperature ranges", ""]
    blocks = sorted({bench for bench, _ in plan} - {"dc_pos"})
    text.append(
        "The locked corners pair the slow process with 1.08 V and the fast one with 1.32 V. `make crossings` runs "
        f"each block bench ({', '.join(blocks)}) once at each crossing below, and the modulator's dc_pos run at "
        "ff_hot_lv, outside CI, through `signoff sim` on tests/cases/crossings.toml, which adds these corners to "
        "the project's configuration.")
    if drawn:
        text.append(
            f"The drawn cells ({', '.join(drawn)}) were simulated from their extracted layouts, as their layout keys "
            "in the project's configuration ask, and every other cell from its schematic"
            + (f" ({', '.join(sorted(set(schematic)))}, as the runs printed)." if schematic else "."))
    else:
        text.append("Every cell was simulated from its schematic.")
    text.append(
        "Each limit is the row's limit in the project's configuration or its locked limits. Rows that the "
        "configuration holds at fewer corners, such as the switch rows at ss_cold, are compared here at every "
        "crossing with the same limit. A stretch row gates nothing.")
    text.append("")

    text += markdown_table(("crossing", "process, supply, temperature, passives"),
                           [(name, corner_words(corners[name])) for name in used])
    text.append("")
    text += markdown_table(("bench", "crossing", "figure", "value", "limit", "status"), table)
    text.append("")

    text.append("## Misses and failures")
    text.append("")
    if unmet:
        for bench, corner, figure, value, limit, status in unmet:
            if status.startswith("failed"):
                text.append(f"- {bench} at {corner}: {figure} {status}.")
            else:
                text.append(f"- {bench} at {corner}: {figure} = {value}, limit {limit}.")
    else:
        text.append("None: every row was met at every crossing.")
    text.append("")

    judged = {(row.bench, row.figure) for row in rows}
    names = []
    for run in runs:
        names += [(run.bench, name) for name in run.figures if (run.bench, name) not in judged]
    if names:
        text.append("## Figures without a row")
        text.append("")
        header = ("bench", "figure") + tuple(used)
        lines = []
        for bench, name in dict.fromkeys(names):
            values = {run.corner: run.figures.get(name, "") for run in runs if run.bench == bench}
            lines.append((bench, name) + tuple(values.get(corner, "") for corner in used))
        text += markdown_table(header, lines)
        text.append("")
    return "\n".join(text), unmet


def parse_plan(benches, corners, modulator):
    plan = [(bench, corner) for bench in benches for corner in corners]
    for entry in modulator:
        bench, _, corner = entry.partition("=")
        if not corner:
            raise MeasurementError(f"modulator run {entry!r} is not BENCH=CORNER")
        plan.append((bench, corner))
    return plan


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m olive.crossings",
                                     description="table of the crossing runs from their signoff sim logs")
    parser.add_argument("config", help="configuration that the runs used")
    parser.add_argument("logs", help="folder with one BENCH.log of signoff sim output for each bench")
    parser.add_argument("output", help="markdown file to write")
    parser.add_argument("--corners", required=True, help="crossings of the block benches, with commas between")
    parser.add_argument("--benches", required=True, nargs="+", help="block benches")
    parser.add_argument("--modulator", nargs="*", default=[], help="modulator runs as BENCH=CORNER")
    args = parser.parse_args(argv)

    try:
        plan = parse_plan(args.benches, args.corners.split(","), args.modulator)
        rows = spec_rows(read_config(args.config))
        runs, schematic = [], []
        for bench in dict.fromkeys(bench for bench, _ in plan):
            corners = [corner for name, corner in plan if name == bench]
            found, cells = read_log(Path(args.logs) / f"{bench}.log", bench, corners)
            runs += list(found.values())
            schematic += cells
        text, unmet = report(args.config, plan, runs, rows, schematic)
    except MeasurementError as error:
        print(f"crossings: {error}", file=sys.stderr)
        return 2
    Path(args.output).write_text(text + "\n")
    for bench, corner, figure, value, limit, status in unmet:
        print(f"{bench} {corner}: {figure} = {value}, {limit}, {status}")
    gating = [line for line in unmet if line[5].startswith("failed") or not line[4].endswith("stretch")]
    return 1 if gating else 0


if __name__ == "__main__":
    sys.exit(main())
