import argparse
import csv
import re
import sys
from pathlib import Path

import numpy as np

from olive import bitstream, model, modulator_post, spectrum, transient
from olive.crossings import drawn_text
from olive.model_bench import ModelLog, block_figures, run_folder
from olive.waves import MeasurementError, logic_at, print_figures, read_wrdata, sample, swing

# the output room that the loop design leaves each ota, 0.35 V a side about vcmo, as a differential level
ROOM_V = 0.7
# every 5 dB, and the -6 dBFS of the sndr row
LEVELS_DBFS = tuple(sorted({*range(-80, 1, 5), -6}))
WAVE_COLUMNS = ["time", "clk", "en", "bs", "x1p", "x1n", "x2p", "x2n", "rst"]
RECOVERY_STEP_CYCLE = 64
RECOVERY_TARGET_FS = 0.5
RECOVERY_WINDOW = 64
RECOVERY_TOLERANCE_FS = 0.01


def cycle_states(waves):
    """Bits and both integrators' differential outputs at the start of every cycle after enable."""
    modulator_post.single_reset(waves)
    time = waves["time"]
    starts = bitstream.cycle_starts(time, waves["clk"], waves["en"])
    bits = logic_at(time, waves["bs"], starts, "bs", swing(waves["clk"]))
    x1 = sample(time, waves["x1p"] - waves["x1n"], starts)
    x2 = sample(time, waves["x2p"] - waves["x2n"], starts)
    return bits.astype(int), x1, x2


def first_lasting(flags):
    """First index from which every flag is set, or None."""
    flags = np.asarray(flags, dtype=bool)
    if len(flags) == 0 or not flags[-1]:
        return None
    unset = np.nonzero(~flags)[0]
    return 0 if len(unset) == 0 else int(unset[-1]) + 1


def recovery(bits, x1, x2, step_cycle, target_fs, room_v=ROOM_V, window=RECOVERY_WINDOW,
             tolerance_fs=RECOVERY_TOLERANCE_FS):
    """Clocks after an input step until both integrators stay within the room, and until every later
    sinc2-weighted window of the bitstream stays within the tolerance of the new input."""
    bits, x1, x2 = np.asarray(bits), np.asarray(x1, dtype=float), np.asarray(x2, dtype=float)
    if not len(bits) == len(x1) == len(x2):
        raise MeasurementError("bits and integrator samples differ in length")
    if not 0 < step_cycle < len(bits) - window:
        raise MeasurementError(f"the step at cycle {step_cycle} leaves no {window}-cycle window in {len(bits)} cycles")
    inside = (np.abs(x1[step_cycle:]) <= room_v) & (np.abs(x2[step_cycle:]) <= room_v)
    back = first_lasting(inside)
    if back is None:
        raise MeasurementError(f"the integrators are outside {room_v:g} V at the end of the run")
    means = np.array([bitstream.sinc2_mean(bits[first:first + window])
                      for first in range(step_cycle, len(bits) - window + 1)])
    settled = first_lasting(np.abs(means - target_fs) <= tolerance_fs)
    if settled is None:
        raise MeasurementError(f"the last {window}-cycle mean reads {means[-1]:.4f} FS against {target_fs:g} FS")
    return {
        "range_clocks": back,
        "mean_clocks": settled,
        "x1_overload_peak_v": float(np.abs(x1[:step_cycle]).max()),
        "x2_overload_peak_v": float(np.abs(x2[:step_cycle]).max()),
        "mean_final_fs": float(means[-1]),
    }


def write_table(path, names, rows):
    with open(path, "w", newline="") as handle:
        writer = csv.writer(handle)
        writer.writerow(names)
        writer.writerows(rows)


def transistor_run(folder, root, deck):
    folder.mkdir(parents=True, exist_ok=True)
    transient.simulate(root / deck, folder, root)
    waves = read_wrdata(folder / modulator_post.MODULATOR_DATA, WAVE_COLUMNS)
    return waves, cycle_states(waves)


