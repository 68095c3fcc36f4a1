import argparse
import contextlib
import fcntl
import hashlib
import io
import os
import re
import shutil
import subprocess
import sys
from collections import namedtuple
from pathlib import Path

from olive.waves import MeasurementError

SEGMENT_S = 15.625e-6
# how far ahead of a failure that came back the next restart begins
LEADS_S = (2e-9, 0.5e-9, 5e-9, 1e-9, 10e-9, 0.2e-9, 20e-9)
RETRIES = 60
OSDI_MODELS = ("psp103.osdi", "psp103_nqs.osdi", "r3_cmc.osdi", "mosvar.osdi")
ABORTED = re.compile(r"timestep too small|simulation aborted|tran simulation\(s\) aborted|"
                     r"transient op failed", re.IGNORECASE)
REACHED = re.compile(r"^segment_end = ([-+0-9.eE]+)", re.MULTILINE)
ITERATIONS = re.compile(r"^Transient iterations = (\d+)\s*$", re.MULTILINE)
POINTS = re.compile(r"^Transient timepoints = (\d+)\s*$", re.MULTILINE)

# folder, under a sign-off run's spec folder, of the runs that several benches share
SHARED = "shared_transients"

# step and largest step are kept as written, stop and start as numbers
Tran = namedtuple("Tran", "step stop start largest")


def split_deck(text):
    """Netlist lines, saved vectors, the tran settings, and the lines that follow tran."""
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
            tran = parse_tran(line)
        elif tran is not None:
            after.append(line)
    if tran is None:
        raise MeasurementError("deck has no tran line")
    if not saves:
        raise MeasurementError("deck saves no vectors")
    return netlist, saves, tran, after


def parse_tran(line):
    words = line.split()[1:]
    if not 2 <= len(words) <= 4:
        raise MeasurementError(f"tran line must give step, stop and at most start and largest step: {line!r}")
    numbers = [spice_number(word) for word in words]
    step, stop = numbers[:2]
    start = numbers[2] if len(numbers) > 2 else 0.0
    largest = numbers[3] if len(numbers) > 3 else None
    if step <= 0 or stop <= 0 or (largest is not None and largest <= 0):
        raise MeasurementError(f"tran step, stop and largest step must be positive: {line!r}")
    if not 0 <= start < stop:
        raise MeasurementError(f"tran start must lie between zero and the stop time: {line!r}")
    return Tran(words[0], stop, start, words[3] if largest is not None else None)


def tran_command(tran):
    words = ["tran", tran.step, f"{tran.stop:.9e}"]
    if tran.start > 0 or tran.largest is not None:
        words.append(f"{tran.start:.9e}")
    if tran.largest is not None:
        words.append(tran.largest)
    return " ".join(words + ["uic"])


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
    write_spiceinit(folder)


def write_spiceinit(folder):
    kit = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2/libs.tech/ngspice/osdi"
    init = ["set num_threads=1", "set ng_nomodcheck", "set norefvalue", "set numdgt=10"]
    init += [f"osdi {kit / model}" for model in OSDI_MODELS]
    (folder / ".spiceinit").write_text("\n".join(init) + "\n")


def run_commands(run, snapshot, ends, saves, tran, after):
    """ngspice commands of one run, from the circuit or a snapshot through its planned segment ends."""
    data = [re.sub(r"^(wrdata\s+)(\S+)", rf"\g<1>part_{run}_\g<2>", line.strip()) for line in after]
    commands = ["set wr_singlescale", "set wr_vecnames"]
    if snapshot is None:
        commands.append("source circuit.sp")
    else:
        commands.append(f"snload circuit.sp {snapshot}")
    commands.append("save " + " ".join(saves))
    # ngspice keeps its run statistics in the snapshot, so a loaded run counts its own work
    # as the difference between the figures after the snapshot is loaded and after the run
    if snapshot is not None:
        commands.append("rusage traniter tranpoints")
    for index, end in enumerate(ends, 1):
        final = end >= tran.stop * (1 - 1e-9)
        if index > 1:
            # the stop condition met last would stop the run again at once
            commands.append("delete all")
        if not final:
            commands.append(f"stop when time > {end:.9e}")
        # the run starts from zero with the supplies ramping up, because in power-down the otas' inner
        # nodes have no dc path and the operating point does not solve at ss_cold
        commands.append(tran_command(tran) if snapshot is None and index == 1 else "resume")
        # vecmax, since a run with a start time may hold a single saved point, which ngspice won't index
        commands.append("let segment_end = vecmax(time)")
        commands.append("print segment_end")
        commands.append("rusage traniter tranpoints")
        if not final:
            # an aborted segment writes what it has and ends the run, so that no snapshot is taken of it
            commands.append(f"if segment_end < {end * (1 - 1e-9):.9e}")
            commands.extend(data + ["quit", "end"])
            commands.append(f"snsave snapshot_{run}_{index}.bin")
    commands.extend(data + ["quit"])
    return "\n".join(commands) + "\n"


