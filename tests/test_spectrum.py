import math

import numpy as np
import pytest

from olive import spectrum
from olive.waves import MeasurementError

COUNT = 65536


def tone(amplitude, cycles, count=COUNT, phase=0.3):
    return amplitude * np.sin(2 * np.pi * cycles * np.arange(count) / count + phase)


def white(sigma, seed, count=COUNT):
    return sigma * np.random.default_rng(seed).standard_normal(count)


def closed_form_db(amplitude, sigma, count, bins):
    """Tone power against white noise of variance sigma^2 spread over count / 2 bins, of which bins are counted."""
    return 10 * math.log10((amplitude ** 2 / 2) / (sigma ** 2 * bins / (count / 2)))


# tone and white noise against the closed form, with the noise bins counted independently
# a band of edge bins loses the dc main lobe (half width bins) and the tone's lobe, one bin wider
@pytest.mark.parametrize("window, half_width", [("hann", 2), ("blackmanharris7", 7)])
@pytest.mark.parametrize("count, osr, tone_bin, seed", [(2 ** 18, 128, 108, 1), (2 ** 18, 128, 820, 2),
                                                        (COUNT, 16, 301, 3)])
def test_sndr_of_tone_in_white_noise(window, half_width, count, osr, tone_bin, seed):
    values = tone(0.5, tone_bin, count) + white(1e-3, seed, count)
    result = spectrum.sndr(values, osr, tone_bin, window)
    edge = count // (2 * osr)
    bins = edge + 1 - half_width - (2 * half_width + 3)
    assert result["noise_bins"] == bins
    assert result["tone_bin"] == tone_bin
    assert result["sndr_db"] == pytest.approx(closed_form_db(0.5, 1e-3, count, bins), abs=0.5)


def test_tone_off_a_bin():
    values = tone(0.5, 301.37) + white(1e-5, 4)
    result = spectrum.sndr(values, 16)
    assert result["tone_bin"] == 301
    assert result["amplitude"] == pytest.approx(0.5, rel=1e-4)
    assert result["sndr_db"] == pytest.approx(closed_form_db(0.5, 1e-5, COUNT, result["noise_bins"]), abs=0.5)


# amplitude and noise scale, where a factor of 2 would show
@pytest.mark.parametrize("window", ["hann", "blackmanharris7"])
@pytest.mark.parametrize("amplitude", [0.25, 0.5])
def test_tone_amplitude(window, amplitude):
    result = spectrum.sndr(tone(amplitude, 51) + white(1e-5, 5), 128, 51, window)
    assert result["amplitude"] == pytest.approx(amplitude, rel=1e-3)
    assert result["signal_power"] == pytest.approx(amplitude ** 2 / 2, rel=2e-3)


@pytest.mark.parametrize("window", ["hann", "blackmanharris7"])
def test_inband_rms_of_white_noise(window):
    sigma = 2e-3
    rms = spectrum.inband_rms(white(sigma, 6, 2 ** 18), 16, window)
    assert rms == pytest.approx(sigma / math.sqrt(16), rel=0.03)


def test_bit_levels_keep_their_sign():
    assert spectrum.bit_levels(np.array([1, 1, 0])).tolist() == [1.0, 1.0, -1.0]


# noise above the signal gives a negative sndr, and the reverse a positive one
@pytest.mark.parametrize("amplitude, sigma", [(0.5, 1e-3), (0.01, 0.0632)])
def test_sndr_sign_follows_the_larger_power(amplitude, sigma):
    result = spectrum.sndr(tone(amplitude, 301) + white(sigma, 7), 8, 301)
    expected = closed_form_db(amplitude, sigma, COUNT, result["noise_bins"])
    assert math.copysign(1, result["sndr_db"]) == math.copysign(1, expected)
    assert result["sndr_db"] == pytest.approx(expected, abs=0.5)


# the larger of two in-band tones is taken, in either order
@pytest.mark.parametrize("first, second", [(0.4, 0.1), (0.1, 0.4)])
def test_largest_tone_is_taken(first, second):
    values = tone(first, 41) + tone(second, 161) + white(1e-5, 8)
    result = spectrum.sndr(values, 128)
    assert result["tone_bin"] == (41 if first > second else 161)
    assert result["amplitude"] == pytest.approx(max(first, second), rel=1e-3)


# missing, empty and garbled input
@pytest.mark.parametrize("values", [None, [], np.zeros(10), np.zeros((256, 2)), ["a", "b"] * 64,
                                    np.r_[np.zeros(255), np.nan], np.r_[np.zeros(255), np.inf]])