def levels(folder, root):
    """Model SNDR of a coherent tone from -80 to 0 dBFS, with its spectrum at -6 dBFS for the datasheet."""
    figures, _ = block_figures(folder, root)
    log = ModelLog(folder / "model.log")
    bin_index = model.tone_bin()
    frequency = bin_index * model.CLOCK_HZ / model.TONE_CLOCKS
    rows = []
    for level in LEVELS_DBFS:
        bits = model.run(figures, folder / "model_levels", model.TONE_CLOCKS, tone=(level, frequency), log=log)
        levels_fs = spectrum.bit_levels(bits)
        # the window of the model's sndr row
        result = spectrum.sndr(levels_fs, model.OSR, tone_bin=bin_index, window="hann")
        rows.append((level, result["sndr_db"]))
        print(f"{level_name(level)} = {result['sndr_db']:.6g}")
        if level == model.TONE_DBFS:
            power = spectrum.power_spectrum(levels_fs)
            bins = np.arange(len(power))
            write_table(folder / "spectrum_m6dbfs.csv", ["frequency_hz", "power_fs2"],
                        zip(bins * model.CLOCK_HZ / model.TONE_CLOCKS, power))
    write_table(folder / "sndr_vs_level.csv", ["level_dbfs", "sndr_db"], rows)
    print(f"tone_hz = {frequency:.6g}")


def dc(folder, root, input_v, deck):
    """The transistor modulator and the model at one dc input over the model_agree window, with their peaks."""
    figures, _ = block_figures(folder, root)
    log = ModelLog(folder / "model.log")
    model_mean = model.agreement_mean(figures, folder / "model_dc", input_v=input_v, log=log)
    # the model starts after the reset clocks, so its window starts that much earlier
    skipped = modulator_post.SETTLING_CYCLES - model.RESET_CLOCKS
    clocks = skipped + model.WINDOW_CYCLES
    _, traces = model.run(figures, folder / "model_traces", clocks, dc=input_v / model.REFERENCE_V, traces=True,
                          log=log)
    _, (bits, x1, x2) = transistor_run(folder / "modulator", root, deck)
    window = bitstream.cycle_window(bits, modulator_post.SETTLING_CYCLES, model.WINDOW_CYCLES)
    transistor_mean = bitstream.sinc2_mean(window)
    first = modulator_post.SETTLING_CYCLES
    write_table(folder / "dc_states.csv", ["cycle", "bit", "x1_v", "x2_v"], zip(range(len(bits)), bits, x1, x2))
    print_figures({
        "input_fs": input_v / model.REFERENCE_V,
        "mean_transistor_fs": transistor_mean,
        "mean_model_fs": model_mean,
        "mean_diff_pct_fs": 100.0 * abs(transistor_mean - model_mean),
        "x1_peak_transistor_v": float(np.abs(x1[first:first + model.WINDOW_CYCLES]).max()),
        "x2_peak_transistor_v": float(np.abs(x2[first:first + model.WINDOW_CYCLES]).max()),
        "x1_peak_model_v": float(np.abs(traces["x1"][skipped:]).max()),
        "x2_peak_model_v": float(np.abs(traces["x2"][skipped:]).max()),
    })


def first_decision(bits, x1_v, x2_v, reset_clocks=model.RESET_CLOCKS, tie_units=model.TIE_UNITS):
    """The transistors' first decision after rst, on the tie at zero that rst leaves, as 0 or 1.

    The state read at cycle reset_clocks - 1 is the tie, and the decision on it is read a cycle later, as in
    model.transistor_decisions, which also asks x1 to leave zero; at 1.0 FS a first decision of +1 leaves it there.
    """
    if len(bits) <= reset_clocks or len(x1_v) < reset_clocks or len(x2_v) < reset_clocks:
        raise MeasurementError(f"the run has {len(bits)} cycles after enable, {reset_clocks + 1} are needed")
    tie = reset_clocks - 1
    x1, x2 = (float(model.reference_units(values[tie])) for values in (x1_v, x2_v))
    if abs(x1) > tie_units or abs(x2) > tie_units:
        raise MeasurementError(f"x1 and x2 read {x1:.4g} and {x2:.4g} units at cycle {tie}, where rst leaves the "
                               f"tie at zero")
    bit = int(bits[reset_clocks])
    if bit not in (0, 1):
        raise MeasurementError(f"the first decision {bits[reset_clocks]!r} is neither 0 nor 1")
    return bit


