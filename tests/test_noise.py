import math

import numpy as np
import pytest
from scipy import integrate

from olive import noise, ota_post
from olive.waves import MeasurementError

K = 1.380649e-23
T = 358.15

CAPS1 = """.subckt caps1 bp tp gp op bn tn gn on vss
xcsp1 tp bp cap_cmim w=18.2u l=18.2u
xcsp2 tp bp cap_cmim w=18.2u l=18.2u
xcsp3 tp bp cap_cmim w=18.2u l=18.2u
xcsp4 tp bp cap_cmim w=18.2u l=18.2u
xcip1 gp op cap_cmim w=18.2u l=18.2u
.ends caps1
"""

CORNERS = """.LIB cap_typ
.param cap_carea = 1.5E-15
.ENDL cap_typ
.LIB cap_wcs
.param cap_carea = 1.1*1.5E-15
.ENDL cap_wcs
"""


def test_ktc_of_2_pf_at_85_c():
    assert noise.ktc_uvrms(2e-12) == pytest.approx(8.8, abs=0.05)


def test_ktc_halves_with_four_times_the_capacitor():
    assert noise.ktc_uvrms(8e-12) == pytest.approx(noise.ktc_uvrms(2e-12) / 2)


FS = 256e3


def lorentzian(frequency, white, corner):
    return white / (1 + (frequency / corner) ** 2)


def folded_closed_form(white, corner, osr=128):
    """Lorentzian from fs/2 up, over osr, in uVrms."""
    return math.sqrt(white * corner * (math.pi / 2 - math.atan(FS / 2 / corner)) / osr) * 1e6


def test_folded_term_against_the_formula():
    gamma, alpha, beta, gm, cc, osr = 0.7, 0.6, 0.59, 80e-6, 2e-12, 128
    density = 8 * K * T * gamma * (1 + alpha) / gm
    f_cl = beta * gm / (2 * math.pi * cc)
    frequency = np.logspace(0, 10, 101)
    whole = math.sqrt(2 * K * T * gamma * (1 + alpha) * beta / (cc * osr)) * 1e6
    above = whole * math.sqrt(1 - 2 / math.pi * math.atan(FS / 2 / f_cl))
    assert noise.folded_uvrms(frequency, lorentzian(frequency, density, f_cl), FS, osr) == pytest.approx(above, rel=0.01)
    assert whole == pytest.approx(4.9, abs=0.3)


# a density that rises from its floor towards the closed-loop bandwidth, against scipy's quadrature of the same law,
# folds well above what its floor alone would
def test_folded_term_follows_the_density_over_the_closed_loop():
    def rising(f):
        return 6.5e-16 * (1 + (f / 1e6) ** 2) / ((1 + (f / 4e6) ** 2) * (1 + (f / 2e7) ** 2))

    frequency = np.logspace(0, 10, 101)
    exact, _ = integrate.quad(lambda x: rising(np.exp(x)) * np.exp(x), math.log(FS / 2), math.log(1e10), limit=200)
    folded = noise.folded_uvrms(frequency, rising(frequency))
    assert folded == pytest.approx(math.sqrt(exact / 128) * 1e6, rel=0.01)
    assert folded > 2 * noise.folded_uvrms(frequency, lorentzian(frequency, 6.5e-16, 4e6))


@pytest.mark.parametrize("scale, ratio", [(4.0, 2.0), (0.25, 0.5)])
def test_folded_term_scales_with_the_root_of_the_density(scale, ratio):
    frequency = np.logspace(0, 10, 101)
    density = lorentzian(frequency, 1e-15, 3e6)
    assert noise.folded_uvrms(frequency, scale * density) == pytest.approx(ratio * noise.folded_uvrms(frequency, density), rel=1e-9)
    assert noise.folded_uvrms(frequency, density) == pytest.approx(folded_closed_form(1e-15, 3e6), rel=0.01)


def test_folded_term_of_a_sweep_that_stops_too_soon_fails():
    frequency = np.logspace(0, 7, 71)
    with pytest.raises(MeasurementError, match="rolled it off"):
        noise.folded_uvrms(frequency, lorentzian(frequency, 1e-15, 3e6))


