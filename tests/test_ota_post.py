import numpy as np
import pytest

from olive import ota_post
from olive.waves import MeasurementError

FREQUENCY = np.logspace(0, 9, 181)


def two_pole(frequency, dc_gain, first_pole, second_pole):
    s = 2j * np.pi * frequency
    return dc_gain / ((1 + s / (2 * np.pi * first_pole)) * (1 + s / (2 * np.pi * second_pole)))


def exact_margin(dc_gain, first_pole, second_pole):
    fine = np.logspace(0, 9, 200001)
    loop = two_pole(fine, dc_gain, first_pole, second_pole)
    k = np.nonzero(np.abs(loop) < 1)[0][0]
    return 180.0 + np.degrees(np.angle(loop[k]))


def break_point_runs(loop_gain, zy):
    """Tian's two runs for a break with return ratio loop_gain and loading zy = Z Y (Y = 1e-6 S)."""
    y = 1e-6
    z = zy / y
    h = -loop_gain * (1 + zy)
    determinant = 1 - h + zy
    return (1 / determinant, y / determinant), (z / determinant, y * z / determinant - 1)


def write(path, names, columns):
    rows = np.column_stack(columns)
    path.write_text(" ".join(names) + "\n" + "\n".join(" ".join(f"{value:.12e}" for value in row) for row in rows) + "\n")


def write_phase(folder, prefix, loop_gain, cm_gain, vocm=0.55, headroom=0.2, beta=0.5, levels=None, split=None):
    """One held phase of a loop bench, whose ota gain with its load is the return ratio over beta."""
    levels = levels if levels is not None else ota_post.PHASE_LEVELS[prefix]
    names = ["vdd_source", "vocm_v", "headroom_tail_v", "headroom_load_v", "p1_level", "p2_level"]
    values = [[1.2], [vocm], [headroom], [0.3], [levels[0]], [levels[1]]]
    if split is not None:
        names.append("cmp_split")
        values.append([split])
    write(folder / f"{prefix}op_point.txt", names, values)
    voltage, current = break_point_runs(loop_gain, 0.2)
    vout = loop_gain / beta * -2 * voltage[0]
    write(folder / f"{prefix}dm_voltage.txt", ["frequency", "vy_re", "vy_im", "i_re", "i_im", "vout_re", "vout_im"],
          [FREQUENCY, voltage[0].real, voltage[0].imag, voltage[1].real, voltage[1].imag, vout.real, vout.imag])
    write(folder / f"{prefix}dm_current.txt", ["frequency", "vy_re", "vy_im", "i_re", "i_im"],
          [FREQUENCY, current[0].real, current[0].imag, current[1].real, current[1].imag])
    z_dead = 1 / (2j * np.pi * FREQUENCY * 1e-12)
    z_live = z_dead / (1 + cm_gain)
    write(folder / f"{prefix}cm_live.txt", ["frequency", "z_re", "z_im"], [FREQUENCY, z_live.real, z_live.imag])
    write(folder / f"{prefix}cm_dead.txt", ["frequency", "z_re", "z_im"], [FREQUENCY, z_dead.real, z_dead.imag])


def write_loop_folder(folder, loop_gain, cm_gain, vocm=0.55, headroom=0.2):
    """Both phases with the same loops."""
    for prefix in ("", "p1_"):
        write_phase(folder, prefix, loop_gain, cm_gain, vocm, headroom)


def test_tian_recovers_a_loaded_return_ratio():
    loop_gain = two_pole(FREQUENCY, 500.0, 5e3, 8e6)
    voltage, current = break_point_runs(loop_gain, 0.3 + 0.1j)
    assert np.allclose(ota_post.tian_loop_gain(voltage, current), loop_gain, rtol=1e-9)


def test_unloaded_ratio_differs_from_tian():
    loop_gain = two_pole(FREQUENCY, 500.0, 5e3, 8e6)
    voltage, current = break_point_runs(loop_gain, 0.3)
    naive = -(voltage[0] - 1) / voltage[0]
    assert not np.allclose(naive, loop_gain, rtol=0.05)


