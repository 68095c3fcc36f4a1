import numpy as np
import pytest

from olive import bitstream
from olive.waves import MeasurementError, crossings, logic_threshold, sample

PERIOD = 3.906e-6
EDGE = 2e-9


def logic_wave(time, changes, initial, low, high, edge=EDGE):
    """Piecewise-linear logic levels, each change ramping over edge from its start time."""
    points = [(time[0], initial)]
    state = initial
    for start, value in changes:
        if value != state:
            points += [(start, state), (start + edge, value)]
            state = value
    points.append((max(time[-1], points[-1][0]), state))
    times, levels = zip(*points)
    return low + (high - low) * np.interp(time, times, np.array(levels, dtype=float))


def uneven_grid(stop, breaks, per_period=24, seed=3):
    generator = np.random.default_rng(seed)
    filler = generator.uniform(0.0, stop, int(per_period * stop / PERIOD))
    grid = np.unique(np.concatenate([[0.0, stop], filler, np.asarray(breaks, dtype=float)]))
    return grid[(grid >= 0.0) & (grid <= stop)]


def clock_changes(rises):
    changes = []
    for rise in rises:
        changes += [(rise, 1), (rise + PERIOD / 2, 0)]
    return changes


def clocked_run(bits, leading, enable_at, high=1.2, bs_delay=0.3):
    """clk, en and bs where bs takes the bit of each clock 0.3 of a period after the clock before."""
    every_bit = list(leading) + list(bits)
    rises = 0.4 * PERIOD + PERIOD * np.arange(len(every_bit))
    stop = rises[-1] + 0.6 * PERIOD
    bs_changes = [(rises[k - 1] + bs_delay * PERIOD, every_bit[k]) for k in range(1, len(every_bit))]
    breaks = [t for rise in rises for t in (rise, rise + EDGE, rise + PERIOD / 2, rise + PERIOD / 2 + EDGE)]
    breaks += [t for change, _ in bs_changes for t in (change, change + EDGE)]
    breaks += [enable_at, enable_at + EDGE]
    time = uneven_grid(stop, breaks)
    clk = logic_wave(time, clock_changes(rises), 0, 0.0, high)
    en = logic_wave(time, [(enable_at, 1)], 0, 0.0, high)
    bs = logic_wave(time, bs_changes, every_bit[0], 0.0, high)
    return time, clk, en, bs, rises + EDGE / 2


# sinc2 weighting

def test_sinc2_weights_are_triangular():
    assert bitstream.sinc2_weights(4).tolist() == [1, 2, 2, 1]
    assert bitstream.sinc2_weights(5).tolist() == [1, 2, 3, 2, 1]
    weights = bitstream.sinc2_weights(256)
    assert weights.sum() == 16512
    assert weights.max() == 128
    assert np.count_nonzero(weights == 128) == 2
    assert weights[0] == weights[-1] == 1


@pytest.mark.parametrize("bits, expected", [
    ([1, 0, 0, 0], -4 / 6),
    ([0, 1, 0, 0], -2 / 6),
    ([0, 0, 1, 1], 0.0),
    ([1, 1, 1, 1], 1.0),
    ([0, 0, 0, 0], -1.0),
    ([1, 1, 0, 1, 1], 3 / 9),
])
def test_sinc2_mean_by_hand(bits, expected):
    assert bitstream.sinc2_mean(bits) == pytest.approx(expected, abs=1e-15)


def test_sinc2_mean_of_periodic_patterns():
    # a period that divides half the window gives the plain mean exactly
    assert bitstream.sinc2_mean([1, 1, 1, 0] * 64) == pytest.approx(0.5, abs=1e-15)
    assert bitstream.sinc2_mean([0, 0, 0, 1] * 64) == pytest.approx(-0.5, abs=1e-15)
    assert bitstream.sinc2_mean([1, 0, 0, 0, 0, 0, 0, 0] * 16) == pytest.approx(-0.75, abs=1e-15)


def test_sinc2_mean_weights_a_step():
    bits = [1] * 64 + [0] * 192
    ones_weight = 64 * 65 / 2
    assert bitstream.sinc2_mean(bits) == pytest.approx((2 * ones_weight - 16512) / 16512, abs=1e-15)
    assert bitstream.sinc2_mean(bits[::-1]) == pytest.approx((2 * ones_weight - 16512) / 16512, abs=1e-15)
    assert bitstream.sinc2_mean([0] * 64 + [1] * 192) == pytest.approx((16512 - 2 * ones_weight) / 16512, abs=1e-15)


@pytest.mark.parametrize("bits", [[], [1, 2, 0], [[1, 0], [0, 1]]])
def test_sinc2_mean_refuses_bad_bits(bits):
    with pytest.raises(MeasurementError):
        bitstream.sinc2_mean(bits)


# levels and crossings

# waveform helpers of olive.waves


