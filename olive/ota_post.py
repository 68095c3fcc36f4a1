import os
import sys
from pathlib import Path

import numpy as np

from olive import noise as noise_estimate
from olive.waves import MeasurementError, read_wrdata, print_figures

VOCM_TARGET_V = 0.55
VOCM_WINDOW_V = 0.1
OTA_SOURCE = ".xota1."


def run_folder():
    folder = os.environ.get("SIGNOFF_DIR")
    if not folder:
        raise MeasurementError("SIGNOFF_DIR is not set")
    return Path(folder)


def complex_columns(columns, name):
    return columns[f"{name}_re"] + 1j * columns[f"{name}_im"]


def check_operating_point(point):
    """Refuse a railed or starved operating point before any loop figure is taken from it."""
    vocm = float(point["vocm_v"])
    if not abs(vocm - VOCM_TARGET_V) <= VOCM_WINDOW_V:
        raise MeasurementError(f"output common mode {vocm:.3f} V is not within {VOCM_WINDOW_V} V of {VOCM_TARGET_V} V")
    for name, value in point.items():
        if name.startswith("headroom_") and not value >= 0.0:
            raise MeasurementError(f"{name} = {value:.3f} V: a current source is out of saturation")


# p1 and p2 levels, as shares of vddd, of the phase that each file prefix of the loop benches holds
PHASE_LEVELS = {"": (0.0, 1.0), "p1_": (1.0, 0.0)}
LEVEL_TOLERANCE = 0.1
# in p1 the ratio of return ratio to ota gain turns by up to 3.3 deg across the feedback-factor band (ota2_loop at
# ff_hot, 5.8% off its median), so p1_beta is read to 10%; the model takes only the p2 figure, read to 5%
P1_BETA_SPREAD = 0.1


def check_phase(point, prefix):
    """Refuse an operating point whose clock levels are not those of the phase that its file is named for.

    The loop benches reach the sampling phase by changing a parameter and parsing the netlist again, and a change
    that did not take would print the charge-transfer figures a second time under the sampling phase's names.
    Where the comparator loads the bench, it must be precharged in p2 and decided in p1.
    """
    sampling = PHASE_LEVELS[prefix][0] > 0.5
    for name, level in zip(("p1_level", "p2_level"), PHASE_LEVELS[prefix]):
        if name not in point:
            raise MeasurementError(f"{prefix}op_point.txt: no {name} column")
        if not abs(point[name] - level) <= LEVEL_TOLERANCE:
            raise MeasurementError(f"{prefix}op_point.txt: {name} = {point[name]:.3f} of vddd, "
                                   f"not the {level:.0f} of the {'sampling' if sampling else 'charge-transfer'} phase")
    if "cmp_split" in point:
        split = point["cmp_split"]
        if sampling and not split >= 1.0 - LEVEL_TOLERANCE:
            raise MeasurementError(f"p1_op_point.txt: comparator outputs {split:.3f} of vddd apart, not decided")
        if not sampling and not split <= LEVEL_TOLERANCE:
            raise MeasurementError(f"op_point.txt: comparator outputs {split:.3f} of vddd apart, not precharged")


def read_point(path):
    """The one row of an operating-point file; its first column is ngspice's scale and is dropped."""
    path = Path(path)
    if not path.is_file():
        raise MeasurementError(f"{path}: no such data file")
    names = path.read_text().split("\n", 1)[0].split()[1:]
    if "vocm_v" not in names or not any(name.startswith("headroom_") for name in names):
        raise MeasurementError(f"{path}: no vocm_v and headroom columns")
    columns = read_wrdata(path, names)
    if len(columns[names[0]]) != 1:
        raise MeasurementError(f"{path}: {len(columns[names[0]])} rows where one operating point was expected")
    return {name: float(values[0]) for name, values in columns.items()}


def tian_loop_gain(voltage_run, current_run):
    """Return ratio from Tian's double injection at one break point.

    voltage_run and current_run hold (vy, i): the voltage on the amplifier side of the series source and the
    current from the network side into the amplifier, with 1 V in series and then 1 A into the amplifier side.
    """
    vy1, i1 = voltage_run
    vy2, i2 = current_run
    inverse = i1 * vy2 - vy1 * i2
    if np.any(inverse == 0):
        raise MeasurementError("double injection gives a singular break point")
    determinant = 1.0 / inverse
    zy = (i2 + 1.0) * determinant
    return (determinant - 1.0 - zy) / (1.0 + zy)


def blackman_loop_gain(z_live, z_dead):
    """Return ratio at a node whose loop is killed downstream: Z_live = Z_dead / (1 + T)."""
    if np.any(z_live == 0):
        raise MeasurementError("zero impedance at the probed node")
    return z_dead / z_live - 1.0


