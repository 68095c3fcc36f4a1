import argparse
import os
import re
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
TESTBENCH = ROOT / "benches" / "sinc3_power_tb.sv"
POWER_SCRIPT = ROOT / "flow" / "report_power.tcl"
TYPICAL_LIBERTY = "libs.ref/sg13g2_stdcell/lib/sg13g2_stdcell_typ_1p20V_25C.lib"
CELL_MODELS = ("libs.ref/sg13g2_stdcell/verilog/sg13g2_udp.v", "libs.ref/sg13g2_stdcell/verilog/sg13g2_stdcell.v")
SETTLE_CLOCKS = 512
ACTIVITY_CLOCKS = 16384
NUMBER = r"([-+]?\d+(?:\.\d*)?(?:[eE][-+]?\d+)?)"
TOTAL_LINE = re.compile(r"Total\s+" + r"\s+".join([NUMBER] * 4) + r"(?:\s+[\d.]+%)?")
GROUPS = ("Sequential", "Combinational", "Clock")


class PowerError(RuntimeError):
    pass


def parse_power(text):
    """Internal, switching, leakage and total power in W from the Total row of report_power."""
    totals = [TOTAL_LINE.fullmatch(line.strip()) for line in text.splitlines() if line.strip().startswith("Total")]
    totals = [match for match in totals if match]
    if len(totals) != 1:
        raise PowerError(f"the power report has {len(totals)} Total rows, one was expected")
    internal, switching, leakage, total = (float(value) for value in totals[0].groups())
    if min(internal, switching, leakage) < 0 or total <= 0:
        raise PowerError(f"the power report's Total row is not a power: {totals[0].group(0).strip()!r}")
    if abs(internal + switching + leakage - total) > 0.01 * total:
        raise PowerError("the power report's Total row does not add up")
    for group in GROUPS:
        if not re.search(rf"(?m)^{group}\s", text):
            raise PowerError(f"the power report has no {group} row")
    return {"internal": internal, "switching": switching, "leakage": leakage, "total": total}


def parse_annotation(text):
    """Pins annotated from the activity file and pins left without activity, from report_activity_annotation."""
    counts = {}
    for line in text.splitlines():
        words = line.split()
        if not words:
            continue
        if len(words) != 2 or words[0] in counts or not words[1].isdigit():
            raise PowerError(f"unparsed line in the activity annotation: {line!r}")
        counts[words[0]] = int(words[1])
    if set(counts) != {"vcd", "unannotated"}:
        raise PowerError(f"the activity annotation gives {sorted(counts)}, not vcd and unannotated")
    if counts["vcd"] == 0:
        raise PowerError("no pin took its activity from the gate-level run")
    return counts["vcd"], counts["unannotated"]


def read_bits(path, count):
    text = Path(path).read_text().strip()
    if not text or set(text) - {"0", "1"}:
        raise PowerError(f"{path}: a bit file holds only 0 and 1")
    if len(text) < count:
        raise PowerError(f"{path}: {len(text)} bits where {count} are needed")
    return text[:count]


def run(command, log, cwd, timeout, env=None):
    with open(log, "w") as handle:
        result = subprocess.run(command, cwd=cwd, stdout=handle, stderr=subprocess.STDOUT, timeout=timeout, env=env)
    if result.returncode != 0:
        raise PowerError(f"{command[0]} failed ({result.returncode}), see {log}")


def main(argv=None):
    parser = argparse.ArgumentParser(description="decimator power at the modulator clock from a bitstream's activity")
    parser.add_argument("flow", type=Path, help="results folder of the flow (6_final.v, .odb, .sdc, .spef)")
    parser.add_argument("bits", type=Path, help="bit file of a modulator run, one character a clock")
    parser.add_argument("folder", type=Path, help="work folder")
    args = parser.parse_args(argv)
    try:
        kit = os.environ.get("PDK_ROOT")
        if not kit or not Path(kit, "ihp-sg13g2").is_dir():
            raise PowerError("PDK_ROOT does not hold ihp-sg13g2")
        kit = Path(kit, "ihp-sg13g2")
        for name in ("6_final.v", "6_final.odb", "6_final.sdc", "6_final.spef"):
            if not (args.flow / name).is_file():
                raise PowerError(f"missing {args.flow / name}")
        args.folder.mkdir(parents=True, exist_ok=True)
        bits = read_bits(args.bits, SETTLE_CLOCKS + ACTIVITY_CLOCKS)
        (args.folder / "bits.txt").write_text("\n".join(bits) + "\n")

        # gate-level run of the routed netlist for the activity of every net
        binary = args.folder / "sinc3_power"
        run(["iverilog", "-g2012", "-o", str(binary), *(str(kit / model) for model in CELL_MODELS),
             str(args.flow.resolve() / "6_final.v"), str(TESTBENCH)], args.folder / "iverilog.log", args.folder, 300)
        run(["vvp", "-n", str(binary), f"+clocks={ACTIVITY_CLOCKS}", f"+settle={SETTLE_CLOCKS}"],
            args.folder / "vvp.log", args.folder, 900)
        vcd = args.folder / "activity.vcd"
        if not vcd.is_file():
            raise PowerError("the gate-level run wrote no activity")

        report = args.folder / "power.rpt"
        report.unlink(missing_ok=True)
        Path(f"{report}.annotation").unlink(missing_ok=True)
        environment = dict(os.environ, RESULTS_DIR=str(args.flow.resolve()), POWER_VCD=str(vcd),
                           POWER_REPORT=str(report), POWER_LIBERTY=str(kit / TYPICAL_LIBERTY))
        run(["openroad", "-no_init", "-exit", "-threads", "1", str(POWER_SCRIPT)], args.folder / "power.log",
            args.folder, 600, environment)
        if not report.is_file():
            raise PowerError("report_power wrote nothing")
        power = parse_power(report.read_text())
        annotation = Path(f"{report}.annotation")
        if not annotation.is_file():
            raise PowerError("report_activity_annotation wrote nothing")
        annotated, unannotated = parse_annotation(annotation.read_text())
    except (PowerError, OSError, subprocess.TimeoutExpired) as error:
        print(f"sinc3_power: {error}", file=sys.stderr)
        return 1

    ones = bits[SETTLE_CLOCKS:].count("1") / ACTIVITY_CLOCKS
    toggles = sum(a != b for a, b in zip(bits[SETTLE_CLOCKS:], bits[SETTLE_CLOCKS + 1:])) / (ACTIVITY_CLOCKS - 1)
    print(f"annotated_pins = {annotated}")
    print(f"unannotated_pins = {unannotated}")
    print(f"bitstream_ones = {ones:.4f}")
    print(f"bitstream_toggles_per_clock = {toggles:.4f}")
    for name, value in power.items():
        print(f"power_{name}_uw = {value * 1e6:.4f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
