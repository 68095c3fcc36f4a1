import numpy as np

from olive.ota_post import settling
from olive.waves import MeasurementError, check_time, crossings, sample

# a limited output moves by less than this share of an unlimited clock's step
SATURATED_SHARE = 0.1
# samples are taken this long before a phase ends, ahead of the switch that ends it
PHASE_END_MARGIN_S = 10e-9
MIN_PHASES = 3
# feedback factor band as fractions of the loop's unity crossover, clear of both ota poles
BETA_BAND = (1 / 50, 1 / 5)
BETA_SPREAD = 0.05
# widest input band over which the comparator's decisions may turn on one ramp
TRIP_BAND_V = 2e-3


def phase_intervals(time, level, threshold=0.5):
    """(rise, fall) of every whole high interval of a normalised logic level."""
    rises = crossings(time, level, threshold, rising=True)
    falls = crossings(time, level, threshold, rising=False)
    intervals = []
    for rise in rises:
        later = falls[falls > rise]
        if len(later):
            intervals.append((float(rise), float(later[0])))
    return intervals


def single_fall(time, level, name):
    falls = crossings(time, level, 0.5, rising=False)
    rises = crossings(time, level, 0.5, rising=True)
    if len(falls) != 1 or len(rises) != 0:
        raise MeasurementError(f"{name} must fall once and stay low, it falls {len(falls)} and rises {len(rises)} times")
    return float(falls[0])


def runs_of(values):
    """Runs of equal consecutive values as (value, first index, last index)."""
    runs = []
    for index, value in enumerate(values):
        if runs and runs[-1][0] == value:
            runs[-1][2] = index
        else:
            runs.append([value, index, index])
    return [tuple(run) for run in runs]


def swing(columns):
    """Slew rate and output limits of an integrator driven up and down, from its p2 phases after rst.

    The first p2 of each drive direction starts from a settled, unlimited output and gives that direction's
    slew rate. The last run of each direction must end with the output held, moving by less than a tenth of
    that direction's first step over its last clock, and its furthest output at the end of a p2 is the limit.
    """
    time = check_time(columns["time"])
    output = np.asarray(columns["out_diff"], dtype=float)
    if not np.all(np.isfinite(output)):
        raise MeasurementError("the output record holds values that are not a number")
    reset_end = single_fall(time, columns["rst_level"], "rst")
    phases = [phase for phase in phase_intervals(time, columns["p2_level"]) if phase[0] > reset_end]
    if len(phases) < 2 * MIN_PHASES:
        raise MeasurementError(f"{len(phases)} whole p2 phases after rst, at least {2 * MIN_PHASES} needed")
    middles = [(rise + fall) / 2 for rise, fall in phases]
    directions = [1 if level > 0.5 else -1 for level in sample(time, columns["direction_level"], middles)]
    ends = sample(time, output, [fall - PHASE_END_MARGIN_S for _, fall in phases])
    runs = runs_of(directions)

    figures = {}
    for direction, name in ((1, "pos"), (-1, "neg")):
        mine = [run for run in runs if run[0] == direction]
        if not mine:
            raise MeasurementError(f"no p2 phase drives the output {'up' if direction > 0 else 'down'}")

        # slew rate from the first clock of the first run
        rise, fall = phases[mine[0][1]]
        start = phases[mine[0][1] - 1][1] if mine[0][1] > 0 else reset_end
        inside = (time >= start) & (time <= fall - PHASE_END_MARGIN_S)
        step = settling(time[inside], output[inside], rise)
        if np.sign(step["step"]) != direction:
            raise MeasurementError(f"a drive {'up' if direction > 0 else 'down'} moved the output by "
                                   f"{step['step'] * 1e3:.1f} mV")
        figures[f"slew_{name}_v_per_us"] = step["slew_rate"] * 1e-6
        figures[f"step_{name}_v"] = abs(step["step"])

        # limit from the last run
        _, first, last = mine[-1]
        if last - first + 1 < MIN_PHASES:
            raise MeasurementError(f"the last run {name} holds {last - first + 1} clocks, at least {MIN_PHASES} needed")
        held = abs(ends[last] - ends[last - 1])
        if held > SATURATED_SHARE * abs(step["step"]):
            raise MeasurementError(f"the output still moves by {held * 1e3:.1f} mV a clock at the end of the run "
                                   f"{name}, so it has not reached its limit")
        reached = direction * ends[first:last + 1]
        if not reached.max() > 0:
            raise MeasurementError(f"the output never reaches the {name} side")
        figures[f"out_{name}_v"] = float(reached.max())

    figures["slew_v_per_us"] = min(figures["slew_pos_v_per_us"], figures["slew_neg_v_per_us"])
    return figures