def crossing(frequency, magnitude, level=1.0):
    """First frequency above the magnitude's peak where it falls through level, interpolated on log axes."""
    peak = int(np.argmax(magnitude))
    if not magnitude[peak] > level:
        raise MeasurementError(f"magnitude peaks at {magnitude[peak]:.3g}, never above {level:g}")
    below = np.nonzero(magnitude[peak:] < level)[0]
    if len(below) == 0:
        raise MeasurementError(f"magnitude never falls below {level:g}")
    k = peak + int(below[0]) - 1
    x0, x1 = np.log10(frequency[k]), np.log10(frequency[k + 1])
    y0, y1 = np.log10(magnitude[k]), np.log10(magnitude[k + 1])
    x = x0 + (np.log10(level) - y0) * (x1 - x0) / (y1 - y0)
    return 10.0 ** x, k


def phase_margin(frequency, loop_gain):
    """Unity crossover and phase margin of a return ratio.

    The phase at crossover is read as a lag between 0 and 360 degrees. The held bench leaks through gate and
    switch currents below about 100 Hz, and the common-mode loop's plant carries a slow positive loop through the
    integrating capacitors, so no low-frequency point is a safe phase reference.
    """
    frequency = np.asarray(frequency, dtype=float)
    if len(frequency) < 2 or np.any(np.diff(frequency) <= 0):
        raise MeasurementError("frequencies must rise")
    crossover, k = crossing(frequency, np.abs(loop_gain))
    t = (np.log10(crossover) - np.log10(frequency[k])) / (np.log10(frequency[k + 1]) - np.log10(frequency[k]))
    step = np.angle(loop_gain[k + 1] / loop_gain[k])
    phase = np.degrees(np.angle(loop_gain[k]) + t * step)
    lag = np.mod(-phase, 360.0)
    return crossover, 180.0 - lag


def gain_bandwidth(frequency, gain):
    """Largest gain-frequency product below the gain's unity crossing, the flat part of a single-pole roll-off."""
    _, k = crossing(frequency, np.abs(gain))
    return float(np.max(np.abs(gain[:k + 1]) * frequency[:k + 1]))


def differential_responses(folder, prefix=""):
    """Frequencies, the differential return ratio and the ota's own gain with its load, in p2, or in p1 with p1_."""
    names = ["frequency", "vy_re", "vy_im", "i_re", "i_im", "vout_re", "vout_im"]
    voltage = read_wrdata(folder / f"{prefix}dm_voltage.txt", names)
    current = read_wrdata(folder / f"{prefix}dm_current.txt", names[:5])
    frequency = voltage["frequency"]
    if len(current["frequency"]) != len(frequency) or np.any(current["frequency"] != frequency):
        raise MeasurementError("the two differential runs have different frequencies")
    vy1, i1 = complex_columns(voltage, "vy"), complex_columns(voltage, "i")
    vy2, i2 = complex_columns(current, "vy"), complex_columns(current, "i")
    loop_gain = tian_loop_gain((vy1, i1), (vy2, i2))

    # the ota's own gain with its load, from the voltage run; its inputs carry -2 vy
    gain = complex_columns(voltage, "vout") / (-2.0 * vy1)
    return frequency, loop_gain, gain


def phase_figures(folder, prefix):
    """Loop figures of one held phase from the files that carry its prefix."""
    # block_post imports this module for its settling measurement
    from olive.block_post import BETA_SPREAD, feedback_factor

    point = read_point(folder / f"{prefix}op_point.txt")
    check_operating_point(point)
    check_phase(point, prefix)

    frequency, loop_gain, gain = differential_responses(folder, prefix)
    crossover, margin = phase_margin(frequency, loop_gain)
    gbw = gain_bandwidth(frequency, gain)

    live = read_wrdata(folder / f"{prefix}cm_live.txt", ["frequency", "z_re", "z_im"])
    dead = read_wrdata(folder / f"{prefix}cm_dead.txt", ["frequency", "z_re", "z_im"])
    if len(live["frequency"]) != len(frequency) or len(dead["frequency"]) != len(frequency):
        raise MeasurementError("the common-mode runs have different frequencies")
    cm_gain = blackman_loop_gain(complex_columns(live, "z"), complex_columns(dead, "z"))
    cm_crossover, cm_margin = phase_margin(frequency, cm_gain)

    figures = {
        "pm_deg": margin,
        "ugf_mhz": crossover / 1e6,
        "dc_gain_db": 20.0 * np.log10(abs(gain[0])),
        "gbw_mhz": gbw / 1e6,
        "cm_pm_deg": cm_margin,
        "cm_ugf_mhz": cm_crossover / 1e6,
        "loop_peak_db": 20.0 * np.log10(np.abs(loop_gain).max()),
        "beta": feedback_factor(frequency, loop_gain, gain, crossover, P1_BETA_SPREAD if prefix else BETA_SPREAD),
    }
    return figures, point


