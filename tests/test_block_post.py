import numpy as np
import pytest

from olive import block_post
from olive.waves import MeasurementError, read_wrdata

PERIOD = 3.90625e-6
STEP_S = 5e-9
RESET_CLOCKS = 2


def integrator(directions, step_v, slew_up, slew_down, limit_up, limit_down, p2_width=1.9e-6):
    """Waves of an integrator that moves by step_v a p2 in each clock's direction, at a fixed slew, and stops
    at its limits. directions holds +1 or -1 for every clock after rst."""
    clocks = RESET_CLOCKS + len(directions)
    time = np.arange(0.0, clocks * PERIOD, STEP_S)
    phase = np.mod(time, PERIOD)
    p2 = ((phase >= PERIOD / 2) & (phase < PERIOD / 2 + p2_width)).astype(float)
    rst = (time < (RESET_CLOCKS + 0.1) * PERIOD).astype(float)
    direction = np.ones_like(time)
    output = np.zeros_like(time)
    level = 0.0
    for index, way in enumerate(directions):
        start = (RESET_CLOCKS + index) * PERIOD
        direction[time >= start + PERIOD / 4] = 1.0 if way > 0 else 0.0
        rise = start + PERIOD / 2
        target = min(level + step_v, limit_up) if way > 0 else max(level - step_v, -limit_down)
        rate = slew_up if way > 0 else slew_down
        after = time >= rise
        moved = level + np.sign(target - level) * rate * (time[after] - rise)
        output[after] = np.minimum(moved, target) if target > level else np.maximum(moved, target)
        level = target
    return {"time": time, "out_diff": output, "out_cm": np.full_like(time, 0.55), "p2_level": p2,
            "rst_level": rst, "direction_level": direction}


SEQUENCE = [1] + [-1] * 9 + [1] * 14


def test_swing_known_slew_and_limits():
    waves = integrator(SEQUENCE, 0.3, 1.4e6, 1.4e6, 1.1, 0.9)
    figures = block_post.swing(waves)
    assert figures["slew_pos_v_per_us"] == pytest.approx(1.4, rel=0.02)
    assert figures["slew_neg_v_per_us"] == pytest.approx(1.4, rel=0.02)
    assert figures["out_pos_v"] == pytest.approx(1.1, abs=1e-6)
    assert figures["out_neg_v"] == pytest.approx(0.9, abs=1e-6)
    assert figures["step_pos_v"] == pytest.approx(0.3, abs=1e-6)


@pytest.mark.parametrize("up, down", [(1.8e6, 0.9e6), (0.9e6, 1.8e6)])
def test_swing_takes_the_slower_direction(up, down):
    figures = block_post.swing(integrator(SEQUENCE, 0.3, up, down, 1.1, 1.1))
    assert figures["slew_pos_v_per_us"] == pytest.approx(up * 1e-6, rel=0.02)
    assert figures["slew_neg_v_per_us"] == pytest.approx(down * 1e-6, rel=0.02)
    assert figures["slew_v_per_us"] == pytest.approx(0.9, rel=0.02)


@pytest.mark.parametrize("up, down", [(1.2, 0.7), (0.7, 1.2)])
def test_swing_limits_in_both_orders(up, down):
    figures = block_post.swing(integrator(SEQUENCE, 0.3, 1.4e6, 1.4e6, up, down))
    assert figures["out_pos_v"] == pytest.approx(up, abs=1e-6)
    assert figures["out_neg_v"] == pytest.approx(down, abs=1e-6)


def test_swing_refuses_a_swapped_drive():
    waves = integrator(SEQUENCE, 0.3, 1.4e6, 1.4e6, 1.1, 1.1)
    waves["direction_level"] = 1.0 - waves["direction_level"]
    with pytest.raises(MeasurementError, match="moved the output"):
        block_post.swing(waves)