def trip_point(inputs, decisions, rising, band_limit=TRIP_BAND_V):
    """Input midway across the band in which the decisions turn on one ramp, and the band's width.

    Near its trip point the latch can go either way for a few steps of the ramp (at ff_hot over 1.3 mV, from
    the simulator's tolerances in the regeneration), so the decisions must be settled on both sides of a band
    no wider than band_limit.
    """
    decisions = np.asarray(decisions, dtype=bool)
    inputs = np.asarray(inputs, dtype=float)
    changes = np.nonzero(decisions[1:] != decisions[:-1])[0]
    way = "rising" if rising else "falling"
    if len(changes) == 0:
        raise MeasurementError(f"the decisions never change on the {way} ramp")
    first, last = int(changes[0]), int(changes[-1])
    if decisions[first] == rising or decisions[last + 1] != rising:
        raise MeasurementError(f"the decision goes from {int(decisions[first])} to {int(decisions[last + 1])} on "
                               f"the {way} ramp")
    band = abs(inputs[last + 1] - inputs[first])
    if not band <= band_limit:
        raise MeasurementError(f"the decisions turn over {1e3 * band:.3g} mV on the {way} ramp, more than "
                               f"{1e3 * band_limit:.3g} mV")
    return 0.5 * (inputs[first] + inputs[last + 1]), band


def comparator_trip(columns):
    """Differential input at which the comparator's decision turns, the mean of a rising and a falling ramp.

    Each p1 after rst is a decision on the input at the rise of p1, read from v before p1 falls.
    """
    time = check_time(columns["time"])
    reset_end = single_fall(time, columns["rst_level"], "rst")
    phases = [phase for phase in phase_intervals(time, columns["p1_level"]) if phase[0] > reset_end]
    if len(phases) < 2 * MIN_PHASES:
        raise MeasurementError(f"{len(phases)} whole p1 phases after rst, at least {2 * MIN_PHASES} needed")
    rises = np.array([rise for rise, _ in phases])
    inputs = sample(time, columns["input_v"], rises)
    decisions = sample(time, columns["v_level"], [fall - PHASE_END_MARGIN_S for _, fall in phases]) > 0.5

    slopes = np.diff(inputs)
    if np.any(slopes == 0):
        raise MeasurementError("the input holds still between two decisions")
    peak = int(np.argmax(inputs))
    if not (0 < peak < len(inputs) - 1 and np.all(slopes[:peak] > 0) and np.all(slopes[peak:] < 0)):
        raise MeasurementError("the input does not rise to one peak and fall again")
    up, up_band = trip_point(inputs[:peak + 1], decisions[:peak + 1], rising=True)
    down, down_band = trip_point(inputs[peak:], decisions[peak:], rising=False)
    # rounded to 0.1 uV, far below the ramp's step, so that a balanced comparator prints 0
    return {
        "trip_mv": round(1e3 * 0.5 * (up + down), 4) + 0.0,
        "hysteresis_mv": 1e3 * (up - down),
        "trip_up_mv": 1e3 * up,
        "trip_down_mv": 1e3 * down,
        "resolution_mv": 1e3 * float(np.abs(slopes).max()),
        "band_mv": 1e3 * max(up_band, down_band),
    }


def p2_width(time, p2, supply, after):
    """Shortest whole p2 phase after a time, at half of the supply."""
    time = check_time(time)
    if not supply > 0:
        raise MeasurementError(f"supply of {supply:g} V")
    level = np.asarray(p2, dtype=float) / supply
    widths = [fall - rise for rise, fall in phase_intervals(time, level) if rise > after]
    if len(widths) < MIN_PHASES:
        raise MeasurementError(f"{len(widths)} whole p2 phases, at least {MIN_PHASES} needed")
    return float(min(widths))


def feedback_factor(frequency, loop_gain, ota_gain, crossover, spread=BETA_SPREAD):
    """Feedback factor as the return ratio over the amplifier's own gain, flat across a band below crossover."""
    frequency = np.asarray(frequency, dtype=float)
    band = (BETA_BAND[0] * crossover, BETA_BAND[1] * crossover)
    inside = (frequency >= band[0]) & (frequency <= band[1])
    if np.count_nonzero(inside) < 4:
        raise MeasurementError(f"fewer than 4 points between {band[0]:g} and {band[1]:g} Hz")
    ota_gain = np.asarray(ota_gain)[inside]
    if np.any(ota_gain == 0):
        raise MeasurementError("the amplifier's gain is zero in the band")
    ratio = np.asarray(loop_gain)[inside] / ota_gain
    beta = float(np.median(np.abs(ratio)))
    if not beta > 0:
        raise MeasurementError("no loop gain in the band")
    worst = float(np.abs(ratio / beta - 1.0).max())
    if worst > spread:
        raise MeasurementError(f"the feedback factor varies by {worst:.1%} across the band, or is not positive")
    return beta
