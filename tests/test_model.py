import math

import numpy as np
import pytest

from olive import model, spectrum
from olive.waves import MeasurementError

TYPICAL = model.TYPICAL_FIGURES
BENCH_INBAND_UVRMS = 13.262

IDEAL_OTA = {"dc_gain_db": 300.0, "gbw_mhz": 1e9, "beta": 0.5, "slew_v_per_us": 1e12, "out_pos_v": 1e6,
             "out_neg_v": 1e6}
IDEAL = {
    "temp_c": 27.0,
    "cmp_offset_mv": 0.0,
    "ktc_cs1_pf": 2.0,
    "folded_uvrms": 0.0,
    "flicker_1hz_uv_rthz": 0.0,
    "white_nv_rthz": 0.0,
    "inband_ota_uvrms": 0.0,
    **{f"{ota}_{name}": value for ota in ("ota1", "ota2") for name, value in IDEAL_OTA.items()},
}

VREF = model.REFERENCE_V


def quiet(_):
    pass


@pytest.fixture(scope="module")
def work(tmp_path_factory):
    return tmp_path_factory.mktemp("model")


@pytest.fixture(scope="module")
def coefficients():
    return model.loop_design()


def figures(**changes):
    values = dict(IDEAL)
    values.update(changes)
    return values


def run(work, values, clocks, **options):
    return model.run(values, work, clocks, traces=True, noise_scale=0.0, log=quiet, **options)


# ideal loop
def test_ideal_model_is_the_loop_of_the_design(work, coefficients):
    clocks = 400
    loop = model.loop_module()
    tone_bin = loop.tone_bins(model.TONE_CLOCKS, model.OSR)[2]
    frequency = tone_bin * model.CLOCK_HZ / model.TONE_CLOCKS
    bits, traces = run(work, IDEAL, clocks, tone=(-6.0, frequency))
    u = 10 ** (-6.0 / 20) * np.sin(2 * np.pi * frequency / model.CLOCK_HZ * np.arange(clocks))
    v, x1, x2 = loop.simulate(u, coefficients["a1"], coefficients["c1"], coefficients["a2"])
    assert np.array_equal(bits, (v > 0).astype(int))
    assert np.allclose(traces["x1"] / VREF, x1, rtol=0, atol=1e-9)
    assert np.allclose(traces["x2"] / VREF, x2, rtol=0, atol=1e-9)


# levels whose x2 never comes within 0.5 mFS of zero after the first clock, so that rounding decides no bit
@pytest.mark.parametrize("first, second", [(0.8713, -0.3127), (-0.3127, 0.8713)])
def test_ideal_model_steps_like_the_loop(work, coefficients, first, second):
    clocks, step_clock = 300, 120
    bits, traces = run(work, IDEAL, clocks, dc=first, step=(step_clock, second))
    u = np.where(np.arange(clocks) < step_clock, first, second)
    v, x1, x2 = model.loop_module().simulate(u, coefficients["a1"], coefficients["c1"], coefficients["a2"])
    assert np.abs(x2[1:]).min() > 5e-4
    assert np.array_equal(bits, (v > 0).astype(int))
    assert np.allclose(traces["x1"] / VREF, x1, rtol=0, atol=1e-9)


# finite gain: leak and gain error per clock from charge conservation with feedback factor beta
def test_finite_gain_leak_per_clock(work, coefficients):
    a1, c1, a2 = coefficients["a1"], coefficients["c1"], coefficients["a2"]
    gain1, beta1, gain2, beta2 = 100.0, 0.5, 10 ** 2.5, 0.6
    values = figures(ota1_dc_gain_db=40.0, ota1_beta=beta1, ota2_dc_gain_db=50.0, ota2_beta=beta2)
    bits, traces = run(work, values, 300, dc=0.3)
    v = 2.0 * bits - 1.0
    x1, x2 = traces["x1"], traces["x2"]

    drive1 = a1 * VREF * (0.3 - v[:-1])
    (pole1, error1), *_ = np.linalg.lstsq(np.stack([x1[:-1], drive1], 1), x1[1:], rcond=None)
    drive2 = c1 * x1[:-1] - a2 * VREF * v[:-1]
    (pole2, error2), *_ = np.linalg.lstsq(np.stack([x2[:-1], drive2], 1), x2[1:], rcond=None)

    # the integrator pole is the ntf zero
    assert pole1 == pytest.approx(1 - a1 / (gain1 + 1 / beta1), rel=1e-9)
    assert error1 == pytest.approx(1 / (1 + 1 / (gain1 * beta1)), rel=1e-9)
    assert pole2 == pytest.approx(1 - (c1 + a2) / (gain2 + 1 / beta2), rel=1e-9)
    assert error2 == pytest.approx(1 / (1 + 1 / (gain2 * beta2)), rel=1e-9)


