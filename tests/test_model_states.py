import numpy as np
import pytest

from olive import model, model_bench
from olive.waves import MeasurementError

from test_model import IDEAL, quiet

COUNT = 64
RESET = model.RESET_CLOCKS
# a level whose x2 stays 0.013 units or more from zero after the first clock, so that rounding decides no bit
# (at -0.3 FS the ideal loop lands on x2 = 0 exactly)
LEVEL_FS = -0.2913


def loop(u, first_bit=1, clocks=COUNT, gain1=1.0, scale_c1=1.0):
    """The ideal loop in reference units, with the first decision given."""
    coefficients = model.loop_design()
    a1, c1, a2 = coefficients["a1"] * gain1, coefficients["c1"] * scale_c1, coefficients["a2"]
    x1 = x2 = 0.0
    bits, x1_trace, x2_trace = [], [], []
    for clock in range(clocks):
        bit = first_bit if clock == 0 else int(x2 >= 0)
        bits.append(bit)
        x1_trace.append(x1)
        x2_trace.append(x2)
        out = 2.0 * bit - 1.0
        x1, x2 = x1 + a1 * (u - out), x2 + c1 * x1 - a2 * out
    return np.array(bits), {"x1": np.array(x1_trace), "x2": np.array(x2_trace)}


def as_cycles(bits, states, reset=RESET):
    """A transistor record read at every clk rise after enable: zero states through rst, and each decision shown
    by bs one cycle after the state that it was taken on."""
    count = len(bits)
    cycle_bits = np.zeros(reset + count, dtype=int)
    cycle_bits[reset:] = bits
    x1 = np.concatenate([np.zeros(reset - 1), states["x1"], [0.0]])
    x2 = np.concatenate([np.zeros(reset - 1), states["x2"], [0.0]])
    return cycle_bits, x1, x2


@pytest.fixture(scope="module")
def reference():
    return loop(LEVEL_FS)


# known traces
def test_the_same_traces_agree_everywhere(reference):
    bits, states = reference
    found = model.compare_states(bits, states, bits, states)
    assert found["matched_bits"] == COUNT - 1
    for name in ("x1", "x2"):
        assert found[f"{name}_diff_max_units"] == 0.0
        assert found[f"{name}_rms_diff_pct"] == 0.0
        assert found[f"{name}_rms_model_units"] == pytest.approx(np.sqrt(np.mean(states[name][1:] ** 2)))


def test_a_factor_of_two_in_x1(reference):
    bits, states = reference
    doubled = {"x1": 2.0 * states["x1"], "x2": states["x2"]}
    found = model.compare_states(bits, states, bits, doubled)
    assert found["x1_rms_diff_pct"] == pytest.approx(50.0)
    assert found["x1_diff_max_units"] == pytest.approx(np.abs(states["x1"]).max())
    assert found["x2_diff_max_units"] == 0.0
    found = model.compare_states(bits, doubled, bits, states)
    assert found["x1_rms_diff_pct"] == pytest.approx(100.0)


def test_a_factor_of_two_in_x2(reference):
    bits, states = reference
    doubled = {"x1": states["x1"], "x2": 2.0 * states["x2"]}
    found = model.compare_states(bits, states, bits, doubled)
    assert found["x2_rms_diff_pct"] == pytest.approx(50.0)
    assert found["x2_diff_max_units"] == pytest.approx(np.abs(states["x2"][1:]).max())
    assert found["x1_rms_diff_pct"] == 0.0


def test_a_swapped_sign_of_x1(reference):
    bits, states = reference
    swapped = {"x1": -states["x1"], "x2": states["x2"]}
    found = model.compare_states(bits, states, bits, swapped)
    assert found["x1_diff_max_units"] == pytest.approx(2.0 * np.abs(states["x1"]).max())


@pytest.mark.parametrize("side", ["model", "transistor"])
def test_the_first_different_bit_ends_the_match(reference, side):
    bits, states = reference
    flipped = bits.copy()
    flipped[20] ^= 1
    shifted = {"x1": states["x1"] + 0.1 * (np.arange(COUNT) >= 30), "x2": states["x2"]}
    pair = (flipped, shifted, bits, states) if side == "model" else (bits, states, flipped, shifted)
    found = model.compare_states(*pair)
    assert found["matched_bits"] == 19
    # the step in x1 comes after the states that the match takes, so only the rms sees it
    assert found["x1_diff_max_units"] == 0.0
    assert found["x1_rms_diff_pct"] > 0.0


def test_the_state_of_the_first_different_bit_is_compared(reference):
    bits, states = reference
    flipped = bits.copy()
    flipped[20] ^= 1
    moved = {"x1": states["x1"], "x2": states["x2"] + 0.3 * (np.arange(COUNT) == 20)}
    found = model.compare_states(flipped, moved, bits, states)
    assert found["x2_diff_max_units"] == pytest.approx(0.3)