@pytest.mark.parametrize("second_pole", [3e6, 8e6, 2e7])
def test_phase_margin_of_two_poles(second_pole):
    loop_gain = two_pole(FREQUENCY, 500.0, 5e3, second_pole)
    _, margin = ota_post.phase_margin(FREQUENCY, loop_gain)
    assert margin == pytest.approx(exact_margin(500.0, 5e3, second_pole), abs=0.5)


def test_phase_margin_tells_a_factor_of_two():
    _, low = ota_post.phase_margin(FREQUENCY, two_pole(FREQUENCY, 500.0, 5e3, 8e6))
    _, high = ota_post.phase_margin(FREQUENCY, two_pole(FREQUENCY, 1000.0, 5e3, 8e6))
    assert low - high > 8.0


def test_phase_margin_of_a_loop_past_180_degrees_is_negative():
    s = 2j * np.pi * FREQUENCY
    loop_gain = 1e4 / ((1 + s / (2 * np.pi * 1e3)) * (1 + s / (2 * np.pi * 2e5)) ** 2)
    _, margin = ota_post.phase_margin(FREQUENCY, loop_gain)
    assert margin < 0


def test_blackman_recovers_the_loop_gain():
    loop_gain = two_pole(FREQUENCY, 300.0, 1e3, 5e6)
    z_dead = 1 / (2j * np.pi * FREQUENCY * 1e-12)
    assert np.allclose(ota_post.blackman_loop_gain(z_dead / (1 + loop_gain), z_dead), loop_gain)


def test_loop_figures_from_files(tmp_path):
    write_loop_folder(tmp_path, two_pole(FREQUENCY, 500.0, 5e3, 8e6), two_pole(FREQUENCY, 200.0, 2e3, 5e6))
    figures = ota_post.loop(tmp_path)
    assert figures["pm_deg"] == pytest.approx(exact_margin(500.0, 5e3, 8e6), abs=0.5)
    assert figures["cm_pm_deg"] == pytest.approx(exact_margin(200.0, 2e3, 5e6), abs=0.5)
    assert figures["dc_gain_db"] == pytest.approx(60.0, abs=0.01)
    assert figures["gbw_mhz"] == pytest.approx(5.0, rel=0.01)


def sampling_and_transfer(folder, transfer_first=True):
    """Unequal loops in p2 (beta 0.55) and p1 (beta 0.75 and twice the gain), or the two swapped."""
    transfer = (two_pole(FREQUENCY, 550.0, 5e3, 12e6), two_pole(FREQUENCY, 200.0, 2e3, 5e6), 0.55)
    sampling = (two_pole(FREQUENCY, 1500.0, 3.75e3, 12e6), two_pole(FREQUENCY, 400.0, 2e3, 5e6), 0.75)
    first, second = (transfer, sampling) if transfer_first else (sampling, transfer)
    write_phase(folder, "", *first[:2], beta=first[2])
    write_phase(folder, "p1_", *second[:2], beta=second[2])
    return transfer, sampling


@pytest.mark.parametrize("transfer_first", [True, False])
def test_each_phase_reads_its_own_files(tmp_path, transfer_first):
    sampling_and_transfer(tmp_path, transfer_first)
    figures = ota_post.loop(tmp_path)
    p2, p1 = (("", "p1_") if transfer_first else ("p1_", ""))
    known = {"": {"pm_deg": exact_margin(550.0, 5e3, 12e6), "cm_pm_deg": exact_margin(200.0, 2e3, 5e6),
                  "beta": 0.55, "gbw_mhz": 5.0, "dc_gain_db": 60.0},
             "p1_": {"pm_deg": exact_margin(1500.0, 3.75e3, 12e6), "cm_pm_deg": exact_margin(400.0, 2e3, 5e6),
                     "beta": 0.75, "gbw_mhz": 7.5, "dc_gain_db": 66.02}}
    for prefix, phase in ((p2, ""), (p1, "p1_")):
        for name, value in known[prefix].items():
            assert figures[f"{phase}{name}"] == pytest.approx(value, rel=0.01, abs=0.5 if name.endswith("deg") else 0)
    assert abs(figures["pm_deg"] - figures["p1_pm_deg"]) > 10.0


def test_ugf_of_the_sampling_phase_is_higher_by_the_feedback_factors(tmp_path):
    sampling_and_transfer(tmp_path)
    figures = ota_post.loop(tmp_path)
    assert figures["ugf_mhz"] == pytest.approx(0.55 * 5.0, rel=0.08)
    assert figures["p1_ugf_mhz"] / figures["ugf_mhz"] > 1.2


