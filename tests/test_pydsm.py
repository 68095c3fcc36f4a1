import importlib.util
from pathlib import Path

import numpy as np
import pytest

from pydsm.delsig import evalTF, simulateDSM, synthesizeNTF

ROOT = Path(__file__).resolve().parents[1]
ORDER, OSR, H_INF = 2, 128, 1.5
CYCLES = 65536

@pytest.fixture(scope="module")
def loop():
    spec = importlib.util.spec_from_file_location("olive_loop_design", ROOT / "design" / "loop.py")
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


@pytest.fixture(scope="module")
def design(loop):
    return loop.design()


def abcd(a1, c1, a2):
    """State-space form of the loop, states x1 and x2, inputs u and v, quantizer input x2."""
    return np.array([[1.0, 0.0, a1, -a1],
                     [c1, 1.0, 0.0, -a2],
                     [0.0, 1.0, 0.0, 0.0]])


# ntf synthesis
def test_synthesized_ntf_is_a_loop_of_the_design(loop):
    zeros, poles, gain = synthesizeNTF(ORDER, OSR, 0, H_INF, 0.0)
    assert np.allclose(zeros, 1.0, rtol=0, atol=1e-12)
    assert gain == pytest.approx(1.0)
    denominator = np.real(np.poly(poles))

    # the loop's ntf family, z^2 + (x - 2) z + (1 - x + r x), holds the synthesized one at one ratio r
    x = denominator[1] + 2.0
    ratio = (denominator[2] - 1.0 + x) / x
    numerator, design_denominator = loop.ntf_for_ratio(ratio, H_INF)
    assert np.allclose(numerator, [1.0, -2.0, 1.0], rtol=0, atol=1e-12)
    assert np.allclose(design_denominator, denominator, rtol=0, atol=1e-9)

    # both put the out-of-band gain at z = -1
    assert abs(evalTF((zeros, poles, gain), np.exp(1j * np.pi))) == pytest.approx(H_INF, rel=1e-6)
    assert loop.peak_gain(numerator, denominator) == pytest.approx(H_INF, rel=1e-3)


def test_chosen_ntf_meets_the_same_out_of_band_gain(design):
    zeros = np.roots(design["ntf_numerator"])
    poles = np.roots(design["ntf_denominator"])
    assert abs(evalTF((zeros, poles, 1.0), np.exp(1j * np.pi))) == pytest.approx(H_INF, rel=1e-6)


# simulation with the project's coefficients
def test_simulation_matches_the_design_loop(loop, design):
    a1, c1, a2 = design["a1"], design["c1"], design["a2"]
    tone_bin = loop.tone_bins(CYCLES, OSR)[0]
    u = loop.tone(CYCLES, tone_bin)
    v, last_state, _, _ = simulateDSM(u, abcd(a1, c1, a2), 2, 0)
    expected, x1, x2 = loop.simulate(u, a1, c1, a2)
    assert np.array_equal(v, expected)

    # the state after the last sample
    x1_end = x1[-1] + a1 * (u[-1] - expected[-1])
    x2_end = x2[-1] + c1 * x1[-1] - a2 * expected[-1]
    assert np.allclose(np.ravel(last_state), [x1_end, x2_end], rtol=0, atol=1e-9)


def test_ideal_sqnr_over_eight_tones(loop, design):
    a1, c1, a2 = design["a1"], design["c1"], design["a2"]
    values = []
    for tone_bin in loop.tone_bins(CYCLES, OSR):
        v, *_ = simulateDSM(loop.tone(CYCLES, tone_bin), abcd(a1, c1, a2), 2)
        values.append(loop.sqnr_db(v, OSR, tone_bin))
    assert np.mean(values) == pytest.approx(design["sqnr_db_minus6dbfs"], abs=0.01)


# the synthesized ntf simulated in its own realization, against the design's loop at the same ratio
def test_ideal_sqnr_of_the_synthesized_ntf(loop):
    ntf = synthesizeNTF(ORDER, OSR, 0, H_INF, 0.0)
    denominator = np.real(np.poly(ntf[1]))
    x = denominator[1] + 2.0
    ratio = (denominator[2] - 1.0 + x) / x
    a1, a2 = 0.5, 0.25
    values = []
    for tone_bin in loop.tone_bins(CYCLES, OSR):
        v, *_ = simulateDSM(loop.tone(CYCLES, tone_bin), ntf, 2)
        values.append(loop.sqnr_db(v, OSR, tone_bin))
    expected = loop.mean_sqnr_db(a1, ratio * a2 / a1, a2, OSR, CYCLES)
    assert np.mean(values) == pytest.approx(expected, abs=1.0)