@pytest.mark.parametrize("garble", ["nan", "negative", "falling", "short", "above", "shape"])
def test_garbled_folded_input_fails(garble):
    frequency = np.logspace(0, 10, 101)
    density = lorentzian(frequency, 1e-15, 3e6)
    if garble == "nan":
        density[50] = np.nan
    elif garble == "negative":
        density[60] = -density[60]
    elif garble == "falling":
        frequency = frequency[::-1]
    elif garble == "short":
        frequency, density = frequency[:3], density[:3]
    elif garble == "above":
        frequency, density = frequency[60:], density[60:]
    else:
        density = density[:-1]
    with pytest.raises(MeasurementError):
        noise.folded_uvrms(frequency, density)


@pytest.mark.parametrize("slope", [0.0, -1.0, -2.0, 1.0])
def test_power_law_integral_is_exact_on_a_power_law(slope):
    frequency = np.logspace(2, 8, 13)
    density = 1e-12 * (frequency / 1e2) ** slope
    low, high = 3e3, 1e8
    if slope == -1.0:
        expected = 1e-12 * 1e2 * math.log(high / low)
    else:
        expected = 1e-12 * 1e2 * ((high / 1e2) ** (slope + 1) - (low / 1e2) ** (slope + 1)) / (slope + 1)
    assert noise.power_law_integral(frequency, density, low) == pytest.approx(expected, rel=1e-9)


# pair capacitance from the divider and the series-source gain
CI, CS, CX, CP = 4e-12, 2e-12, 0.1e-12, 0.84e-12


def test_pair_capacitance_of_known_capacitors():
    gain = (CI + CS + CX) / CI
    divider = CI / (CI + CS + CX + CP)
    assert noise.pair_capacitance(gain, divider, CI) == pytest.approx(CP, rel=1e-9)
    assert noise.pair_capacitance(gain, divider, 2 * CI) == pytest.approx(2 * CP, rel=1e-9)


def test_swapped_gain_and_divider_give_no_pair():
    gain = (CI + CS + CX) / CI
    divider = CI / (CI + CS + CX + CP)
    assert noise.pair_capacitance(1 / divider, 1 / gain, CI) < 0


@pytest.mark.parametrize("gain, divider, ci1", [(0.0, 0.5, CI), (1.5, 0.0, CI), (1.5, 0.5, 0.0),
                                                 (1.5, float("nan"), CI)])
def test_pair_capacitance_without_a_figure_fails(gain, divider, ci1):
    with pytest.raises(MeasurementError):
        noise.pair_capacitance(gain, divider, ci1)


def test_inband_of_a_flat_density():
    frequency = np.logspace(0, 6, 601)
    assert noise.inband_uvrms(frequency, np.full_like(frequency, 1e-14)) == pytest.approx(math.sqrt(999e-14) * 1e6, rel=1e-3)


def test_inband_of_flicker():
    frequency = np.logspace(0, 6, 2401)
    assert noise.inband_uvrms(frequency, 1e-12 / frequency) == pytest.approx(math.sqrt(1e-12 * math.log(1000)) * 1e6, rel=1e-3)


def test_band_not_covered_fails():
    frequency = np.logspace(1, 6, 101)
    with pytest.raises(MeasurementError, match="does not cover"):
        noise.inband_uvrms(frequency, np.ones_like(frequency))


def test_flicker_fit_recovers_both_terms():
    frequency = np.logspace(0, 6, 241)
    flicker, floor = noise.flicker_fit(frequency, 3e-11 / frequency + 9e-16)
    assert flicker == pytest.approx(3e-11, rel=1e-6)
    assert floor == pytest.approx(9e-16, rel=1e-4)


def test_flicker_fit_ignores_the_held_leakage_below_30_hz():
    frequency = np.logspace(0, 6, 241)
    density = 3e-11 / frequency + 9e-16 + 1e-9 / frequency ** 2 * (frequency < 20)
    assert noise.flicker_fit(frequency, density)[0] == pytest.approx(3e-11, rel=1e-6)