def recovery_run(folder, root, deck):
    """The same overload and step on the model, with its measured output limits, and on the transistors."""
    figures, _ = block_figures(folder, root)
    log = ModelLog(folder / "model.log")
    _, (bits, x1, x2) = transistor_run(folder / "modulator", root, deck)
    write_table(folder / "recovery_states.csv", ["cycle", "bit", "x1_v", "x2_v"], zip(range(len(bits)), bits, x1, x2))

    # the model starts where rst ends, so its clocks run that much behind the transistor cycles. It takes the
    # transistors' first decision, on the tie at x2 = 0 that rst leaves, as model_states does: at 1.0 FS the loop
    # either overloads or rests at x1 = 1 unit with v = +1 every clock, and which it does follows from its first
    # decisions, where x2 lies at zero
    step_clock = RECOVERY_STEP_CYCLE - model.RESET_CLOCKS
    model_bits, traces = model.run(figures, folder / "model_recovery", len(bits) - model.RESET_CLOCKS, dc=1.0,
                                   step=(step_clock, RECOVERY_TARGET_FS), traces=True,
                                   first_bit=first_decision(bits, x1, x2), log=log)
    write_table(folder / "recovery_model_states.csv", ["cycle", "bit", "x1_v", "x2_v"],
                zip(range(model.RESET_CLOCKS, len(bits)), model_bits, traces["x1"], traces["x2"]))
    found = recovery(bits, x1, x2, RECOVERY_STEP_CYCLE, RECOVERY_TARGET_FS)
    modelled = recovery(model_bits, traces["x1"], traces["x2"], step_clock, RECOVERY_TARGET_FS)
    found.update({f"model_{name}": value for name, value in modelled.items()})
    print_figures(found)


FIGURE = re.compile(r"^(\w+) = ([-+0-9.eE]+|nan|inf)\s*$", re.MULTILINE)


def read_run(folder, bench, corner):
    """Figures printed by one run of a bench, refused when the run left no log or printed none."""
    log = Path(folder) / bench / "spec" / bench / corner / "command.log"
    if not log.is_file():
        raise MeasurementError(f"{log}: the run left no log")
    figures = {name: float(value) for name, value in FIGURE.findall(log.read_text())}
    if not figures:
        raise MeasurementError(f"{log}: no figures")
    return figures


def level_name(level):
    return f"sndr_db_at_{'m' if level < 0 else ''}{abs(level)}_dbfs"


RUNS = {"model_recovery": "tt", "model_dc09": "ss_cold", "model_levels": "tt"}
COUNTS = ["restarts", "newton_iterations", "time_points"]
REQUIRED = {
    "model_recovery": ["range_clocks", "mean_clocks", "x1_overload_peak_v", "x2_overload_peak_v", "mean_final_fs",
                       "model_range_clocks", "model_mean_clocks", "model_x1_overload_peak_v",
                       "model_x2_overload_peak_v", "model_mean_final_fs", *COUNTS],
    "model_dc09": ["mean_transistor_fs", "mean_model_fs", "mean_diff_pct_fs", "x1_peak_transistor_v",
                   "x2_peak_transistor_v", "x1_peak_model_v", "x2_peak_model_v", *COUNTS],
    "model_levels": ["tone_hz", *[level_name(level) for level in LEVELS_DBFS]],
}


def restarts(found):
    count = int(found["restarts"])
    return "with no restart" if count == 0 else f"with {count} restart{'s' if count > 1 else ''}"


