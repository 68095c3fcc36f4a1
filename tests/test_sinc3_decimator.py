import math

import numpy as np
import pytest

from olive import decimator
from olive.decimator import DecimatorError

FIRST_VALID_CLOCK = decimator.SYNC_STAGES + 4 * 32 - 1


def converting(bits):
    return [(1, 1, bit) for bit in bits]


def numpy_words(bits):
    """Words of the bits that the decimator takes, from numpy's convolution of three boxcars."""
    x = np.array([1 if bit else -1 for bit in bits[decimator.SYNC_STAGES:]], dtype=np.int64)
    taps = np.convolve(np.convolve(np.ones(32, dtype=np.int64), np.ones(32, dtype=np.int64)),
                       np.ones(32, dtype=np.int64))
    full = np.convolve(x, taps)
    return [int(full[32 * m + 28]) for m in range(len(x) // 32)]


def test_kernel_is_three_boxcars():
    taps = decimator.kernel()
    assert len(taps) == 94
    assert sum(taps) == 32768
    assert taps == taps[::-1]
    assert taps[:3] == [1, 3, 6]
    assert max(taps) == taps[46] == taps[47] == 768


def test_droop_at_one_kilohertz():
    assert decimator.droop_db(1000.0) == pytest.approx(-0.6726, abs=1e-4)
    assert decimator.droop_db(4000.0) == pytest.approx(-11.7567, abs=1e-4)
    assert decimator.droop_db(0.0) == 0.0


def test_signed_words():
    assert decimator.to_signed(0x08000) == 32768
    assert decimator.to_signed(0x18000) == -32768
    assert decimator.to_signed(0x1ffff) == -1
    assert decimator.to_signed(0x0ffff) == 65535
    with pytest.raises(DecimatorError):
        decimator.to_signed(0x20000)
    with pytest.raises(DecimatorError):
        decimator.to_signed(-1)


def test_full_scale_ones():
    trace = decimator.expected_trace(converting([1] * (decimator.SYNC_STAGES + 6 * 32)))
    valid_clocks = [n for n, (valid, _) in enumerate(trace) if valid]
    assert valid_clocks == [FIRST_VALID_CLOCK, FIRST_VALID_CLOCK + 32, FIRST_VALID_CLOCK + 64]
    assert decimator.valid_words(trace) == [32768] * 3

    # the first word sees 29 bits through the rising edge of the kernel, C(31, 3)
    assert trace[decimator.SYNC_STAGES + 31] == (0, 4495)
    assert trace[decimator.SYNC_STAGES + 30] == (0, 0)


def test_full_scale_zeros_are_negative():
    trace = decimator.expected_trace(converting([0] * (decimator.SYNC_STAGES + 5 * 32)))
    assert decimator.valid_words(trace) == [-32768] * 2
    assert trace[decimator.SYNC_STAGES + 31] == (0, -4495)


def test_bits_ahead_of_the_synchroniser_are_ignored():
    bits = [1] * decimator.SYNC_STAGES + [0] * (5 * 32)
    trace = decimator.expected_trace(converting(bits))
    assert trace[decimator.SYNC_STAGES + 31] == (0, -4495)


def test_random_bits_against_numpy():
    bits = np.random.default_rng(5).integers(0, 2, decimator.SYNC_STAGES + 20 * 32).tolist()
    trace = decimator.expected_trace(converting(bits))
    words = numpy_words(bits)
    at_words = [trace[decimator.SYNC_STAGES + 32 * m + 31][1] for m in range(len(words))]
    assert at_words == words
    assert decimator.valid_words(trace) == words[3:]


def test_held_clear_while_en_is_low():
    idle = [(1, 0, 1)] * 200
    assert decimator.expected_trace(idle) == [(0, 0)] * 200

    bits = [(1, 1, 1)] * 100 + [(1, 0, 1)] * 3 + [(1, 1, 1)] * (decimator.SYNC_STAGES + 40)
    trace = decimator.expected_trace(bits)
    restart = 103 + decimator.SYNC_STAGES
    assert trace[restart - 1] == (0, 0)
    assert trace[restart + 31] == (0, 4495)


def test_reset_clears_the_filter():
    stimulus = converting([1] * 50) + [(0, 1, 1)] + converting([0] * 80)
    trace = decimator.expected_trace(stimulus)
    assert trace[50] == (0, 0)
    assert trace[51 + decimator.SYNC_STAGES + 31] == (0, -4495)


@pytest.mark.parametrize("stimulus", [[(1, 1, 2)], [(1, "1", 0)], [(None, 1, 0)]])
def test_garbled_stimulus_fails(stimulus):
    with pytest.raises(DecimatorError):
        decimator.expected_trace(stimulus)


def test_trace_parsing():
    assert decimator.parse_trace("0 00000\n1 08000\n1 18000\n0 1ffff\n", 4) == [
        (0, 0), (1, 32768), (1, -32768), (0, -1)]


@pytest.mark.parametrize("text, cycles", [
    ("", 1),
    ("0 00000\n", 2),
    ("0 00000\n0 00000\n", 1),
    ("0 0000x\n", 1),
    ("x 00000\n", 1),
    ("1 20000\n", 1),
    ("1 8000\n", 1),
    ("valid word\n", 1),
])
def test_garbled_trace_fails(text, cycles):
    with pytest.raises(DecimatorError):
        decimator.parse_trace(text, cycles)


def test_mismatches():
    expected = [(0, 0), (1, 5), (0, 5)]
    assert decimator.mismatches(expected, expected) == []
    assert decimator.mismatches(expected, [(0, 0), (1, -5), (1, 5)]) == [1, 2]
    with pytest.raises(DecimatorError):
        decimator.mismatches(expected, expected[:2])


def sine(amplitude, frequency, rate, count, phase=0.3, offset=0.0):
    return offset + amplitude * np.sin(2 * np.pi * frequency / rate * np.arange(count) + phase)


def test_tone_amplitude_known_answer():
    assert decimator.tone_amplitude(sine(1234.5, 1000, 8000, 256, offset=100), 1000, 8000) == pytest.approx(
        1234.5, rel=1e-9)
    assert decimator.tone_amplitude(sine(2469.0, 1000, 8000, 256), 1000, 8000) == pytest.approx(2469.0, rel=1e-9)


def test_tone_amplitude_ignores_another_frequency():
    samples = sine(1000.0, 1000, 8000, 2048) + sine(500.0, 1500, 8000, 2048)
    assert decimator.tone_amplitude(samples, 1000, 8000) == pytest.approx(1000.0, rel=1e-3)
    assert decimator.tone_amplitude(samples, 1500, 8000) == pytest.approx(500.0, rel=1e-3)


@pytest.mark.parametrize("samples, frequency, rate", [
    ([], 1000, 8000),
    (sine(1.0, 1000, 8000, 12), 1000, 8000),
    (np.full(64, np.nan), 1000, 8000),
    (sine(1.0, 1000, 8000, 64), 5000, 8000),
    (sine(1.0, 1000, 8000, 64).reshape(8, 8), 1000, 8000),
])
def test_tone_amplitude_refuses_bad_input(samples, frequency, rate):
    with pytest.raises(DecimatorError):
        decimator.tone_amplitude(samples, frequency, rate)


def test_tone_droop_in_decibels():
    amplitude = 0.5 * 32768 * 10 ** (-0.6726 / 20)
    assert 20 * math.log10(decimator.tone_amplitude(sine(amplitude, 1000, 8000, 2048), 1000, 8000)
                           / (0.5 * 32768)) == pytest.approx(-0.6726, abs=1e-6)