def test_source_names_with_spaces_are_joined_and_repeats_numbered():
    header = ("frequency inoise_spectrum onoise_n.x1.nr1 onoise_n.x1.nr1_body thermal noise onoise_n.x1.nr1_end 1 "
              "parasitic shot noise onoise_n.m1 onoise_n.m1_flicker onoise_n.m1_flicker onoise_n.m1_igs onoise_spectrum")
    names = noise.join_source_names(header)
    assert names == ["frequency", "inoise_spectrum", "onoise_n.x1.nr1", "onoise_n.x1.nr1_body_thermal_noise",
                     "onoise_n.x1.nr1_end_1_parasitic_shot_noise", "onoise_n.m1", "onoise_n.m1_flicker",
                     "onoise_n.m1_flicker_2", "onoise_n.m1_igs", "onoise_spectrum"]
    leakage, others = noise.source_columns(names)
    assert leakage == ["onoise_n.m1_igs"]
    assert others == ["onoise_n.m1_flicker", "onoise_n.m1_flicker_2", "onoise_n.x1.nr1_body_thermal_noise",
                      "onoise_n.x1.nr1_end_1_parasitic_shot_noise"]


def test_header_that_does_not_match_the_data_fails(tmp_path):
    source = tmp_path / "noise.txt"
    source.write_text("frequency onoise_spectrum inoise_spectrum\n1.0 2.0\n")
    with pytest.raises(MeasurementError, match="do not match"):
        noise.clean_density_file(source, tmp_path / "clean.txt")


def test_closed_loop_bandwidth_of_one_pole():
    frequency = np.logspace(0, 9, 1801)
    gain = np.abs(1.7 / (1 + 1j * frequency / 3.4e6))
    assert noise.closed_loop_bandwidth(frequency, gain) == pytest.approx(3.4e6, rel=0.01)


def test_cs1_from_the_netlist_and_the_corner():
    assert noise.cs1_from_netlist(CAPS1) == pytest.approx(4 * (1.5e-15 * 18.2 ** 2 + 40e-18 * 4 * 18.2), rel=1e-9)
    assert noise.cs1_from_netlist(CAPS1, 1.1) == pytest.approx(1.1 * noise.cs1_from_netlist(CAPS1), rel=1e-9)


def test_cap_factor_from_the_kit_section(tmp_path):
    (tmp_path / "cornerCAP.lib").write_text(CORNERS)
    deck = f".lib {tmp_path}/cornerCAP.lib cap_wcs\n"
    assert noise.cap_factor(deck, tmp_path) == pytest.approx(1.1)
    assert noise.cap_factor(deck.replace("wcs", "typ"), tmp_path) == pytest.approx(1.0)


def test_missing_caps1_fails():
    with pytest.raises(MeasurementError, match="caps1"):
        noise.cs1_from_netlist(CAPS1.replace("caps1", "caps9"))


def test_deck_without_cap_corner_fails(tmp_path):
    with pytest.raises(MeasurementError, match="cornerCAP"):
        noise.cap_factor(".lib nokit/cornerMOS.lib mos_tt\n", tmp_path)


# a synthetic ota in its integrator: input-referred density b / f + c through a one-pole closed loop, seen at
# the output through the divider with the pair's capacitance, and by a source in series with the gate without it
FLICKER_V2, FLOOR_V2, F_CL = 1e-11, 6.5e-16, 3.5e6


def synthetic_ota(frequency, pair=CP):
    closed_loop = np.abs(1 / (1 + 1j * frequency / F_CL))
    density = np.sqrt(FLICKER_V2 / frequency + FLOOR_V2)
    divider = np.full_like(frequency, CI / (CI + CS + CX + pair))
    output = density * closed_loop / divider
    series_gain = (CI + CS + CX) / CI * closed_loop
    return density, output / series_gain, output, divider, density * closed_loop


def folded_expected():
    white = FLOOR_V2 * F_CL * (math.pi / 2 - math.atan(FS / 2 / F_CL))
    flicker = FLICKER_V2 / 2 * math.log(1 + (F_CL / (FS / 2)) ** 2)
    return math.sqrt((white + flicker) / 128) * 1e6


def test_estimate_refers_the_ota_through_the_pair_and_adds_the_terms():
    frequency = np.logspace(0, 10, 101)
    _, series_input, output, divider, _ = synthetic_ota(frequency)
    terms = noise.estimate(frequency, series_input, output, divider, 2e-12, CI)
    total = math.sqrt(terms["ktc_uvrms"] ** 2 + terms["inband_ota_uvrms"] ** 2 + terms["folded_uvrms"] ** 2)
    assert terms["inband_uvrms"] == pytest.approx(total)
    assert terms["inband_ota_uvrms"] == pytest.approx(math.sqrt(FLICKER_V2 * math.log(1000) + FLOOR_V2 * 999) * 1e6, rel=1e-3)
    assert terms["folded_uvrms"] == pytest.approx(folded_expected(), rel=0.01)
    assert terms["pair_pf"] == pytest.approx(CP * 1e12, rel=1e-3)
    assert terms["flicker_1hz_uv_rthz"] == pytest.approx(math.sqrt(FLICKER_V2) * 1e6, rel=1e-3)
    assert terms["white_nv_rthz"] == pytest.approx(math.sqrt(FLOOR_V2) * 1e9, rel=1e-2)
    assert terms["f_cl_mhz"] == pytest.approx(F_CL / 1e6, rel=0.02)