# the first step from reset is -a1 vref (1 - u) with v = +1, here -0.12 V
def slew_case(slew_v_per_us, tau_us):
    gbw_mhz = 1 / (2 * math.pi * tau_us * 0.5)
    return figures(ota1_slew_v_per_us=slew_v_per_us, ota1_gbw_mhz=gbw_mhz, ota1_beta=0.5)


STEP_V = -0.5 * VREF * (1 - 0.2)
P2_US = model.P2_US


@pytest.mark.parametrize("slew, tau, expected", [
    (0.02, 1e-9, -0.02 * P2_US),
    (0.1, 0.2, STEP_V + 0.1 * 0.2 * math.exp(-(P2_US - (-STEP_V / 0.1 - 0.2)) / 0.2)),
    (1e9, 0.5, STEP_V * (1 - math.exp(-P2_US / 0.5))),
], ids=["slewing", "slew_then_settle", "linear"])
def test_first_step(work, slew, tau, expected):
    _, traces = run(work, slew_case(slew, tau), 2, dc=0.2)
    assert traces["x1"][1] == pytest.approx(expected, abs=1e-12)


def test_slew_limits_every_step_in_both_directions(work):
    _, traces = run(work, slew_case(0.02, 1e-9), 600, dc=0.2)
    steps = np.diff(traces["x1"])
    largest = 0.02 * P2_US
    assert np.all(np.abs(steps) <= largest + 1e-12)
    assert np.any(np.isclose(steps, largest, atol=1e-12))
    assert np.any(np.isclose(steps, -largest, atol=1e-12))


# output limits, unequal in both orders
@pytest.mark.parametrize("positive, negative", [(0.05, 0.08), (0.08, 0.05)])
def test_outputs_stop_at_their_limits(work, positive, negative):
    values = figures(ota1_out_pos_v=positive, ota1_out_neg_v=negative,
                     ota2_out_pos_v=negative / 2, ota2_out_neg_v=positive / 2)
    frequency = 51 * model.CLOCK_HZ / model.TONE_CLOCKS
    _, traces = run(work, values, 3000, tone=(20 * math.log10(0.8), frequency))
    assert traces["x1"].max() == positive
    assert traces["x1"].min() == -negative
    assert traces["x2"].max() == negative / 2
    assert traces["x2"].min() == -positive / 2


# the comparator decides on x2 plus its offset
@pytest.mark.parametrize("offset_mv", [20.0, -20.0])
def test_comparator_offset(work, offset_mv):
    bits, traces = run(work, figures(cmp_offset_mv=offset_mv), 2000, dc=0.05)
    x2 = traces["x2"]
    assert np.array_equal(bits, (x2 + offset_mv * 1e-3 >= 0).astype(int))
    assert np.any(bits != (x2 >= 0).astype(int))


# noise generators
def test_flicker_generator_follows_one_over_f(work):
    flicker = 3.0
    values = figures(ktc_cs1_pf=1e3, flicker_1hz_uv_rthz=flicker,
                     inband_ota_uvrms=flicker * math.sqrt(math.log(1e3)))
    clocks = 2 ** 20
    _, traces = model.run(values, work, clocks, traces=True, log=quiet)
    step = model.CLOCK_HZ / clocks
    density = spectrum.power_spectrum(traces["noise"], "hann") / step
    frequency = np.arange(len(density)) * step

    # band means between 10 Hz and 1 kHz, against b / f
    edges = np.logspace(1, 3, 11)
    inverse, mean = [], []
    for low, high in zip(edges[:-1], edges[1:]):
        inside = (frequency >= low) & (frequency < high)
        inverse.append(np.mean(1 / frequency[inside]))
        mean.append(np.mean(density[inside]))
    inverse, mean = np.array(inverse), np.array(mean)
    slope = np.polyfit(np.log(inverse), np.log(mean), 1)[0]
    b = mean.sum() / inverse.sum()
    assert slope == pytest.approx(1.0, abs=0.05)

    # in-band total b ln(1000) against the request, within 5%
    generated = math.sqrt(b * math.log(1e3)) * 1e6
    assert generated == pytest.approx(values["inband_ota_uvrms"], rel=0.05)


def test_white_generators_give_their_inband_total(work):
    values = figures(ktc_cs1_pf=2.0, folded_uvrms=5.0, white_nv_rthz=30.0, inband_ota_uvrms=30e-3 * math.sqrt(999))
    clocks = 2 ** 20
    _, traces = model.run(values, work, clocks, traces=True, log=quiet)
    ktc = model.noise_sigmas(model.check_figures(values))["ktc_uvrms"]
    requested = math.sqrt(ktc ** 2 + 5.0 ** 2 + values["inband_ota_uvrms"] ** 2)
    first = round(model.BAND_HZ[0] * clocks / model.CLOCK_HZ)
    generated = spectrum.inband_rms(traces["noise"], model.OSR, first_bin=first) * 1e6
    assert generated == pytest.approx(requested, rel=0.03)


