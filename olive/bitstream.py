import numpy as np

from olive.waves import MeasurementError


def check_time(time):
    time = np.asarray(time, dtype=float)
    if time.ndim != 1 or len(time) < 2:
        raise MeasurementError("a waveform needs at least two time points")
    if np.any(np.diff(time) < 0):
        step = int(np.argmax(np.diff(time) < 0))
        raise MeasurementError(f"time runs backwards after {time[step]:.6g} s")
    return time


def swing(values):
    values = np.asarray(values, dtype=float)
    return float(values.max() - values.min())


def logic_threshold(values, name, clock_swing=None):
    """Midpoint of a logic waveform's own low and high levels."""
    values = np.asarray(values, dtype=float)
    low, high = float(values.min()), float(values.max())
    if not high > low:
        raise MeasurementError(f"{name} stays at {low:.6g} V and never switches")

    # refuse a column that swings less than half of clk, because a stuck output
    # sliced at its own ripple reads as random bits
    if clock_swing is not None and high - low < 0.5 * clock_swing:
        raise MeasurementError(
            f"{name} swings {high - low:.6g} V, less than half of the {clock_swing:.6g} V of clk")
    return (low + high) / 2


def crossings(time, values, threshold, rising=True):
    """Interpolated times at which values crosses threshold in one direction."""
    time = check_time(time)
    values = np.asarray(values, dtype=float)
    if values.shape != time.shape:
        raise MeasurementError("a waveform and its time axis differ in length")
    above = values >= threshold
    if rising:
        steps = np.flatnonzero(~above[:-1] & above[1:])
    else:
        steps = np.flatnonzero(above[:-1] & ~above[1:])
    start, stop = values[steps], values[steps + 1]
    fraction = (threshold - start) / (stop - start)
    return time[steps] + fraction * (time[steps + 1] - time[steps])


def cycle_starts(time, clk, en):
    """Rising clk crossings from the first one after en rises, so that index n is cycle n."""
    clock_swing = swing(clk)
    clock_threshold = logic_threshold(clk, "clk")
    enable_rises = crossings(time, en, logic_threshold(en, "en", clock_swing), rising=True)
    if len(enable_rises) == 0:
        raise MeasurementError("en never rises, so no cycle starts")
    rises = crossings(time, clk, clock_threshold, rising=True)
    return rises[rises > enable_rises[0]]


def sample(time, values, at):
    time = check_time(time)
    at = np.asarray(at, dtype=float)
    outside = at[(at < time[0]) | (at > time[-1])]
    if outside.size:
        raise MeasurementError(
            f"a sample at {outside[0]:.6g} s lies outside the data ({time[0]:.6g} to {time[-1]:.6g} s)")
    return np.interp(at, time, np.asarray(values, dtype=float))


def logic_at(time, values, at, name, clock_swing=None):
    threshold = logic_threshold(values, name, clock_swing)
    return sample(time, values, at) >= threshold


def cycle_bits(time, clk, en, bs):
    """bs at the rise of every cycle after enable, True for a 1."""
    starts = cycle_starts(time, clk, en)
    return logic_at(time, bs, starts, "bs", swing(clk))


def cycle_window(values, first, count, what="cycles"):
    if first < 0 or count < 1:
        raise MeasurementError(f"no window of {count} {what} from cycle {first}")
    if len(values) < first + count:
        raise MeasurementError(
            f"the run has {len(values)} {what} after enable, "
            f"the window needs cycles {first} to {first + count - 1}")
    return values[first:first + count]


def sinc2_weights(count):
    k = np.arange(count)
    return np.minimum(k + 1, count - k).astype(float)


def sinc2_mean(bits):
    """Triangular-weighted mean of the bitstream in units of full scale."""
    bits = np.asarray(bits)
    if bits.ndim != 1 or len(bits) == 0:
        raise MeasurementError("no bits to average")
    if not np.all((bits == 0) | (bits == 1)):
        raise MeasurementError("a bit is neither 0 nor 1")
    levels = 2.0 * bits.astype(float) - 1.0
    weights = sinc2_weights(len(bits))
    return float(np.dot(weights, levels) / weights.sum())