def test_the_first_decision_must_be_shared(reference):
    bits, states = reference
    flipped = bits.copy()
    flipped[0] ^= 1
    with pytest.raises(model.ModelError, match="first decision"):
        model.compare_states(flipped, states, bits, states)


@pytest.mark.parametrize("damage", ["short", "missing", "nan", "bits"])
def test_missing_or_garbled_traces_fail(reference, damage):
    bits, states = reference
    broken = dict(states)
    broken_bits = bits
    if damage == "short":
        broken["x2"] = states["x2"][:-1]
    elif damage == "missing":
        del broken["x1"]
    elif damage == "nan":
        broken["x1"] = states["x1"].copy()
        broken["x1"][7] = np.nan
    else:
        broken_bits = bits[:-1]
    with pytest.raises(model.ModelError):
        model.compare_states(broken_bits, broken, bits, states)


# lining up the transistors' cycles
def test_decisions_are_lined_up(reference):
    bits, states = reference
    decisions, found = model.transistor_decisions(*as_cycles(bits, states), COUNT)
    assert np.array_equal(decisions, bits)
    assert np.array_equal(found["x1"], states["x1"])
    assert np.array_equal(found["x2"], states["x2"])


@pytest.mark.parametrize("shift", [1, -1])
def test_bits_a_cycle_off_fail(reference, shift):
    bits, states = reference
    cycle_bits, x1, x2 = as_cycles(bits, states)
    with pytest.raises(model.ModelError, match="not lined up|not the tie"):
        model.transistor_decisions(np.roll(cycle_bits, shift), x1, x2, COUNT)


def test_a_swapped_sign_of_x2_fails(reference):
    bits, states = reference
    cycle_bits, x1, x2 = as_cycles(bits, states)
    with pytest.raises(model.ModelError, match="not lined up"):
        model.transistor_decisions(cycle_bits, x1, -x2, COUNT)


def test_a_run_with_more_reset_clocks_fails(reference):
    bits, states = reference
    with pytest.raises(model.ModelError):
        model.transistor_decisions(*as_cycles(bits, states, reset=RESET + 1), COUNT)


@pytest.mark.parametrize("damage", ["short", "bits", "nan", "unequal"])
def test_a_missing_or_garbled_record_fails(reference, damage):
    bits, states = reference
    cycle_bits, x1, x2 = as_cycles(bits, states)
    if damage == "short":
        cycle_bits, x1, x2 = cycle_bits[:-2], x1[:-2], x2[:-2]
    elif damage == "bits":
        cycle_bits = cycle_bits.copy()
        cycle_bits[10] = 2
    elif damage == "nan":
        x2 = x2.copy()
        x2[12] = np.nan
    else:
        x1 = x1[:-1]
    with pytest.raises(model.ModelError):
        model.transistor_decisions(cycle_bits, x1, x2, COUNT)


# the model against a known loop
@pytest.mark.parametrize("first_bit", [0, 1])
def test_the_ideal_model_follows_the_loop_from_either_tie(tmp_path, first_bit):
    bits, states = loop(LEVEL_FS, first_bit)
    cycle_bits, x1, x2 = as_cycles(bits, states)
    volts = model.REFERENCE_V
    found, model_bits, *_ = model.states_run(IDEAL, tmp_path, cycle_bits, x1 * volts, x2 * volts,
                                             input_v=LEVEL_FS * volts, log=quiet)
    assert model_bits[0] == first_bit
    assert found["matched_bits"] == COUNT - 1
    assert found["x1_diff_max_units"] < 1e-9
    assert found["x2_diff_max_units"] < 1e-9


def test_a_loop_with_a1_ten_percent_high_is_seen(tmp_path):
    bits, states = loop(LEVEL_FS, gain1=1.1)
    cycle_bits, x1, x2 = as_cycles(bits, states)
    volts = model.REFERENCE_V
    found, *_ = model.states_run(IDEAL, tmp_path, cycle_bits, x1 * volts, x2 * volts, input_v=LEVEL_FS * volts,
                                 log=quiet)
    # the first step from the tie, a1 (u - 1), is 10% larger
    first_step = 0.1 * model.loop_design()["a1"] * abs(LEVEL_FS - 1.0)
    assert found["x1_diff_max_units"] >= first_step - 1e-9
    assert found["x1_rms_diff_pct"] > 5.0
    assert found["matched_bits"] < COUNT - 1


@pytest.mark.parametrize("first_bit", [2, -1, True, 0.5])
def test_a_first_bit_that_is_no_bit_fails(tmp_path, first_bit):
    with pytest.raises(model.ModelError, match="first bit"):
        model.run(IDEAL, tmp_path, 4, first_bit=first_bit, log=quiet)