def test_swing_refuses_an_output_that_never_limits():
    with pytest.raises(MeasurementError, match="not reached its limit"):
        block_post.swing(integrator(SEQUENCE, 0.3, 1.4e6, 1.4e6, 10.0, 10.0))


def test_swing_refuses_a_run_without_reset():
    waves = integrator(SEQUENCE, 0.3, 1.4e6, 1.4e6, 1.1, 1.1)
    waves["rst_level"] = np.zeros_like(waves["time"])
    with pytest.raises(MeasurementError, match="rst"):
        block_post.swing(waves)


def test_swing_refuses_a_garbled_output():
    waves = integrator(SEQUENCE, 0.3, 1.4e6, 1.4e6, 1.1, 1.1)
    waves["out_diff"][len(waves["time"]) // 2] = np.nan
    with pytest.raises(MeasurementError):
        block_post.swing(waves)


def test_swing_file_without_a_column_fails(tmp_path):
    path = tmp_path / "swing.txt"
    path.write_text("time out_diff p2_level\n0 0 0\n1e-9 0 0\n")
    with pytest.raises(MeasurementError, match="no column"):
        read_wrdata(path, ["time", "out_diff", "out_cm", "p2_level", "rst_level", "direction_level"])


def comparator(trip_up, trip_down, clocks=40, span=5e-3, undecided=0.0):
    """Waves of a comparator on a ramp up and down, deciding 1 above trip_up while rising and above trip_down
    while falling, and the other way on every second clock within undecided of the trip."""
    total = 2 + 2 * clocks + 1
    time = np.arange(0.0, total * PERIOD, STEP_S)
    phase = np.mod(time, PERIOD)
    p1 = (phase < PERIOD / 2 - 22e-9).astype(float)
    rst = (time < 1.75 * PERIOD).astype(float)
    corners = np.array([0.0, 2.25, 2.25 + clocks, 2.25 + 2 * clocks, total]) * PERIOD
    ramp = np.interp(time, corners, [-span, -span, span, -span, -span])
    decision = np.zeros_like(time)
    held = 0.0
    for k in range(2, total):
        at = k * PERIOD
        level = np.interp(at, corners, [-span, -span, span, -span, -span])
        rising = at < corners[2]
        trip = trip_up if rising else trip_down
        held = float(level > trip)
        if abs(level - trip) < undecided and k % 2:
            held = 1.0 - held
        decision[(time >= at + 5e-9) & (time < at + PERIOD)] = held
    return {"time": time, "p1_level": p1, "v_level": decision, "rst_level": rst, "input_v": ramp}


def test_comparator_known_trip():
    figures = block_post.comparator_trip(comparator(1.2e-3, 1.2e-3))
    assert figures["trip_mv"] == pytest.approx(1.2, abs=0.13)
    assert figures["resolution_mv"] == pytest.approx(0.25, rel=1e-3)


def test_comparator_undecided_band():
    figures = block_post.comparator_trip(comparator(0.3e-3, 0.3e-3, undecided=0.7e-3))
    assert figures["trip_mv"] == pytest.approx(0.3, abs=0.13)
    assert 1.0 <= figures["band_mv"] <= 1.8


def test_comparator_refuses_a_wide_undecided_band():
    with pytest.raises(MeasurementError, match="turn over"):
        block_post.comparator_trip(comparator(0.3e-3, 0.3e-3, undecided=1.5e-3))


def test_comparator_sign_of_a_negative_trip():
    figures = block_post.comparator_trip(comparator(-2.1e-3, -2.1e-3))
    assert figures["trip_mv"] == pytest.approx(-2.1, abs=0.13)


@pytest.mark.parametrize("up, down", [(1.0e-3, -0.5e-3), (-0.5e-3, 1.0e-3)])
def test_comparator_hysteresis_in_both_orders(up, down):
    figures = block_post.comparator_trip(comparator(up, down))
    assert figures["trip_up_mv"] == pytest.approx(up * 1e3, abs=0.13)
    assert figures["trip_down_mv"] == pytest.approx(down * 1e3, abs=0.13)
    assert figures["hysteresis_mv"] == pytest.approx((up - down) * 1e3, abs=0.26)
    assert figures["trip_mv"] == pytest.approx(0.25, abs=0.13)


def test_comparator_refuses_inverted_decisions():
    waves = comparator(0.0, 0.0)
    waves["v_level"] = 1.0 - waves["v_level"]
    with pytest.raises(MeasurementError, match="goes from 1 to 0"):
        block_post.comparator_trip(waves)


def test_comparator_refuses_a_trip_outside_the_ramp():
    with pytest.raises(MeasurementError, match="never change"):
        block_post.comparator_trip(comparator(8e-3, 8e-3))


def test_comparator_refuses_a_flat_input():
    waves = comparator(0.0, 0.0)
    waves["input_v"] = np.zeros_like(waves["time"])
    with pytest.raises(MeasurementError, match="holds still"):
        block_post.comparator_trip(waves)


def test_comparator_refuses_backward_time():
    waves = comparator(0.0, 0.0)
    waves["time"] = waves["time"][::-1].copy()
    with pytest.raises(MeasurementError, match="backwards"):
        block_post.comparator_trip(waves)


def clock(widths, supply=1.2):
    time = np.arange(0.0, (len(widths) + 1) * PERIOD, 1e-9)
    level = np.zeros_like(time)
    for index, width in enumerate(widths):
        rise = (index + 0.5) * PERIOD
        level[(time >= rise) & (time < rise + width)] = supply
    return time, level


@pytest.mark.parametrize("widths", [[1.9e-6, 1.9e-6, 1.8e-6, 1.9e-6], [1.8e-6, 1.9e-6, 1.9e-6, 1.9e-6]])
def test_p2_width_takes_the_shortest(widths):
    time, level = clock(widths)
    assert block_post.p2_width(time, level, 1.2, 0.0) == pytest.approx(1.8e-6, abs=2e-9)


def test_p2_width_counts_only_phases_after_reset():
    time, level = clock([1.0e-6, 1.9e-6, 1.9e-6, 1.9e-6])
    assert block_post.p2_width(time, level, 1.2, PERIOD) == pytest.approx(1.9e-6, abs=2e-9)


def test_p2_width_refuses_too_few_phases_and_no_supply():
    time, level = clock([1.9e-6, 1.9e-6])
    with pytest.raises(MeasurementError, match="whole p2 phases"):
        block_post.p2_width(time, level, 1.2, 0.0)
    with pytest.raises(MeasurementError, match="supply"):
        block_post.p2_width(time, level, 0.0, 0.0)


FREQUENCY = np.logspace(0, 9, 181)


def ota_gain(frequency):
    return 1400.0 / (1 + 1j * frequency / 4.6e3)


def test_feedback_factor_known_answer():
    gain = ota_gain(FREQUENCY)
    assert block_post.feedback_factor(FREQUENCY, 0.54 * gain, gain, 3.1e6) == pytest.approx(0.54, rel=1e-6)


def test_feedback_factor_refuses_a_swapped_sign_and_a_slope():
    gain = ota_gain(FREQUENCY)
    with pytest.raises(MeasurementError, match="varies"):
        block_post.feedback_factor(FREQUENCY, -0.54 * gain, gain, 3.1e6)
    with pytest.raises(MeasurementError, match="varies"):
        block_post.feedback_factor(FREQUENCY, 0.54 * gain * (1 + FREQUENCY / 1e5), gain, 3.1e6)


def test_feedback_factor_refuses_a_band_without_points():
    gain = ota_gain(FREQUENCY)
    with pytest.raises(MeasurementError, match="fewer than 4 points"):
        block_post.feedback_factor(FREQUENCY[:60], 0.54 * gain[:60], gain[:60], 3.1e6)