def loop(folder):
    """Figures of the charge-transfer phase under their own names, and those of the sampling phase with p1_."""
    figures, point = phase_figures(folder, "")
    figures.update({name: value for name, value in point.items() if name.startswith(("vocm", "headroom", "idd"))})
    sampling, point = phase_figures(folder, "p1_")
    figures.update({f"p1_{name}": value for name, value in sampling.items()})
    figures["p1_vocm_v"] = point["vocm_v"]
    return figures


def rising_edge(time, level, threshold=0.5):
    above = level >= threshold
    rises = np.nonzero(~above[:-1] & above[1:])[0]
    if len(rises) != 1:
        raise MeasurementError(f"{len(rises)} rising edges of p2 where one was expected")
    k = rises[0]
    return time[k] + (threshold - level[k]) * (time[k + 1] - time[k]) / (level[k + 1] - level[k])


def crossing_time(t, v, level, start_index=0):
    """First time from start_index at which v reaches level, interpolated; None if it never does."""
    sign = np.sign(v[start_index] - level)
    if sign == 0:
        return float(t[start_index])
    reached = np.nonzero(np.sign(v[start_index:] - level) != sign)[0]
    if len(reached) == 0:
        return None
    k = start_index + int(reached[0])
    return float(t[k - 1] + (level - v[k - 1]) * (t[k] - t[k - 1]) / (v[k] - v[k - 1]))


def settling(time, output, start, tolerance=1e-3, tail=50e-9):
    """Settling of a step that starts at start.

    The record is read in the step's own direction. The switch kick is the time until the output last leaves
    its initial level against the step, the slew rate is taken between 20% and 80% of the step, and the slew
    time is the whole step at that rate. What remains of the settling time is large-signal recovery and
    linear settling.
    """
    if np.any(np.diff(time) <= 0):
        raise MeasurementError("time must rise")
    if not np.all(np.isfinite(output)):
        raise MeasurementError("the output record holds values that are not a number")
    if not time[0] < start < time[-1] - 4 * tail:
        raise MeasurementError(f"step start {start:g} s is not inside the record")
    before = output[time < start]
    if len(before) == 0:
        raise MeasurementError("no samples before the step")
    initial = before[-1]
    final = float(np.mean(output[time >= time[-1] - tail]))
    step = final - initial
    if abs(step) < 1e-3:
        raise MeasurementError(f"output step of {step * 1e3:.3f} mV is too small to settle")

    # normalised so that the output runs from 0 to 1
    after = time >= start
    t, x = time[after], (output[after] - initial) / step
    outside = np.nonzero(np.abs(x - 1.0) > tolerance)[0]
    settle = 0.0 if len(outside) == 0 else t[min(outside[-1] + 1, len(t) - 1)] - start

    # kick against the step, then the ramp
    against = np.nonzero(x < 0.0)[0]
    kick_end = 0 if len(against) == 0 else int(against[-1]) + 1
    if kick_end >= len(t):
        raise MeasurementError("the output never moves toward its final value")
    t20 = crossing_time(t, x, 0.2, kick_end)
    t80 = crossing_time(t, x, 0.8, kick_end)
    if t20 is None or t80 is None or not t80 > t20:
        raise MeasurementError("the output does not pass 20% and 80% of its step")
    rate = 0.6 * abs(step) / (t80 - t20)
    kick = 0.0 if kick_end == 0 else t[kick_end - 1] - start
    slew = abs(step) / rate
    return {
        "final": final,
        "step": step,
        "settle": settle,
        "kick": kick,
        "kick_depth": float(max(0.0, -x.min()) * abs(step)),
        "slew_rate": rate,
        "slew": slew,
        "recovery": settle - kick - slew,
        "overshoot_pct": float(max(0.0, x.max() - 1.0) * 100.0),
    }


def step(folder):
    columns = read_wrdata(folder / "step.txt", ["time", "x1_diff", "x1_cm", "p2_level"])
    start = rising_edge(columns["time"], columns["p2_level"])
    result = settling(columns["time"], columns["x1_diff"], start)
    return {
        "settle_us": result["settle"] * 1e6,
        "kick_us": result["kick"] * 1e6,
        "kick_v": result["kick_depth"],
        "slew_rate_v_per_us": result["slew_rate"] * 1e-6,
        "slew_us": result["slew"] * 1e6,
        "recovery_us": result["recovery"] * 1e6,
        "overshoot_pct": result["overshoot_pct"],
        "step_v": result["step"],
        "vocm_end_v": float(columns["x1_cm"][-1]),
    }