def test_kt_over_c_follows_the_corner_temperature():
    cold = model.noise_sigmas(model.check_figures(figures(temp_c=-20.0)))["ktc_uvrms"]
    hot = model.noise_sigmas(model.check_figures(figures(temp_c=85.0)))["ktc_uvrms"]
    assert hot / cold == pytest.approx(math.sqrt(358.15 / 253.15), rel=1e-9)
    assert hot == pytest.approx(math.sqrt(4 * 1.380649e-23 * 358.15 / (2e-12 * 128)) * 1e6, rel=1e-9)


def test_zero_input_noise_matches_the_noise_bench(tmp_path):
    result = model.inband_noise(TYPICAL, tmp_path, log=quiet)
    assert 20 * math.log10(result["model_noise_uvrms"] / BENCH_INBAND_UVRMS) == pytest.approx(0.0, abs=1.0)


# agreement window and tone, ideal loop
@pytest.mark.parametrize("input_v", [0.15, -0.09])
def test_agreement_mean_of_the_ideal_loop(work, input_v):
    mean = model.agreement_mean(IDEAL, work, input_v, noise_scale=0.0, log=quiet)
    assert mean == pytest.approx(input_v / VREF, abs=0.002)


def test_tone_sndr_of_the_ideal_loop(work, coefficients):
    loop = model.loop_module()
    tone_bin = model.tone_bin()
    u = 10 ** (model.TONE_DBFS / 20) * np.sin(2 * np.pi * tone_bin * np.arange(model.TONE_CLOCKS) / model.TONE_CLOCKS)
    v, _, _ = loop.simulate(u, coefficients["a1"], coefficients["c1"], coefficients["a2"])
    ideal = loop.sqnr_db(v, model.OSR, tone_bin)
    assert model.tone_sndr(IDEAL, work, noise_scale=0.0, log=quiet) == pytest.approx(ideal, abs=0.3)


# the same tone over the long record, whose band starts by 1 Hz; the ideal loop's quantization noise is shaped
# away from dc, so its bins under 7.8 Hz hold almost nothing
def test_long_tone_sndr_of_the_ideal_loop(work, coefficients):
    loop = model.loop_module()
    clocks = model.LONG_TONE_CLOCKS
    tone_bin = model.tone_bin() * clocks // model.TONE_CLOCKS
    u = 10 ** (model.TONE_DBFS / 20) * np.sin(2 * np.pi * tone_bin * np.arange(clocks) / clocks)
    v, _, _ = loop.simulate(u, coefficients["a1"], coefficients["c1"], coefficients["a2"])
    ideal = spectrum.sndr(v, model.OSR, tone_bin, "hann")["sndr_db"]
    result = model.long_tone_sndr(IDEAL, work, noise_scale=0.0, log=quiet)
    assert clocks == 2 ** 19
    assert result["sndr_1hz_band_start_hz"] == pytest.approx(0.9765625)
    assert result["sndr_1hz_db"] == pytest.approx(ideal, abs=0.3)
    assert result["sndr_1hz_short_band_db"] >= result["sndr_1hz_db"]
    assert 0.0 <= result["sndr_1hz_below_short_band_pct"] < 1.0


# with the model's noise the bins from 1 to 7.8 Hz hold the ota's flicker noise, so the long band reads lower
def test_long_tone_counts_the_flicker_under_8_hz(tmp_path):
    result = model.long_tone_sndr(TYPICAL, tmp_path, log=quiet)
    assert result["sndr_1hz_db"] < result["sndr_1hz_short_band_db"]
    assert result["sndr_1hz_below_short_band_pct"] > 3.0


def test_long_tone_of_a_record_that_breaks_the_tone_fails(tmp_path):
    with pytest.raises(model.ModelError, match="coherently"):
        model.long_tone_sndr(IDEAL, tmp_path, log=quiet, clocks=3 * 2 ** 17 + 1)


def test_long_tone_of_a_record_that_starts_above_1_hz_fails(tmp_path):
    with pytest.raises(model.ModelError, match="above 1 Hz"):
        model.long_tone_sndr(IDEAL, tmp_path, noise_scale=0.0, log=quiet, clocks=2 ** 18)


# refused figures and failed runs
@pytest.mark.parametrize("name", sorted(set(model.RANGES) - set(model.DEFAULTS)))
def test_missing_figure_fails(name):
    values = dict(TYPICAL)
    del values[name]
    with pytest.raises(model.ModelError, match=name):
        model.check_figures(values)


