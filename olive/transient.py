import argparse
import os
import re
import subprocess
import sys
from pathlib import Path

from olive.waves import MeasurementError

SEGMENT_S = 15.625e-6
RETRIES = 60
OSDI_MODELS = ("psp103.osdi", "psp103_nqs.osdi", "r3_cmc.osdi", "mosvar.osdi")
ABORTED = re.compile(r"timestep too small|simulation aborted|tran simulation\(s\) aborted|"
                     r"transient op failed", re.IGNORECASE)
REACHED = re.compile(r"^time\[length\(time\)-1\] = ([-+0-9.eE]+)", re.MULTILINE)


def split_deck(text):
    """Netlist lines, saved vectors, tran step and stop, and the lines that follow tran."""
    lines = text.splitlines()
    if not lines:
        raise MeasurementError("empty deck")
    try:
        start = next(i for i, line in enumerate(lines) if line.strip().lower() == ".control")
        end = next(i for i, line in enumerate(lines) if line.strip().lower() == ".endc")
    except StopIteration:
        raise MeasurementError("deck has no .control block") from None
    netlist = [line for line in lines[:start] if line.strip().lower() != ".end"]
    saves, tran, after = [], None, []
    for line in lines[start + 1:end]:
        words = line.split()
        if not words:
            continue
        keyword = words[0].lower()
        if keyword == "save":
            saves.extend(words[1:])
        elif keyword == "tran":
            if len(words) != 3:
                raise MeasurementError(f"tran line must give step and stop only: {line!r}")
            tran = (words[1], spice_number(words[2]))
        elif tran is not None:
            after.append(line)
    if tran is None:
        raise MeasurementError("deck has no tran line")
    if not saves:
        raise MeasurementError("deck saves no vectors")
    return netlist, saves, tran, after


def spice_number(text):
    scale = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "k": 1e3}
    match = re.fullmatch(r"([-+0-9.eE]+)([a-zA-Z]*)", text)
    if not match:
        raise MeasurementError(f"not a number: {text!r}")
    suffix = match.group(2).lower()
    return float(match.group(1)) * (scale.get(suffix[:1], 1.0) if suffix else 1.0)


def resolve_includes(lines, root):
    resolved = []
    for line in lines:
        words = line.split()
        if words and words[0].lower() == ".include" and len(words) == 2 and not os.path.isabs(words[1]):
            line = f".include {root / words[1]}"
        resolved.append(line)
    return resolved


def write_circuit(folder, netlist, root):
    header = os.environ.get("SIGNOFF_HEADER")
    cells = os.environ.get("SIGNOFF_NETLIST")
    if not header or not cells:
        raise MeasurementError("SIGNOFF_HEADER and SIGNOFF_NETLIST must be set")
    body = resolve_includes(netlist[1:], root)
    text = "\n".join([netlist[0], f".include {header}", f".include {cells}", *body, ".end", ""])
    (folder / "circuit.sp").write_text(text)
    kit = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2/libs.tech/ngspice/osdi"
    init = ["set num_threads=1", "set ng_nomodcheck", "set norefvalue", "set numdgt=10"]
    init += [f"osdi {kit / model}" for model in OSDI_MODELS]
    (folder / ".spiceinit").write_text("\n".join(init) + "\n")


def segment_commands(index, start_snapshot, stop_time, final, saves, tran, after):
    commands = ["set wr_singlescale", "set wr_vecnames"]
    if start_snapshot is None:
        commands.append("source circuit.sp")
    else:
        commands.append(f"snload circuit.sp {start_snapshot}")
    commands.append("save " + " ".join(saves))
    if not final:
        commands.append(f"stop when time > {stop_time:.9e}")
    # the run starts from zero with the supplies ramping up, because in power-down the otas' inner
    # nodes have no dc path and the operating point does not solve at ss_cold
    commands.append(f"tran {tran[0]} {tran[1]:.9e} uic" if start_snapshot is None else "resume")
    commands.append("print time[length(time)-1]")
    if not final:
        commands.append(f"snsave snapshot_{index}.bin")
    for line in after:
        commands.append(re.sub(r"^(wrdata\s+)(\S+)", rf"\g<1>part_{index}_\g<2>", line.strip()))
    commands.append("quit")
    return "\n".join(commands) + "\n"