# the series source's own input density is high by the pair's share of the noise gain
def test_series_source_density_would_read_high_by_the_pair():
    frequency = np.logspace(0, 10, 101)
    density, series_input, *_ = synthetic_ota(frequency)
    assert series_input[20] / density[20] == pytest.approx((CI + CS + CX + CP) / (CI + CS + CX), rel=1e-9)


def test_twice_the_pair_leaves_the_ota_terms_and_doubles_the_pair():
    frequency = np.logspace(0, 10, 101)
    one = noise.estimate(frequency, *synthetic_ota(frequency)[1:4], 2e-12, CI)
    two = noise.estimate(frequency, *synthetic_ota(frequency, 2 * CP)[1:4], 2e-12, CI)
    assert two["pair_pf"] == pytest.approx(2 * one["pair_pf"], rel=1e-3)
    assert two["inband_ota_uvrms"] == pytest.approx(one["inband_ota_uvrms"], rel=1e-6)


def test_summing_node_check_agrees_with_its_own_density():
    frequency = np.logspace(0, 10, 101)
    _, series_input, output, divider, summing = synthetic_ota(frequency)
    terms = noise.estimate(frequency, series_input, output, divider, 2e-12, CI)
    check = noise.summing_check(frequency, summing, terms)
    assert check["summing_diff_pct"] == pytest.approx(0.0, abs=0.01)
    assert check["summing_inband_diff_pct"] == pytest.approx(0.0, abs=0.01)
    assert check["summing_folded_diff_pct"] == pytest.approx(0.0, abs=0.01)
    assert check["summing_uvrms"] == pytest.approx(terms["inband_uvrms"], rel=1e-4)


# a summing node at twice the density reads the terms 50% low, and at half the density 100% high
@pytest.mark.parametrize("scale, expected", [(2.0, 50.0), (0.5, 100.0)])
def test_summing_node_check_tells_a_factor_of_two(scale, expected):
    frequency = np.logspace(0, 10, 101)
    _, series_input, output, divider, summing = synthetic_ota(frequency)
    terms = noise.estimate(frequency, series_input, output, divider, 2e-12, CI)
    check = noise.summing_check(frequency, scale * summing, terms)
    assert check["summing_inband_diff_pct"] == pytest.approx(expected, rel=1e-3)
    assert check["summing_folded_diff_pct"] == pytest.approx(expected, rel=1e-3)


# only the folded part off: a summing node whose density rises past the closed loop moves the folded term and the
# total, and leaves the in-band term
def test_summing_node_check_reads_each_term_and_the_total():
    frequency = np.logspace(0, 10, 101)
    _, series_input, output, divider, summing = synthetic_ota(frequency)
    terms = noise.estimate(frequency, series_input, output, divider, 2e-12, CI)
    rising = summing * np.sqrt(1 + (frequency / 3e6) ** 2 / (1 + (frequency / 3e8) ** 2))
    check = noise.summing_check(frequency, rising, terms)
    assert check["summing_inband_diff_pct"] < 0.1
    assert check["summing_folded_diff_pct"] > 10
    expected = math.sqrt(terms["ktc_uvrms"] ** 2 + check["summing_inband_ota_uvrms"] ** 2
                         + check["summing_folded_uvrms"] ** 2)
    assert check["summing_uvrms"] == pytest.approx(expected)
    assert check["summing_diff_pct"] == pytest.approx(100 * abs(terms["inband_uvrms"] / expected - 1))
    assert 0 < check["summing_diff_pct"] < check["summing_folded_diff_pct"]