def run_ngspice(folder, commands, log):
    result = subprocess.run(["ngspice", "-p"], input=commands, cwd=folder, capture_output=True, text=True)
    output = result.stdout + result.stderr
    log.write(output)
    return output, result.returncode


def run_outcome(output, returncode, ends, loaded):
    """Segment ends reached in order, whether the run failed, and its work, None where it printed no counts."""
    reached = [float(value) for value in REACHED.findall(output)]
    done = []
    for end, time in zip(ends, reached):
        if time < end * (1 - 1e-9):
            break
        done.append(time)
    failed = bool(ABORTED.search(output)) or returncode != 0 or len(done) < len(ends)
    failure = reached[len(done)] if failed and len(reached) > len(done) else None
    return done, failed, failure, run_work(output, loaded, len(reached))


def run_work(output, loaded, segments):
    """Newton iterations and time points of one run, or None where ngspice printed no figures."""
    iterations = [int(value) for value in ITERATIONS.findall(output)]
    points = [int(value) for value in POINTS.findall(output)]
    wanted = segments + (1 if loaded else 0)
    if segments == 0 or len(iterations) != wanted or len(points) != wanted:
        return None
    if loaded:
        return iterations[-1] - iterations[0], points[-1] - points[0]
    return iterations[-1], points[-1]


def merge_parts(folder, outputs, pieces):
    """One data file from the accepted pieces (run, start, end), each the rows of its run after start up to end."""
    for name in outputs:
        header, rows = None, []
        for run, start, end in pieces:
            part = folder / f"part_{run}_{name}"
            if not part.is_file():
                raise MeasurementError(f"run {run} wrote no {name}")
            lines = part.read_text().splitlines()
            if len(lines) < 2:
                raise MeasurementError(f"run {run} wrote an empty {name}")
            if header is None:
                header = lines[0]
            first = not rows
            for line in lines[1:]:
                time = float(line.split()[0])
                if (time > start or (first and time >= start)) and time <= end * (1 + 1e-12):
                    rows.append(line)
        (folder / name).write_text("\n".join([header, *rows]) + "\n")


def plan(start, stop_time, span=SEGMENT_S):
    """Segment ends from start to the stop time, a snapshot every span."""
    ends = []
    end = start
    while end < stop_time * (1 - 1e-9):
        end = min(end + span, stop_time)
        ends.append(end)
    return ends


def simulate(deck, folder, root):
    netlist, saves, tran, after = split_deck(deck.read_text())
    outputs = [line.split()[1] for line in after if line.split()[0].lower() == "wrdata"]
    if not outputs:
        raise MeasurementError("deck writes no data after tran")
    write_circuit(folder, netlist, root)
    stop_time = tran.stop

    # accepted segments as (run, start, end, snapshot); each but the last leaves its snapshot
    accepted = []
    run = retries = repeats = 0
    iterations = points = uncounted = 0
    last_failure = None
    ends = plan(0.0, stop_time)
    with open(folder / "transient.log", "w") as log:
        while True:
            start = accepted[-1][2] if accepted else 0.0
            snapshot = accepted[-1][3] if accepted else None
            run += 1
            commands = run_commands(run, snapshot, ends, saves, tran, after)
            done, failed, failure, work = run_outcome(*run_ngspice(folder, commands, log), ends, snapshot is not None)
            if work is not None:
                iterations += work[0]
                points += work[1]
            else:
                uncounted += 1
            # a run that ended without writing its data gives no segment, since its rows are gone
            if not all((folder / f"part_{run}_{name}").is_file() for name in outputs):
                done = []
            for index, end in enumerate(done, 1):
                final = end >= stop_time * (1 - 1e-9)
                accepted.append((run, accepted[-1][2] if accepted else 0.0, end,
                                 None if final else f"snapshot_{run}_{index}.bin"))
            if not failed:
                if work is None:
                    raise MeasurementError(f"run {run} printed no iteration and time point counts")
                if accepted and accepted[-1][2] >= stop_time * (1 - 1e-9):
                    break
                ends = plan(accepted[-1][2], stop_time)
                continue

            retries += 1
            print(f"note: run {run} failed near {failure} s, restart {retries}", file=sys.stderr)
            if retries > RETRIES:
                raise MeasurementError(f"transient failed {retries} times, last near {failure} s")
            if failure is None:
                raise MeasurementError(f"run {run} stopped without printing the time that it reached")
            if not accepted and failure < 1e-9:
                raise MeasurementError("the transient failed at its operating point")

            # the run is exact up to the failure, so a shorter run from the last snapshot ends before it,
            # and the restart from that new snapshot takes a fresh integration history. A failure that
            # comes back at the same time is led into by the breakpoints of the clock edges from any
            # earlier start, so the next short run ends just ahead of it, each time by another lead
            repeats = repeats + 1 if last_failure is not None and abs(failure - last_failure) < 1e-9 else 0
            last_failure = failure
            start = accepted[-1][2] if accepted else 0.0
            if repeats == 0:
                end = start + 0.5 * (failure - start)
            else:
                end = failure - LEADS_S[(repeats - 1) % len(LEADS_S)]
                while accepted and accepted[-1][2] >= end:
                    accepted.pop()
                start = accepted[-1][2] if accepted else 0.0
            if end <= start:
                raise MeasurementError(f"the transient failed at {failure} s with no earlier snapshot")
            # the short run alone, then the rest from its snapshot
            ends = [end]
    merge_parts(folder, outputs, [(run, start, end) for run, start, end, _ in accepted])
    runs = len({entry[0] for entry in accepted})
    print(f"note: {len(accepted)} segments in {runs} accepted runs, {run} runs, counts summed over every run")
    if uncounted:
        print(f"note: {uncounted} failed runs printed no counts and are left out of them")
    print(f"restarts = {retries}")
    print(f"newton_iterations = {iterations}")
    print(f"time_points = {points}")
    print(f"simulated_us = {stop_time * 1e6:.4f}")