def run_segment(folder, commands, log):
    result = subprocess.run(["ngspice", "-p"], input=commands, cwd=folder, capture_output=True, text=True)
    output = result.stdout + result.stderr
    log.write(output)
    reached = REACHED.findall(output)
    failed = bool(ABORTED.search(output)) or result.returncode != 0 or not reached
    return failed, (float(reached[-1]) if reached else None)


def merge_parts(folder, outputs, indices):
    for name in outputs:
        header, rows, last = None, [], None
        for index in indices:
            part = folder / f"part_{index}_{name}"
            if not part.is_file():
                raise MeasurementError(f"segment {index} wrote no {name}")
            lines = part.read_text().splitlines()
            if header is None:
                header = lines[0]
            for line in lines[1:]:
                time = float(line.split()[0])
                if last is None or time > last:
                    rows.append(line)
                    last = time
        (folder / name).write_text("\n".join([header, *rows]) + "\n")


def simulate(deck, folder, root):
    netlist, saves, tran, after = split_deck(deck.read_text())
    outputs = [line.split()[1] for line in after if line.split()[0].lower() == "wrdata"]
    if not outputs:
        raise MeasurementError("deck writes no data after tran")
    write_circuit(folder, netlist, root)
    stop_time = tran[1]

    # accepted segments as (run index, end time); each but the last leaves snapshot_<index>.bin
    accepted = []
    run = retries = repeats = 0
    span = SEGMENT_S
    last_failure = None
    with open(folder / "transient.log", "w") as log:
        while True:
            start = accepted[-1][1] if accepted else 0.0
            snapshot = f"snapshot_{accepted[-1][0]}.bin" if accepted else None
            stop = min(start + span, stop_time)
            final = stop >= stop_time * (1 - 1e-9)
            run += 1
            failed, reached = run_segment(folder, segment_commands(run, snapshot, stop, final, saves, tran, after), log)
            if not failed and reached is not None and reached >= stop * (1 - 1e-9):
                accepted.append((run, reached))
                span = SEGMENT_S
                if final:
                    break
                continue

            retries += 1
            print(f"note: run {run} failed near {reached} s, restart {retries}", file=sys.stderr)
            if retries > RETRIES:
                raise MeasurementError(f"transient failed {retries} times, last near {reached} s")
            if reached is None or (not accepted and reached < 1e-9):
                raise MeasurementError("the transient failed at its operating point")

            # the run is exact up to the failure, so a shorter run from the same snapshot ends before
            # it, and the restart from that new snapshot takes a fresh integration history; a failure
            # that comes back at the same time steps further back each time
            repeats = repeats + 1 if last_failure is not None and abs(reached - last_failure) < 1e-9 else 0
            last_failure = reached
            for _ in range(repeats):
                if accepted:
                    accepted.pop()
            start = accepted[-1][1] if accepted else 0.0
            span = (0.5 if repeats % 2 == 0 else 0.37) * (reached - start)
            if span <= 0:
                raise MeasurementError(f"the transient failed at {reached} s with no earlier snapshot")
    merge_parts(folder, outputs, [index for index, _ in accepted])
    print(f"note: {len(accepted)} segments, {retries} restarts")


def main(argv=None):
    parser = argparse.ArgumentParser(description="long modulator transient in restartable segments")
    parser.add_argument("deck", type=Path)
    args = parser.parse_args(argv)
    folder = Path(os.environ.get("SIGNOFF_DIR") or ".")
    try:
        simulate(args.deck, folder, Path.cwd())
    except (OSError, MeasurementError) as error:
        print(f"transient: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