def noise_sources(folder, name, outputs=frozenset()):
    """Frequency, the totals, and the densities in V/rtHz of one noise run's leakage sources and of ota1's own,
    with those of the devices in outputs apart as well.

    The switches, references and bias are left out of ota1's sources: in the held p2 state the first ones make
    the kT/C of Cs1, which has its own term, and they rule the summing node above about 30 MHz.
    """
    path = folder / f"{name}_names.txt"
    header = noise_estimate.clean_density_file(folder / f"{name}.txt", path)
    leakage, others = noise_estimate.source_columns(header)
    ota = [column for column in others if OTA_SOURCE in column.lower()]
    if not leakage or not ota:
        raise MeasurementError(f"{path}: no leakage or no {OTA_SOURCE} sources, so the contributions were not written")
    columns = read_wrdata(path, ["frequency", "inoise_spectrum", "onoise_spectrum"] + leakage + ota)
    columns["leakage"] = np.sqrt(sum(columns[column] ** 2 for column in leakage))
    columns["ota"] = np.sqrt(sum(columns[column] ** 2 for column in ota))
    stage = [column for column in ota if column.lower().split(OTA_SOURCE)[1].split(".")[0] in outputs]
    if outputs and (not stage or len(stage) == len(ota)):
        raise MeasurementError(f"{path}: the output-stage devices {sorted(outputs)} split no ota1 sources apart")
    columns["ota_stage"] = np.sqrt(sum((columns[column] ** 2 for column in stage), np.zeros_like(columns["frequency"])))
    columns["ota_first"] = np.sqrt(sum(columns[column] ** 2 for column in ota if column not in stage))
    return columns


def deck_netlist(deck):
    """A deck's text with the text of every file it includes outside the kit, where the cells are."""
    if not deck.is_file():
        raise MeasurementError(f"{deck}: no such file")
    text = deck.read_text()
    parts = [text]
    for line in text.splitlines():
        words = line.split()
        if len(words) == 2 and words[0].lower() == ".include":
            path = Path(words[1].strip("'\""))
            path = path if path.is_absolute() else deck.parent / path
            if "libs.tech" in path.parts:
                continue
            if not path.is_file():
                raise MeasurementError(f"{deck}: its include {path} is not there")
            parts.append(path.read_text())
    return "\n".join(parts)


def noise(folder):
    point = read_point(folder / "op_point.txt")
    check_operating_point(point)

    # sources whose current enters ota1's outputs go through the divider from the outputs, the rest through the
    # divider from the first-stage outputs
    stage_devices = noise_estimate.output_devices(deck_netlist(folder / "run.sp"))
    output = noise_sources(folder, "noise_density", stage_devices)
    summing = noise_sources(folder, "summing_density")
    dividers = {}
    for name in ("divider", "divider_out"):
        columns = read_wrdata(folder / f"{name}.txt", ["frequency", "divider_re", "divider_im"])
        if not np.allclose(columns["frequency"], output["frequency"], rtol=1e-9):
            raise MeasurementError(f"{folder / name}.txt: not swept at the frequencies of noise_density.txt")
        dividers[name] = np.abs(complex_columns(columns, "divider"))
    if not np.allclose(summing["frequency"], output["frequency"], rtol=1e-9):
        raise MeasurementError(f"{folder / 'summing_density.txt'}: not swept at the frequencies of noise_density.txt")

    # cs1 and ci1 come from the design, since a drawn caps1 extracts with its dummies and wiring
    deck = folder / "run.sp"
    netlist = Path("cells/caps1.sp")
    for required in (deck, netlist):
        if not required.is_file():
            raise MeasurementError(f"{required}: no such file")
    models = Path(os.environ.get("PDK_ROOT", "/nonexistent"), "ihp-sg13g2/libs.tech/ngspice/models")
    factor = noise_estimate.cap_factor(deck.read_text(), models)
    cs1 = noise_estimate.cs1_from_netlist(netlist.read_text(), factor)
    ci1 = noise_estimate.ci1_from_netlist(netlist.read_text(), factor)
    print("note: estimate from .noise in the held p2 state plus kT/C at 85 C, not a transient figure")
    figures = noise_estimate.estimate(output["frequency"], output["inoise_spectrum"], output["onoise_spectrum"],
                                      dividers["divider"], cs1, ci1, output["leakage"], output["ota_first"],
                                      (output["ota_stage"], dividers["divider_out"]))
    figures.update(noise_estimate.summing_check(output["frequency"], summing["ota"], figures))
    figures["vocm_v"] = point["vocm_v"]
    return figures


def main(argv=None):
    argv = sys.argv[1:] if argv is None else argv
    commands = {"loop": loop, "step": step, "noise": noise}
    if len(argv) != 1 or argv[0] not in commands:
        raise SystemExit(f"usage: python3 -m olive.ota_post {'|'.join(commands)}")
    try:
        figures = commands[argv[0]](run_folder())
    except MeasurementError as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    print_figures(figures)
    return 0


if __name__ == "__main__":
    sys.exit(main())