# a held node that leaks below 100 Hz lowers the divider there and raises the output alike, so the summing node
# and the terms stay where they are
def test_a_divider_that_falls_at_low_frequency_keeps_the_terms():
    frequency = np.logspace(0, 10, 101)
    _, series_input, output, divider, _ = synthetic_ota(frequency)
    leak = np.abs(1j * frequency / 100.0 / (1 + 1j * frequency / 100.0))
    flat = noise.estimate(frequency, series_input, output, divider, 2e-12, CI)
    leaky = noise.estimate(frequency, series_input, output / leak, divider * leak, 2e-12, CI, ota_density=output / leak)
    assert leaky["inband_ota_uvrms"] == pytest.approx(flat["inband_ota_uvrms"], rel=1e-6)
    assert leaky["folded_uvrms"] == pytest.approx(flat["folded_uvrms"], rel=1e-6)


def test_a_divider_that_is_not_flat_where_the_pair_is_read_fails():
    frequency = np.logspace(0, 10, 101)
    _, series_input, output, divider, _ = synthetic_ota(frequency)
    with pytest.raises(MeasurementError, match="not a ratio of capacitors"):
        noise.estimate(frequency, series_input, output, divider * (1 + frequency / 1e6), 2e-12, CI)


@pytest.mark.parametrize("divider", [0.0, 1.2, float("nan")])
def test_a_divider_outside_zero_to_one_fails(divider):
    frequency = np.logspace(0, 10, 101)
    _, series_input, output, _, _ = synthetic_ota(frequency)
    with pytest.raises(MeasurementError, match="divider"):
        noise.estimate(frequency, series_input, output, np.full_like(frequency, divider), 2e-12, CI)


def test_a_divider_at_other_frequencies_fails():
    frequency = np.logspace(0, 10, 101)
    _, series_input, output, divider, _ = synthetic_ota(frequency)
    with pytest.raises(MeasurementError, match="same frequencies"):
        noise.estimate(frequency, series_input, output, divider[:-1], 2e-12, CI)


def test_leakage_is_kept_out_of_the_ota_term():
    frequency = np.logspace(0, 10, 101)
    _, series_input, output, divider, _ = synthetic_ota(frequency)
    leakage = np.sqrt(1e-7 / frequency ** 2)
    total = np.sqrt(output ** 2 + leakage ** 2)
    gain = output / series_input
    with_leakage = noise.estimate(frequency, total / gain, total, divider, 2e-12, CI)
    without = noise.estimate(frequency, total / gain, total, divider, 2e-12, CI, leakage, output)
    assert without["inband_ota_uvrms"] == pytest.approx(math.sqrt(FLICKER_V2 * math.log(1000) + FLOOR_V2 * 999) * 1e6, rel=1e-3)
    assert without["held_leakage_uvrms"] > 10 * without["inband_ota_uvrms"]
    assert with_leakage["inband_ota_uvrms"] != pytest.approx(without["inband_ota_uvrms"], rel=0.05)


def test_ci1_from_the_netlist():
    assert noise.ci1_from_netlist(CAPS1) == pytest.approx(1.5e-15 * 18.2 ** 2 + 40e-18 * 4 * 18.2, rel=1e-9)
    with pytest.raises(MeasurementError, match="gp to op"):
        noise.ci1_from_netlist(CAPS1.replace("xcip1 gp op", "xcip1 gp gn"))


# ota1's own sources, apart from the switches' and the leakage, from a noise run's file
NAMES = ("frequency inoise_spectrum onoise_spectrum onoise_n.xota1.x5.nsg13_lv_pmos onoise_n.xota1.x5.nsg13_lv_pmos_idid "
         "onoise_n.xota1.x5.nsg13_lv_pmos_igs onoise_n.xsw1.xtrp.nsg13_lv_nmos onoise_n.xsw1.xtrp.nsg13_lv_nmos_idid")


def write_run(folder, names=NAMES, rows=("1 2 3 1 3 9 1 4", "10 2 3 1 6 9 1 8")):
    (folder / "noise_density.txt").write_text(names + "\n" + "\n".join(rows) + "\n")


def test_ota_sources_leave_out_the_switches_and_leakage(tmp_path):
    write_run(tmp_path)
    columns = ota_post.noise_sources(tmp_path, "noise_density")
    assert columns["ota"].tolist() == [3.0, 6.0]
    assert columns["leakage"].tolist() == [9.0, 9.0]


@pytest.mark.parametrize("names, rows", [(NAMES.replace("xota1", "xota2"), None), (None, ("1 2 3 1 3 9 1",)),
                                         (None, ("1 2 3 1 x 9 1 4",))])