def test_model_benches_take_the_charge_transfer_figures(tmp_path):
    from olive import blocks

    sampling_and_transfer(tmp_path)
    figures = blocks.loop(tmp_path)
    assert figures["beta"] == pytest.approx(0.55, rel=0.01)
    assert figures["gbw_mhz"] == pytest.approx(5.0, rel=0.01)
    assert figures["p1_beta"] == pytest.approx(0.75, rel=0.01)


def test_a_sampling_loop_of_swapped_sign_has_no_margin(tmp_path):
    write_phase(tmp_path, "", two_pole(FREQUENCY, 550.0, 5e3, 12e6), two_pole(FREQUENCY, 200.0, 2e3, 5e6))
    write_phase(tmp_path, "p1_", -two_pole(FREQUENCY, 550.0, 5e3, 12e6), two_pole(FREQUENCY, 200.0, 2e3, 5e6))
    figures = ota_post.loop(tmp_path)
    assert figures["pm_deg"] > 60.0
    assert figures["p1_pm_deg"] < 0.0


@pytest.mark.parametrize("prefix, levels", [("p1_", (0.0, 1.0)), ("", (1.0, 0.0)), ("p1_", (1.0, 1.0)),
                                            ("p1_", (0.5, 0.0))])
def test_a_phase_held_at_the_wrong_levels_fails(tmp_path, prefix, levels):
    # a sampling run whose parameter change did not take repeats the charge-transfer phase under p1_ names
    write_loop_folder(tmp_path, two_pole(FREQUENCY, 500.0, 5e3, 8e6), two_pole(FREQUENCY, 200.0, 2e3, 5e6))
    write_phase(tmp_path, prefix, two_pole(FREQUENCY, 500.0, 5e3, 8e6), two_pole(FREQUENCY, 200.0, 2e3, 5e6),
                levels=levels)
    with pytest.raises(MeasurementError, match="level"):
        ota_post.loop(tmp_path)


def test_an_operating_point_without_phase_levels_fails(tmp_path):
    write_loop_folder(tmp_path, two_pole(FREQUENCY, 500.0, 5e3, 8e6), two_pole(FREQUENCY, 200.0, 2e3, 5e6))
    write(tmp_path / "p1_op_point.txt", ["vdd_source", "vocm_v", "headroom_tail_v"], [[1.2], [0.55], [0.2]])
    with pytest.raises(MeasurementError, match="p1_level"):
        ota_post.loop(tmp_path)


@pytest.mark.parametrize("p2_split, p1_split, message", [(0.0, 1.0, None), (0.0, 0.3, "not decided"),
                                                         (1.0, 1.0, "not precharged"), (0.0, 0.0, "not decided")])
def test_comparator_must_be_precharged_in_p2_and_decided_in_p1(tmp_path, p2_split, p1_split, message):
    loops = (two_pole(FREQUENCY, 500.0, 5e3, 8e6), two_pole(FREQUENCY, 200.0, 2e3, 5e6))
    write_phase(tmp_path, "", *loops, split=p2_split)
    write_phase(tmp_path, "p1_", *loops, split=p1_split)
    if message is None:
        assert ota_post.loop(tmp_path)["p1_pm_deg"] > 60.0
    else:
        with pytest.raises(MeasurementError, match=message):
            ota_post.loop(tmp_path)


@pytest.mark.parametrize("name", ["p1_dm_voltage.txt", "p1_dm_current.txt", "p1_cm_live.txt", "p1_cm_dead.txt",
                                  "p1_op_point.txt"])
def test_missing_sampling_run_fails(tmp_path, name):
    write_loop_folder(tmp_path, two_pole(FREQUENCY, 500.0, 5e3, 8e6), two_pole(FREQUENCY, 200.0, 2e3, 5e6))
    (tmp_path / name).unlink()
    with pytest.raises(MeasurementError, match="no such data file"):
        ota_post.loop(tmp_path)