def test_bad_records_fail(values):
    with pytest.raises(MeasurementError):
        spectrum.sndr(values, 1)


@pytest.mark.parametrize("bits", [[], [0, 1, 2], [[0, 1], [1, 0]], [0.5, 1]])
def test_bad_bits_fail(bits):
    with pytest.raises(MeasurementError):
        spectrum.bit_levels(np.array(bits))


def test_unknown_window_fails():
    with pytest.raises(MeasurementError):
        spectrum.power_spectrum(tone(0.5, 27), window="rectangular")


def test_tone_outside_the_band_fails():
    with pytest.raises(MeasurementError):
        spectrum.sndr(tone(0.5, 600), 128, 600)


def test_silent_band_fails():
    with pytest.raises(MeasurementError):
        spectrum.sndr(np.zeros(COUNT), 128, 27)


def test_band_with_no_bins_fails():
    with pytest.raises(MeasurementError):
        spectrum.inband_rms(white(1.0, 9, 128), 128)


# coherent gain: a tone on a bin reads its level in its own bin, with either window
@pytest.mark.parametrize("window", ["hann", "blackmanharris7"])
@pytest.mark.parametrize("amplitude, dbfs", [(0.5, -6.02), (0.25, -12.04)])
def test_tone_level_in_its_bin(window, amplitude, dbfs):
    levels = spectrum.tone_level_dbfs(spectrum.power_spectrum(tone(amplitude, 101), window), COUNT, window)
    assert int(np.argmax(levels)) == 101
    assert levels[101] == pytest.approx(dbfs, abs=0.01)


@pytest.mark.parametrize("power, count", [(np.ones(10), 64), (-np.ones(33), 64), (np.r_[np.ones(32), np.nan], 64),
                                          (np.ones(33), 64.0)])
def test_tone_level_of_a_garbled_spectrum_fails(power, count):
    with pytest.raises(MeasurementError):
        spectrum.tone_level_dbfs(power, count, "hann")


# where the band starts, and the record that starts it by 1 Hz at 256 kHz
def test_band_start_of_the_records():
    assert spectrum.band_start_hz(65536, 256e3, "hann") == pytest.approx(7.8125)
    assert spectrum.band_start_hz(2 ** 19, 256e3, "hann") == pytest.approx(0.9765625)
    assert spectrum.record_for_band(1.0, 256e3, "hann") == 2 ** 19
    assert spectrum.record_for_band(1.0, 256e3, "blackmanharris7") == 2 ** 21
    assert spectrum.record_for_band(7.8125, 256e3, "hann") == 65536


@pytest.mark.parametrize("start_hz, clock_hz", [(0.0, 256e3), (1.0, -1.0), (float("nan"), 256e3)])
def test_record_for_a_bad_band_fails(start_hz, clock_hz):
    with pytest.raises(MeasurementError):
        spectrum.record_for_band(start_hz, clock_hz, "hann")


LONG = 2 ** 19


# a large dc offset leaves the band from the first clean bin untouched with hann, since its lobe ends before it
def test_dc_stays_out_of_the_band_of_a_long_record():
    values = tone(0.5, 216, LONG) + white(1e-4, 10, LONG)
    clean = spectrum.sndr(values, 128, 216, "hann")
    offset = spectrum.sndr(values + 0.05, 128, 216, "hann")
    assert clean["first_bin"] == 2
    assert offset["sndr_db"] == pytest.approx(clean["sndr_db"], abs=0.01)
    with pytest.raises(MeasurementError, match="dc main lobe"):
        spectrum.sndr(values, 128, 216, "hann", first_bin=1)


# a weak tone at 1.5 Hz is noise in the band from bin 2 of the long record, and is left out from bin 16 (7.8 Hz),
# the start of a 65536-clock record's band
def test_noise_between_1_and_8_hz_is_counted_only_in_the_long_band():
    low = tone(1e-3, 3, LONG, 0.1)
    values = tone(0.5, 216, LONG) + white(1e-5, 11, LONG) + low
    whole = spectrum.sndr(values, 128, 216, "hann")
    short = spectrum.sndr(values, 128, 216, "hann", first_bin=16)
    assert whole["noise_power"] == pytest.approx(1e-3 ** 2 / 2, rel=0.05)
    assert short["noise_power"] < 0.01 * whole["noise_power"]
    assert whole["sndr_db"] == pytest.approx(10 * math.log10(0.5 ** 2 / 1e-3 ** 2), abs=0.2)