def report(folder, target, config):
    """doc/model_runs.md from the logs of the runs under folder; returns 1 when a run gave no figures."""
    figures, missing = {}, []
    for bench, corner in RUNS.items():
        try:
            found = read_run(folder, bench, corner)
            absent = [name for name in REQUIRED[bench] if name not in found]
            if absent:
                raise MeasurementError(f"no {', '.join(absent)}")
            figures[bench] = found
        except MeasurementError as error:
            missing.append(f"{bench} at {corner}: {error}")

    lines = ["# Model and modulator runs outside CI", "",
             f"This file is written by `python3 -m olive.model_runs report`, which `make model-runs` calls after "
             f"it has run the benches of `{config}` with `signoff sim`, each at one corner. Every transistor run "
             f"simulates {drawn_text(config)}, and "
             f"the model takes its block figures from the block benches of the same run and corner. The data for "
             f"the datasheet's plots stays in each run's folder under `build/model_runs` (`recovery_states.csv`, "
             f"`dc_states.csv`, `sndr_vs_level.csv` and `spectrum_m6dbfs.csv`).", ""]

    lines += ["## Overload recovery", ""]
    if "model_recovery" in figures:
        found = figures["model_recovery"]
        lines += [f"The transistor modulator converts 1.0 FS from enable for {RECOVERY_STEP_CYCLE} cycles and then "
                  f"0.5 FS, at tt (`model_recovery`), and the model takes the same input from the end of rst with "
                  f"the block figures of the same run, its output limits among them, and the transistors' first "
                  f"decision, on the tie that rst leaves: at 1.0 FS the loop either overloads or rests at x1 = 1 "
                  f"unit with v = +1 every clock, and which it does follows from its first decisions, where x2 lies "
                  f"at zero. An integrator is back in range "
                  f"when both differential outputs stay within {ROOM_V:g} V, the OTAs' output room in the loop "
                  f"design, and the mean is right when every later {RECOVERY_WINDOW}-cycle sinc2-weighted mean is "
                  f"within {100 * RECOVERY_TOLERANCE_FS:g}% FS of 0.5 FS.", "",
                  "| figure | transistors | model |", "|---|---|---|",
                  f"| x1 peak during overload (V) | {found['x1_overload_peak_v']:.3f} | "
                  f"{found['model_x1_overload_peak_v']:.3f} |",
                  f"| x2 peak during overload (V) | {found['x2_overload_peak_v']:.3f} | "
                  f"{found['model_x2_overload_peak_v']:.3f} |",
                  f"| clocks until both integrators stay in range | {found['range_clocks']:.0f} | "
                  f"{found['model_range_clocks']:.0f} |",
                  f"| clocks until the mean stays right | {found['mean_clocks']:.0f} | "
                  f"{found['model_mean_clocks']:.0f} |",
                  f"| last {RECOVERY_WINDOW}-cycle mean (FS) | {found['mean_final_fs']:.4f} | "
                  f"{found['model_mean_final_fs']:.4f} |", "",
                  f"The transient took {found['newton_iterations']:.0f} Newton iterations and "
                  f"{found['time_points']:.0f} time points, {restarts(found)}.", ""]

    lines += ["## 0.9 FS at ss_cold", ""]
    if "model_dc09" in figures:
        found = figures["model_dc09"]
        lines += ["The transistor modulator and the model convert +0.27 V (0.9 FS) at ss_cold (`model_dc09`), "
                  "over the window of model_agree.", "",
                  "| figure | transistors | model |", "|---|---|---|",
                  f"| sinc2-weighted mean (FS) | {found['mean_transistor_fs']:.4f} | {found['mean_model_fs']:.4f} |",
                  f"| x1 peak in the window (V) | {found['x1_peak_transistor_v']:.3f} | {found['x1_peak_model_v']:.3f} |",
                  f"| x2 peak in the window (V) | {found['x2_peak_transistor_v']:.3f} | {found['x2_peak_model_v']:.3f} |",
                  "", f"The means differ by {found['mean_diff_pct_fs']:.3f}% FS. The transient took "
                  f"{found['newton_iterations']:.0f} Newton iterations and {found['time_points']:.0f} time points, "
                  f"{restarts(found)}.", ""]

    lines += ["## SNDR against input level", ""]
    if "model_levels" in figures:
        found = figures["model_levels"]
        lines += [f"The model converts a coherent tone at {found['tone_hz']:.1f} Hz over {model.TONE_CLOCKS} clocks "
                  f"at tt (`model_levels`).", "", "| level (dBFS) | SNDR (dB) |", "|---|---|"]
        lines += [f"| {level} | {found[level_name(level)]:.1f} |" for level in LEVELS_DBFS]
        lines += ["", "0 dBFS lies beyond the input range of 0.8 FS.", ""]

    if missing:
        lines += ["## Runs that gave no figures", ""] + [f"- {entry}" for entry in missing] + [""]
    Path(target).write_text("\n".join(lines))
    return 1 if missing else 0


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m olive.model_runs",
                                     description="model and modulator runs outside CI, and their report")
    commands = parser.add_subparsers(dest="command", required=True)
    commands.add_parser("levels")
    dc_parser = commands.add_parser("dc")
    dc_parser.add_argument("input_v", type=float)
    dc_parser.add_argument("deck", type=Path)
    recovery_parser = commands.add_parser("recovery")
    recovery_parser.add_argument("deck", type=Path)
    report_parser = commands.add_parser("report")
    report_parser.add_argument("folder", type=Path)
    report_parser.add_argument("target", type=Path)
    report_parser.add_argument("--config", required=True)
    args = parser.parse_args(argv)
    try:
        if args.command == "report":
            return report(args.folder, args.target, args.config)
        folder, root = run_folder(), Path.cwd()
        if args.command == "levels":
            levels(folder, root)
        elif args.command == "dc":
            dc(folder, root, args.input_v, args.deck)
        else:
            recovery_run(folder, root, args.deck)
    except (OSError, MeasurementError) as error:
        print(f"model_runs {args.command}: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