def test_garbled_sampling_run_fails(tmp_path):
    write_loop_folder(tmp_path, two_pole(FREQUENCY, 500.0, 5e3, 8e6), two_pole(FREQUENCY, 200.0, 2e3, 5e6))
    path = tmp_path / "p1_dm_voltage.txt"
    path.write_text(path.read_text().replace("e", "x", 40))
    with pytest.raises(MeasurementError):
        ota_post.loop(tmp_path)


def test_sampling_phase_railed_fails(tmp_path):
    write_loop_folder(tmp_path, two_pole(FREQUENCY, 500.0, 5e3, 8e6), two_pole(FREQUENCY, 200.0, 2e3, 5e6))
    write_phase(tmp_path, "p1_", two_pole(FREQUENCY, 30.0, 5e4, 8e6), two_pole(FREQUENCY, 200.0, 2e3, 5e6),
                vocm=1.15)
    with pytest.raises(MeasurementError, match="common mode"):
        ota_post.loop(tmp_path)


@pytest.mark.parametrize("vocm", [0.02, 1.15])
def test_railed_output_fails_instead_of_passing(tmp_path, vocm):
    # a floating cmfb control node rails both outputs, while the railed amplifier's loop still shows a large margin
    write_loop_folder(tmp_path, two_pole(FREQUENCY, 30.0, 5e4, 8e6), two_pole(FREQUENCY, 200.0, 2e3, 5e6), vocm=vocm)
    with pytest.raises(MeasurementError, match="common mode"):
        ota_post.loop(tmp_path)


@pytest.mark.parametrize("column", ["headroom_tail_v", "headroom_load_v"])
def test_negative_headroom_fails_in_either_column(column):
    point = {"vocm_v": 0.55, "headroom_tail_v": 0.2, "headroom_load_v": 0.2}
    point[column] = -0.01
    with pytest.raises(MeasurementError, match=column):
        ota_post.check_operating_point(point)


def test_unsolved_operating_point_fails(tmp_path):
    write_loop_folder(tmp_path, two_pole(FREQUENCY, 500.0, 5e3, 8e6), two_pole(FREQUENCY, 200.0, 2e3, 5e6))
    (tmp_path / "op_point.txt").write_text("vdd_source vocm_v headroom_tail_v headroom_load_v\n")
    with pytest.raises(MeasurementError, match="no data rows"):
        ota_post.loop(tmp_path)


def test_missing_run_fails(tmp_path):
    write_loop_folder(tmp_path, two_pole(FREQUENCY, 500.0, 5e3, 8e6), two_pole(FREQUENCY, 200.0, 2e3, 5e6))
    (tmp_path / "cm_dead.txt").unlink()
    with pytest.raises(MeasurementError, match="no such data file"):
        ota_post.loop(tmp_path)


def test_garbled_run_fails(tmp_path):
    write_loop_folder(tmp_path, two_pole(FREQUENCY, 500.0, 5e3, 8e6), two_pole(FREQUENCY, 200.0, 2e3, 5e6))
    path = tmp_path / "dm_current.txt"
    path.write_text(path.read_text().replace("e", "x", 40))
    with pytest.raises(MeasurementError):
        ota_post.loop(tmp_path)


def step_record(tau=60e-9, slew_rate=None, size=0.3, start=1e-6, kick=0.0, kick_time=15e-9):
    """Step with an optional triangular kick against it, an optional ramp, and an exponential tail."""
    time = np.arange(0.0, 3e-6, 0.5e-9)
    after = np.clip(time - start, 0.0, None)
    moving = np.clip(after - kick_time, 0.0, None) if kick else after
    if slew_rate is None:
        output = size * (1 - np.exp(-moving / tau))
    else:
        corner = size - slew_rate * tau
        ramp_end = corner / slew_rate
        output = np.where(moving < ramp_end, slew_rate * moving,
                          size - slew_rate * tau * np.exp(-(moving - ramp_end) / tau))
    if kick:
        triangle = np.where(after < kick_time / 3, after / (kick_time / 3),
                            np.clip((kick_time - after) / (2 * kick_time / 3), 0.0, None))
        output = np.where((after > 0) & (after < kick_time), -kick * triangle, output)
    level = (time >= start).astype(float)
    return time, output, level


def exponential_rate(size, tau):
    return 0.6 * size / (tau * (np.log(5.0) - np.log(1.25)))