def run_key(deck, root):
    """Digest of all that a run of the deck depends on: its text and the files that it includes, the header and
    cells that signoff writes for the corner, and the corner's settings. Benches that share a run must list the
    same cells."""
    digest = hashlib.sha256()

    def add(label, data):
        digest.update(f"\0{label}\0{len(data)}\0".encode() + data)

    text = deck.read_text()
    add("deck", text.encode())
    for line in resolve_includes(text.splitlines(), root):
        words = line.split()
        if words and words[0].lower() == ".include" and len(words) == 2:
            add(words[1], Path(words[1]).read_bytes())
    # without their comment lines, since signoff names the bench in the first line of the cells
    for name in ("SIGNOFF_HEADER", "SIGNOFF_NETLIST"):
        path = os.environ.get(name)
        if not path:
            raise MeasurementError(f"{name} must be set")
        lines = [line for line in Path(path).read_text().splitlines() if not line.startswith("*")]
        add(name, "\n".join(lines).encode())
    for name in sorted(os.environ):
        if name.startswith("SIGNOFF_") and name not in ("SIGNOFF_DIR", "SIGNOFF_HEADER", "SIGNOFF_NETLIST"):
            add(name, os.environ[name].encode())
    return digest.hexdigest()


def shared_place(deck, root):
    """The folder where the benches of one sign-off run share the run of this deck at this corner, or None.

    signoff runs each bench at each corner in SIGNOFF_DIR = SPEC/BENCH/CORNER and empties its own tree at the start
    of every run, so a folder under SPEC lives for one run. Outside a sign-off run, or in a folder of another
    shape, nothing is shared.
    """
    run = os.environ.get("SIGNOFF_DIR")
    if not run:
        return None
    run = Path(run).resolve()
    if len(run.parents) < 3 or run.parents[1].name != "spec":
        return None
    return run.parents[1] / SHARED / f"{deck.stem}-{run_key(deck, root)[:20]}"


def simulate_shared(deck, folder, root):
    """Simulate the deck, or take the run of the same deck, cells and corner that another bench of this sign-off
    run has made, and copy its data into folder.

    dc_pos and model_agree run the same deck at each corner, as do dc_neg and model_states at tt. The first bench
    to ask simulates the deck in the shared folder under a lock, and the others wait for it and then copy its data
    and print its counts. A run that failed leaves no mark of completion, so the next bench simulates it again.
    """
    place = shared_place(deck, root)
    if place is None:
        simulate(deck, folder, root)
        return
    place.mkdir(parents=True, exist_ok=True)
    done = place / "figures.txt"
    with open(place / "lock", "w") as lock:
        fcntl.flock(lock, fcntl.LOCK_EX)
        if done.is_file():
            print(f"note: {deck} at this corner was simulated for another bench of this sign-off run in {place}; "
                  f"its data are copied and its counts printed")
        else:
            # a run that failed here before leaves its parts and snapshots, which must not mix with the new ones
            for entry in place.iterdir():
                if entry.is_dir():
                    shutil.rmtree(entry)
                elif entry.name != "lock":
                    entry.unlink()
            printed = io.StringIO()
            with contextlib.redirect_stdout(printed):
                simulate(deck, place, root)
            (place / "bench.txt").write_text(f"{folder}\n")
            done.write_text(printed.getvalue())
            print(f"note: {deck} simulated in {place}, shared with any other bench of this sign-off run that runs "
                  f"it at this corner")
    _, _, _, after = split_deck(deck.read_text())
    for line in after:
        words = line.split()
        if words[0].lower() == "wrdata":
            shutil.copyfile(place / words[1], Path(folder) / words[1])
    print(done.read_text(), end="")


def main(argv=None):
    parser = argparse.ArgumentParser(description="long modulator transient in restartable segments")
    parser.add_argument("deck", type=Path)
    parser.add_argument("--shared", action="store_true",
                        help="share the run with the other benches of a sign-off run that simulate the same deck")
    args = parser.parse_args(argv)
    folder = Path(os.environ.get("SIGNOFF_DIR") or ".")
    try:
        if args.shared:
            simulate_shared(args.deck, folder, Path.cwd())
        else:
            simulate(args.deck, folder, Path.cwd())
    except (OSError, MeasurementError) as error:
        print(f"transient: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
