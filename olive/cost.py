import argparse
import sys
from pathlib import Path

from olive.netlist import count_devices, logical_lines
from olive.waves import MeasurementError

PERIOD_US = 3.90625
TOP = ".top"
FIGURES = ("simulated_us", "newton_iterations", "time_points", "restarts")


def deck_lines(path, title=True, depth=0):
    """Logical lines of a deck with its includes read in place, outside .control and up to .end.

    Model libraries named by .lib are left out, since the kit's devices are counted by name. A relative
    include is taken from the including file's folder, as ngspice does.
    """
    if depth > 20:
        raise MeasurementError(f"{path}: includes nest too deep")
    path = Path(path)
    try:
        text = path.read_text()
    except OSError as error:
        raise MeasurementError(f"{path}: {error.strerror or error}") from None
    raw = text.splitlines()
    if title:
        raw = raw[1:]
    lines = []
    control = False
    for line in logical_lines("\n".join(raw)):
        words = line.split()
        keyword = words[0].lower()
        if control:
            control = keyword != ".endc"
            continue
        if keyword == ".control":
            control = True
        elif keyword == ".end":
            break
        elif keyword in (".include", ".inc"):
            if len(words) != 2:
                raise MeasurementError(f"{path}: unreadable include: {line}")
            name = Path(words[1].strip("'\""))
            lines.extend(deck_lines(name if name.is_absolute() else path.parent / name, False, depth + 1))
        else:
            lines.append(line)
    if control:
        raise MeasurementError(f"{path}: .control without .endc")
    return lines


def deck_subcircuits(lines):
    """Subcircuits of a flattened deck and, under TOP, the models of its top-level instances.

    ngspice keeps the first of two definitions of a subcircuit and ignores the second, and so does this.
    """
    subcircuits = {TOP: []}
    current = None
    for line in lines:
        words = line.split()
        keyword = words[0].lower()
        if keyword == ".subckt":
            name = words[1].lower()
            current = [] if name in subcircuits else subcircuits.setdefault(name, [])
        elif keyword == ".ends":
            if current is None or current is subcircuits[TOP]:
                raise MeasurementError(f".ends without .subckt: {line}")
            current = None
        elif keyword[0] == "x":
            names = [word for word in words[1:] if "=" not in word]
            if not names:
                raise MeasurementError(f"instance without a model: {line}")
            (subcircuits[TOP] if current is None else current).append(names[-1].lower())
    if current is not None:
        raise MeasurementError("a .subckt has no .ends")
    return subcircuits


def deck_mosfets(path):
    counts = count_devices(deck_subcircuits(deck_lines(path)), TOP)
    mosfets = counts["sg13_lv_nmos"] + counts["sg13_lv_pmos"]
    if mosfets == 0:
        raise MeasurementError(f"{path}: no MOSFET in the deck")
    return mosfets


def read_figures(path):
    figures = {}
    try:
        lines = Path(path).read_text().splitlines()
    except OSError as error:
        raise MeasurementError(f"{path}: {error.strerror or error}") from None
    for line in lines:
        words = line.split()
        if len(words) == 3 and words[1] == "=" and words[0] in FIGURES:
            try:
                figures[words[0]] = float(words[2])
            except ValueError:
                raise MeasurementError(f"{path}: unreadable figure: {line}") from None
    missing = [name for name in FIGURES if name not in figures]
    if missing:
        raise MeasurementError(f"{path}: the run printed no {', '.join(missing)}")
    return figures


def read_cpu_seconds(path):
    """User plus system seconds from a file of /usr/bin/time -f '%U %S'."""
    try:
        words = Path(path).read_text().split()
    except OSError as error:
        raise MeasurementError(f"{path}: {error.strerror or error}") from None
    try:
        user, system = (float(word) for word in words[-2:])
    except ValueError:
        raise MeasurementError(f"{path}: no user and system seconds") from None
    return user + system


def clock_cost(figures, mosfets, cpu_seconds, period_us=PERIOD_US):
    clocks = figures["simulated_us"] / period_us
    if not clocks > 0:
        raise MeasurementError(f"the run simulated {figures['simulated_us']:g} us")
    iterations = figures["newton_iterations"] / clocks
    return {
        "clocks": clocks,
        "restarts": figures["restarts"],
        "mosfets": mosfets,
        "time_points_per_clock": figures["time_points"] / clocks,
        "newton_iterations_per_clock": iterations,
        "device_evaluations_per_clock": mosfets * iterations,
        "cpu_s_per_clock": cpu_seconds / clocks,
    }


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m olive.cost",
                                     description="cost of one modulator clock from a clock_cost run")
    parser.add_argument("run", type=Path, help="the run's folder, with command.log and circuit.sp")
    parser.add_argument("time", type=Path, help="user and system seconds of the run, from /usr/bin/time")
    args = parser.parse_args(argv)
    try:
        cost = clock_cost(read_figures(args.run / "command.log"), deck_mosfets(args.run / "circuit.sp"),
                          read_cpu_seconds(args.time))
    except MeasurementError as error:
        print(f"cost: {error}", file=sys.stderr)
        return 1
    print(f"clocks = {cost['clocks']:.2f}")
    print(f"restarts = {cost['restarts']:.0f}")
    print(f"mosfets simulated = {cost['mosfets']}")
    print(f"time points per clock = {cost['time_points_per_clock']:.0f}")
    print(f"newton iterations per clock = {cost['newton_iterations_per_clock']:.0f}")
    print(f"device evaluations per clock = {cost['device_evaluations_per_clock']:.0f}")
    print(f"cpu per clock = {cost['cpu_s_per_clock']:.2f} s")
    return 0


if __name__ == "__main__":
    sys.exit(main())