def test_linear_settling_time():
    time, output, level = step_record()
    start = ota_post.rising_edge(time, level)
    result = ota_post.settling(time, output, start)
    assert result["step"] == pytest.approx(0.3, rel=1e-3)
    assert result["settle"] == pytest.approx(60e-9 * np.log(1000), abs=2e-9)
    assert result["slew_rate"] == pytest.approx(exponential_rate(0.3, 60e-9), rel=0.01)
    assert result["kick"] == 0.0
    assert result["overshoot_pct"] == pytest.approx(0.0, abs=1e-6)


def test_kick_ramp_and_tail():
    time, output, level = step_record(tau=30e-9, slew_rate=1.7e6, kick=0.2)
    start = ota_post.rising_edge(time, level)
    result = ota_post.settling(time, output, start)
    corner = (0.3 - 1.7e6 * 30e-9) / 1.7e6
    assert result["kick"] == pytest.approx(15e-9, abs=1e-9)
    assert result["kick_depth"] == pytest.approx(0.2, rel=0.02)
    assert result["slew_rate"] == pytest.approx(1.7e6, rel=0.01)
    assert result["slew"] == pytest.approx(0.3 / 1.7e6, rel=0.01)
    settle = 15e-9 + corner + 30e-9 * np.log(1000 * 1.7e6 * 30e-9 / 0.3)
    assert result["settle"] == pytest.approx(settle, abs=2e-9)
    assert result["recovery"] == pytest.approx(settle - 15e-9 - 0.3 / 1.7e6, abs=3e-9)


def test_half_the_slew_rate_is_read_as_half():
    start = 1e-6
    fast = ota_post.settling(*step_record(tau=30e-9, slew_rate=1.7e6)[:2], start)
    slow = ota_post.settling(*step_record(tau=30e-9, slew_rate=0.85e6)[:2], start)
    assert slow["slew_rate"] == pytest.approx(fast["slew_rate"] / 2, rel=0.01)
    assert slow["slew"] == pytest.approx(2 * fast["slew"], rel=0.01)


def test_overshoot_of_an_underdamped_step():
    time = np.arange(0.0, 4e-6, 0.5e-9)
    start, zeta, natural = 1e-6, 0.4, 2 * np.pi * 5e6
    after = np.clip(time - start, 0.0, None)
    damped = natural * np.sqrt(1 - zeta ** 2)
    output = 0.3 * (1 - np.exp(-zeta * natural * after) * (np.cos(damped * after)
                    + zeta / np.sqrt(1 - zeta ** 2) * np.sin(damped * after)))
    result = ota_post.settling(time, output, start)
    assert result["overshoot_pct"] == pytest.approx(100 * np.exp(-zeta * np.pi / np.sqrt(1 - zeta ** 2)), rel=0.01)


def test_negative_step_settles_the_same():
    time, output, level = step_record(tau=30e-9, slew_rate=1.7e6, kick=0.2)
    start = ota_post.rising_edge(time, level)
    positive = ota_post.settling(time, output, start)
    negative = ota_post.settling(time, -output, start)
    for name in ("settle", "kick", "kick_depth", "slew_rate", "slew", "overshoot_pct"):
        assert negative[name] == pytest.approx(positive[name])
    assert negative["step"] == pytest.approx(-positive["step"])


def test_record_with_a_nan_fails():
    time, output, level = step_record(tau=30e-9, slew_rate=1.7e6, kick=0.2)
    output[2500] = np.nan
    with pytest.raises(MeasurementError, match="not a number"):
        ota_post.settling(time, output, ota_post.rising_edge(time, level))


def test_output_that_only_moves_against_the_step_fails():
    time, output, level = step_record()
    output = np.where(time > 1e-6, -0.1, 0.0)
    output[-200:] = 0.3
    with pytest.raises(MeasurementError):
        ota_post.settling(time, output, ota_post.rising_edge(time, level))


def test_two_p2_edges_fail():
    time, output, level = step_record()
    level[200:300] = 1.0
    with pytest.raises(MeasurementError, match="rising edges"):
        ota_post.rising_edge(time, level)


def test_flat_output_fails():
    time, output, level = step_record()
    with pytest.raises(MeasurementError, match="too small"):
        ota_post.settling(time, 0 * output, ota_post.rising_edge(time, level))
