import numpy as np

from olive.waves import MeasurementError, crossings, logic_at, logic_threshold, swing


def cycle_starts(time, clk, en):
    """Rising clk crossings from the first one after en rises, so that index n is cycle n."""
    clock_swing = swing(clk)
    clock_threshold = logic_threshold(clk, "clk")
    enable_rises = crossings(time, en, logic_threshold(en, "en", clock_swing), rising=True)
    if len(enable_rises) == 0:
        raise MeasurementError("en never rises, so no cycle starts")
    rises = crossings(time, clk, clock_threshold, rising=True)
    return rises[rises > enable_rises[0]]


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