def test_a_run_without_ota_sources_or_garbled_fails(tmp_path, names, rows):
    write_run(tmp_path, names or NAMES, rows or ("1 2 3 1 3 9 1 4", "10 2 3 1 6 9 1 8"))
    with pytest.raises(MeasurementError):
        ota_post.noise_sources(tmp_path, "noise_density")


def test_a_missing_run_fails(tmp_path):
    with pytest.raises(MeasurementError, match="no such data file"):
        ota_post.noise_sources(tmp_path, "summing_density")


# sources whose current enters the outputs, told apart by the netlist
OTA1 = """.subckt ota1 inp inn outp outn vbp vbn vcmn vcmo ph1 ph1b ph2 ph2b vdd vss
X5 vdd vbp outp vdd sg13_lv_pmos w=6.4e-05 l=1u ng=32
X8 vss vbn d1p vss sg13_lv_nmos w=1.8e-05 l=4u ng=12
X9 outn d1n
+ vss vss sg13_lv_nmos w=6e-06 l=1u ng=4
X12 outp vbp vdd vdd sg13_lv_pmos w=1u l=1u ng=1 $ gate on the output only would not count
X23 czp outp cap_cmim l=18.2u w=18.2u
X39 net3 d1p vss rppd l=75u w=2u
.ends ota1
"""


def test_output_devices_from_the_netlist():
    assert noise.output_devices(OTA1) == {"x5", "x9", "x12", "x23"}
    assert "x12" not in noise.output_devices(OTA1.replace("X12 outp vbp vdd", "X12 vdd outp vdd"))


@pytest.mark.parametrize("text", [OTA1.replace("ota1", "ota2"), ".subckt ota1 a b\nX1 a b vss vss sg13_lv_nmos w=1u l=1u\n.ends\n"])
def test_a_netlist_without_output_devices_fails(text):
    with pytest.raises(MeasurementError):
        noise.output_devices(text)


def test_output_stage_sources_apart(tmp_path):
    write_run(tmp_path, NAMES + " onoise_n.xota1.x8.nsg13_lv_nmos_idid", ("1 2 3 1 3 9 1 4 9", "10 2 3 1 6 9 1 8 9"))
    columns = ota_post.noise_sources(tmp_path, "noise_density", {"x5"})
    assert columns["ota_stage"].tolist() == [3.0, 6.0]
    assert columns["ota_first"].tolist() == [9.0, 9.0]
    with pytest.raises(MeasurementError, match="split no"):
        ota_post.noise_sources(tmp_path, "noise_density", {"x7"})


# a stage of sources through its own divider: with the first divider it adds as one density, and through a divider
# that is a known multiple of it, its share of each term scales by that multiple
def test_output_stage_through_its_own_divider():
    frequency = np.logspace(0, 10, 101)
    _, series_input, output, divider, _ = synthetic_ota(frequency)
    whole = noise.estimate(frequency, series_input, output, divider, 2e-12, CI)
    first, stage = output * math.sqrt(0.75), output * math.sqrt(0.25)
    same = noise.estimate(frequency, series_input, output, divider, 2e-12, CI, None, first, (stage, divider))
    for name in ("inband_ota_uvrms", "folded_uvrms", "inband_uvrms"):
        assert same[name] == pytest.approx(whole[name], rel=1e-6)
    doubled = noise.estimate(frequency, series_input, output, divider, 2e-12, CI, None, first, (stage, 2 * divider))
    assert doubled["folded_uvrms"] == pytest.approx(folded_expected() * math.sqrt(0.75 + 4 * 0.25), rel=0.01)
    with pytest.raises(MeasurementError, match="output stage"):
        noise.estimate(frequency, series_input, output, divider, 2e-12, CI, None, first, (stage[:-1], divider))


def test_the_cells_come_from_the_deck_and_its_includes(tmp_path):
    (tmp_path / "cells.spice").write_text(OTA1)
    (tmp_path / "run.sp").write_text("noise deck\n.include cells.spice\n.end\n")
    assert noise.output_devices(ota_post.deck_netlist(tmp_path / "run.sp")) == {"x5", "x9", "x12", "x23"}
    (tmp_path / "run.sp").write_text(f"noise deck\n.include {tmp_path / 'elsewhere.spice'}\n.end\n")
    with pytest.raises(MeasurementError, match="not there"):
        ota_post.deck_netlist(tmp_path / "run.sp")