def test_harness_refuses_a_garbled_first_bit(tmp_path):
    model.run(IDEAL, tmp_path, 2, log=quiet)
    result = model.subprocess.run([str(tmp_path / "obj" / model.EXECUTABLE), "--clocks", "4", "--bits", "b",
                                   "--first-bit", "x"], cwd=tmp_path, capture_output=True, text=True)
    assert result.returncode != 0
    assert "--first-bit" in result.stderr


# the bench's reading of a transistor record
def waves_of(bits, x1, x2, period=3.90625e-6, steps=40, vddd=1.2):
    """clk, en, bs, rst and the integrator outputs of a record whose values change halfway through each cycle."""
    cycles = len(bits)
    time = np.arange(0, (cycles + 3) * steps) * period / steps
    phase = (time / period) % 1.0
    clk = np.where(phase < 0.5, vddd, 0.0)
    enable_time = 1.7 * period
    en = np.where(time >= enable_time, vddd, 0.0)
    # each value holds from the middle of the cycle before, so a rise of clk reads it
    later = np.clip(np.floor(time / period - 1.5).astype(int), 0, cycles - 1)
    rst = np.where(time < 5 * period, vddd, 0.0)
    return {"time": time, "clk": clk, "en": en, "bs": vddd * np.asarray(bits)[later],
            "x1p": 0.55 + np.asarray(x1)[later] / 2, "x1n": 0.55 - np.asarray(x1)[later] / 2,
            "x2p": 0.55 + np.asarray(x2)[later] / 2, "x2n": 0.55 - np.asarray(x2)[later] / 2,
            "rst": rst}


def test_cycle_states_reads_each_clk_rise():
    rng = np.random.default_rng(5)
    bits = rng.integers(0, 2, 12)
    x1 = rng.uniform(-0.4, 0.4, 12)
    x2 = rng.uniform(-0.3, 0.3, 12)
    read_bits, read_x1, read_x2 = model_bench.cycle_states(waves_of(bits, x1, x2))
    assert np.array_equal(read_bits[:12], bits)
    assert np.allclose(read_x1[:12], x1)
    assert np.allclose(read_x2[:12], x2)


def test_cycle_states_refuses_a_second_reset():
    waves = waves_of(np.ones(12, dtype=int), np.zeros(12), np.zeros(12))
    waves["rst"][len(waves["rst"]) * 3 // 4] = 1.2
    with pytest.raises(MeasurementError, match="rst rises again"):
        model_bench.cycle_states(waves)


# dc inputs over the input range
@pytest.mark.parametrize("means, level, error", [
    ({0.8: 0.79, -0.8: -0.797}, 0.8, 1.0),
    ({0.8: 0.797, -0.8: -0.79}, -0.8, 1.0),
    ({0.4: 0.42, -0.4: -0.4}, 0.4, 2.0),
    ({-0.4: -0.38, 0.4: 0.4}, -0.4, 2.0),
])
def test_the_worst_level_is_found_in_either_order(means, level, error):
    found_level, found_error = model.worst_error(means)
    assert found_level == level
    assert found_error == pytest.approx(error)


@pytest.mark.parametrize("means", [{}, {0.8: float("nan")}, {float("inf"): 0.8}])
def test_no_or_garbled_means_fail(means):
    with pytest.raises(model.ModelError):
        model.worst_error(means)


def test_the_ideal_model_reads_the_whole_range(tmp_path):
    means = model.range_means(IDEAL, tmp_path, inputs=(0.8, -0.8), log=quiet)
    assert model.worst_error(means)[1] < 0.01


# a first step of a1 (0.8 + 1) = 0.9 units is 0.27 V, which OTA1 cannot slew in p2 at 0.12 V/us
def test_a_slow_first_integrator_misreads_the_ends_of_the_range(tmp_path):
    slow = {**IDEAL, "ota1_slew_v_per_us": 0.12, "ota1_gbw_mhz": 6.0, "ota1_beta": 0.54}
    means = model.range_means(slow, tmp_path, inputs=(0.8, -0.8), log=quiet)
    level, error = model.worst_error(means)
    assert abs(level) == 0.8
    assert error > 1.0


def test_a_missing_or_garbled_transistor_record_fails(tmp_path):
    with pytest.raises(MeasurementError, match="no such data file"):
        model_bench.read_wrdata(tmp_path / "modulator.txt", model_bench.STATES_COLUMNS)
    path = tmp_path / "modulator.txt"
    path.write_text("time clk en bs x1p x1n x2n rst\n0 0 0 0 0.55 0.55 0.55 1.2\n")
    with pytest.raises(MeasurementError, match="x2p"):
        model_bench.read_wrdata(path, model_bench.STATES_COLUMNS)
    path.write_text("time clk en bs x1p x1n x2p x2n rst\n0 0 0 0 0.55 0.55 nan 0.55 1.2\n")
    with pytest.raises(MeasurementError, match="not a number|not a finite"):
        model_bench.read_wrdata(path, model_bench.STATES_COLUMNS)