def test_threshold_is_the_midpoint_of_the_own_swing():
    assert logic_threshold(np.array([0.2, 1.32, 0.7]), "clk") == pytest.approx(0.76)
    assert logic_threshold(np.array([0.0, 1.08]), "clk") == pytest.approx(0.54)


def test_threshold_refuses_a_flat_or_stuck_signal():
    with pytest.raises(MeasurementError, match="never switches"):
        logic_threshold(np.full(10, 1.2), "bs")
    ripple = 1.2 + 1e-4 * np.sin(np.arange(100))
    with pytest.raises(MeasurementError, match="less than half"):
        logic_threshold(ripple, "bs", clock_swing=1.2)
    assert logic_threshold(np.array([0.0, 0.7]), "bs", clock_swing=1.2) == pytest.approx(0.35)


def test_crossings_on_slow_edges_at_the_own_midpoint():
    # slow edges from 0.2 V to 1.32 V put a threshold of 0.6 V about 14 ns away from the midpoint
    ramp = 100e-9
    rises = [1e-6, 5e-6]
    changes = [(1e-6, 1), (3e-6, 0), (5e-6, 1), (7e-6, 0)]
    time = uneven_grid(9e-6, [t + d for t, _ in changes for d in (0.0, ramp)], per_period=40)
    clk = logic_wave(time, changes, 0, 0.2, 1.32, edge=ramp)
    threshold = logic_threshold(clk, "clk")
    rising = crossings(time, clk, threshold, rising=True)
    falling = crossings(time, clk, threshold, rising=False)
    assert rising == pytest.approx(np.array(rises) + ramp / 2, abs=1e-15)
    assert falling == pytest.approx(np.array([3e-6, 7e-6]) + ramp / 2, abs=1e-15)


def test_crossings_interpolate_between_samples():
    time = np.array([0.0, 1.0, 2.0, 3.0])
    values = np.array([0.0, 0.2, 1.0, 0.0])
    assert crossings(time, values, 0.5, rising=True) == pytest.approx([1.375])
    assert crossings(time, values, 0.5, rising=False) == pytest.approx([2.5])


def test_time_running_backwards_fails():
    with pytest.raises(MeasurementError, match="backwards"):
        crossings(np.array([0.0, 2.0, 1.0]), np.array([0.0, 1.0, 0.0]), 0.5)


def test_sample_outside_the_data_fails():
    with pytest.raises(MeasurementError, match="outside"):
        sample(np.array([0.0, 1.0]), np.array([0.0, 1.0]), [1.5])


# cycles and bits

@pytest.mark.parametrize("high, enable_at", [(1.08, 2.9 * PERIOD), (1.32, 3.4 * PERIOD - 10e-9)])
def test_cycle_zero_is_the_first_clock_rise_after_enable(high, enable_at):
    time, clk, en, _, rises = clocked_run([1, 0] * 4, [0, 1, 0], enable_at=enable_at, high=high)
    starts = bitstream.cycle_starts(time, clk, en)
    assert len(starts) == 8
    assert starts == pytest.approx(rises[3:], abs=1e-15)


def test_cycle_starts_need_an_enable_edge():
    time, clk, en, _, _ = clocked_run([1, 0] * 4, [0, 1, 0], enable_at=2.9 * PERIOD)
    with pytest.raises(MeasurementError, match="en"):
        bitstream.cycle_starts(time, clk, np.full_like(time, 1.2))
    with pytest.raises(MeasurementError, match="en never rises"):
        bitstream.cycle_starts(time, clk, 1.2 - en)


def test_bits_are_sampled_at_the_rising_clock():
    generator = np.random.default_rng(11)
    bits = generator.integers(0, 2, 40)
    leading = [1 - bits[0]] * 3
    time, clk, en, bs, _ = clocked_run(bits, leading, enable_at=2.5 * PERIOD, high=1.08)
    sampled = bitstream.cycle_bits(time, clk, en, bs)
    assert sampled.astype(int).tolist() == bits.tolist()


def test_bits_swing_against_the_clock():
    bits = [1, 0, 0, 1, 1, 0]
    time, clk, en, bs, _ = clocked_run(bits, [0, 0, 0], enable_at=2.5 * PERIOD)
    assert bitstream.cycle_bits(time, clk, en, 0.2 + 0.8 * bs).astype(int).tolist() == bits
    with pytest.raises(MeasurementError, match="bs swings"):
        bitstream.cycle_bits(time, clk, en, 1.2 - 0.01 * bs)


def test_cycle_window_selects_and_refuses():
    values = np.arange(10)
    assert bitstream.cycle_window(values, 3, 4).tolist() == [3, 4, 5, 6]
    assert bitstream.cycle_window(values, 6, 4).tolist() == [6, 7, 8, 9]
    with pytest.raises(MeasurementError, match="cycles 7 to 10"):
        bitstream.cycle_window(values, 7, 4)
    with pytest.raises(MeasurementError):
        bitstream.cycle_window(values, 0, 0)
