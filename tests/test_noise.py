import math

import numpy as np
import pytest

from olive import noise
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


def test_folded_term_against_the_formula():
    gamma, alpha, beta, gm, cc, osr = 0.7, 0.6, 0.59, 80e-6, 2e-12, 128
    density = 8 * K * T * gamma * (1 + alpha) / gm
    f_cl = beta * gm / (2 * math.pi * cc)
    expected = math.sqrt(2 * K * T * gamma * (1 + alpha) * beta / (cc * osr)) * 1e6
    assert noise.folded_uvrms(density, f_cl, osr) == pytest.approx(expected, rel=1e-9)
    assert expected == pytest.approx(4.9, abs=0.3)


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


def test_estimate_adds_the_terms():
    frequency = np.logspace(0, 8, 321)
    density = np.sqrt(1e-12 / frequency + 9e-16)
    output = density * np.abs(1.5 / (1 + 1j * frequency / 3e6))
    terms = noise.estimate(frequency, density, output, 2e-12)
    total = math.sqrt(terms["ktc_uvrms"] ** 2 + terms["inband_ota_uvrms"] ** 2 + terms["folded_uvrms"] ** 2)
    assert terms["inband_uvrms"] == pytest.approx(total)
    assert terms["inband_ota_uvrms"] == pytest.approx(math.sqrt(1e-12 * math.log(1000) + 9e-16 * 999) * 1e6, rel=1e-3)
    assert terms["f_cl_mhz"] == pytest.approx(3.0, rel=0.02)
    assert terms["folded_uvrms"] == pytest.approx(math.sqrt(9e-16 * math.pi / 2 * 3e6 / 128) * 1e6, rel=0.05)


def test_leakage_is_kept_out_of_the_ota_term():
    frequency = np.logspace(0, 8, 321)
    ota = np.sqrt(1e-12 / frequency + 9e-16)
    leakage = np.sqrt(1e-9 / frequency ** 2)
    total = np.sqrt(ota ** 2 + leakage ** 2)
    gain = np.abs(1.5 / (1 + 1j * frequency / 3e6))
    with_leakage = noise.estimate(frequency, total, total * gain, 2e-12)
    without = noise.estimate(frequency, total, total * gain, 2e-12, leakage * gain, ota * gain)
    assert without["inband_ota_uvrms"] == pytest.approx(math.sqrt(1e-12 * math.log(1000) + 9e-16 * 999) * 1e6, rel=1e-3)
    assert without["held_leakage_uvrms"] > 10 * without["inband_ota_uvrms"]
    assert with_leakage["inband_ota_uvrms"] != pytest.approx(without["inband_ota_uvrms"], rel=0.05)