@pytest.mark.parametrize("name, value", [("ota1_gbw_mhz", -6.4), ("ota2_beta", 1.5), ("ota1_slew_v_per_us", 0.0),
                                         ("ota2_out_neg_v", -0.7), ("temp_c", float("nan")), ("ota1_dc_gain_db", "63"),
                                         ("cmp_offset_mv", None), ("p2_us", 5.0), ("folded_uvrms", True)])
def test_figure_out_of_range_fails(name, value):
    with pytest.raises(model.ModelError, match=name):
        model.check_figures({**TYPICAL, name: value})


def test_unknown_figure_fails():
    with pytest.raises(model.ModelError, match="ota3_gbw_mhz"):
        model.check_figures({**TYPICAL, "ota3_gbw_mhz": 6.0})


def test_inconsistent_noise_figures_fail():
    with pytest.raises(model.ModelError, match="inband_ota_uvrms"):
        model.noise_sigmas(model.check_figures({**TYPICAL, "inband_ota_uvrms": 4.0}))


@pytest.mark.parametrize("seeds", [{"ktc": 1}, {"ktc": 1, "folded": 2, "white": 3, "flicker": -4},
                                   {"ktc": 1, "folded": 2, "white": 3, "flicker": 1.5}])
def test_bad_seeds_fail(seeds):
    with pytest.raises(model.ModelError):
        model.check_seeds(seeds)


def test_failed_verilator_build_fails(tmp_path, monkeypatch):
    broken = tmp_path / "modulator_model.sv"
    broken.write_text((model.ROOT / "rtl" / "modulator_model.sv").read_text().replace("endmodule", ""))
    monkeypatch.setattr(model, "SOURCES", [broken, model.SOURCES[1]])
    with pytest.raises(model.ModelError, match="verilator failed"):
        model.run(IDEAL, tmp_path / "work", 10, log=quiet)


def test_missing_verilator_fails(tmp_path, monkeypatch):
    monkeypatch.setattr(model.shutil, "which", lambda name: None)
    with pytest.raises(model.ModelError, match="verilator"):
        model.run(IDEAL, tmp_path, 10, log=quiet)


@pytest.mark.parametrize("content", [None, "", "0110", "01x0110101", "0110\n0101"])
def test_missing_or_garbled_bits_fail(tmp_path, content):
    path = tmp_path / "bits.txt"
    if content is not None:
        path.write_text(content)
    with pytest.raises(MeasurementError):
        model.read_bits(path, 10)


def test_short_trace_fails(tmp_path):
    path = tmp_path / "traces.bin"
    np.zeros(3 * 9).tofile(path)
    with pytest.raises(model.ModelError):
        model.read_traces(path, 10)


@pytest.mark.parametrize("options", [{"dc": 1.5}, {"tone": (3.0, 100.0)}, {"tone": (-6.0, 2e5)},
                                     {"dc": 0.5, "step": (10, 1.5)}, {"dc": 0.5, "step": (0, 0.2)},
                                     {"tone": (-6.0, 100.0), "step": (10, 0.2)}])
def test_stimulus_out_of_range_fails(tmp_path, options):
    with pytest.raises(model.ModelError):
        model.run(IDEAL, tmp_path, 10, log=quiet, **options)


@pytest.mark.parametrize("arguments", [["--clocks", "0"], ["--clocks", "10"], ["--clocks", "ten", "--bits", "b"],
                                       ["--clocks", "10", "--bits", "b", "--phase", "1"]])
def test_harness_refuses_bad_options(work, arguments):
    run(work, IDEAL, 2)
    result = model.subprocess.run([str(work / "obj" / model.EXECUTABLE), *arguments], cwd=work,
                                  capture_output=True, text=True)
    assert result.returncode != 0
    assert result.stderr.startswith("modulator_model:")


def test_run_prints_its_figures_and_seeds(work):
    lines = []
    model.run(TYPICAL, work, 16, seeds={"ktc": 5, "folded": 6, "white": 7, "flicker": 8}, log=lines.append)
    text = "\n".join(lines)
    for name in model.RANGES:
        assert f"figure {name} = " in text
    assert "seeds ktc = 5, folded = 6, white = 7, flicker = 8" in text


def test_stimulus_passes_plain_numbers_for_numpy_levels():
    drive = model.stimulus(tone=(np.float64(-6.0), np.float64(1000.0)))
    assert type(drive["amplitude"]) is float and type(drive["cycles_per_clock"]) is float
    assert repr(drive["amplitude"]) == repr(10.0 ** (-6.0 / 20.0))
