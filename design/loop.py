#!/usr/bin/env python3
"""Loop design of the second-order CRFB modulator (g1 = 0, delaying integrators).

Prints the NTF, the coefficients, the capacitor values and the integrator peaks.
The circuits and the model take their numbers from here.
"""

import argparse
import json
import sys

import numpy as np
from scipy import signal

CMIM_F_PER_UM2 = 1.5e-15


class DesignError(ValueError):
    pass


def check_arguments(order, osr, h_inf):
    if order != 2:
        raise DesignError(f"order must be 2 for this loop, not {order}")
    if osr < 8:
        raise DesignError(f"osr must be 8 or more, not {osr}")
    if not 1.0 < h_inf < 2.0 ** order:
        raise DesignError(f"out-of-band gain must lie between 1 and {2 ** order}, not {h_inf}")


def ntf_for_ratio(ratio, h_inf):
    """NTF for a1 c1 / a2 = ratio, at the quantizer gain k that puts |NTF(-1)| at h_inf.

    With v = k x2 the denominator is z^2 + (x - 2) z + (1 - x + ratio x), where x = k a2.
    """
    x = (4.0 - 4.0 / h_inf) / (2.0 - ratio)
    numerator = np.array([1.0, -2.0, 1.0])
    denominator = np.array([1.0, x - 2.0, 1.0 - x + ratio * x])
    return numerator, denominator


def peak_gain(numerator, denominator, points=4096):
    _, response = signal.freqz(numerator, denominator, worN=points)
    return float(np.abs(response).max())


def simulate(u, a1, c1, a2):
    x1 = x2 = 0.0
    v = np.empty(len(u))
    x1_trace = np.empty(len(u))
    x2_trace = np.empty(len(u))
    for n, sample in enumerate(u):
        out = 1.0 if x2 >= 0 else -1.0
        v[n] = out
        x1_trace[n] = x1
        x2_trace[n] = x2
        x1, x2 = x1 + a1 * (sample - out), x2 + c1 * x1 - a2 * out
    return v, x1_trace, x2_trace


def tone(cycles, osr, amplitude=0.5):
    tone_bin = 2 * (cycles // (2 * osr)) // 5 + 1
    return amplitude * np.sin(2 * np.pi * tone_bin * np.arange(cycles) / cycles), tone_bin


def sqnr_db(v, osr, tone_bin):
    window = signal.windows.hann(len(v), sym=False)
    spectrum = np.abs(np.fft.rfft(v * window)) ** 2
    band = len(v) // (2 * osr)
    tone_bins = np.arange(tone_bin - 2, tone_bin + 3)
    signal_power = spectrum[tone_bins].sum()
    noise_power = spectrum[1:band + 1].sum() - signal_power
    return float(10.0 * np.log10(signal_power / noise_power))


def choose_ratio(osr, h_inf, a1, cycles):
    """a1 c1 / a2 of best ideal SQNR at -6 dBFS among the stable NTFs with peak gain h_inf."""
    u, tone_bin = tone(cycles, osr)
    best = None
    for ratio in np.round(np.arange(0.25, 0.751, 0.05), 4):
        numerator, denominator = ntf_for_ratio(ratio, h_inf)
        if np.any(np.abs(np.roots(denominator)) >= 1.0) or peak_gain(numerator, denominator) > 1.001 * h_inf:
            continue
        v, _, _ = simulate(u, a1, ratio, a1)
        sqnr = sqnr_db(v, osr, tone_bin)
        if best is None or sqnr > best[1]:
            best = (float(ratio), sqnr)
    if best is None:
        raise DesignError(f"no stable NTF has a peak gain of {h_inf}")
    return best


def peaks(a1, c1, a2, levels, cycles=4096):
    rows = []
    for level in levels:
        _, x1, x2 = simulate(np.full(cycles, level), a1, c1, a2)
        step = np.concatenate([np.full(cycles // 2, -level), np.full(cycles // 2, level)])
        _, x1s, x2s = simulate(step, a1, c1, a2)
        rows.append((level, float(max(np.abs(x1).max(), np.abs(x1s).max())),
                     float(max(np.abs(x2).max(), np.abs(x2s).max()))))
    return rows


def capacitors(cs1, a1, c1, a2, ci2):
    for name, value in (("cs1", cs1), ("ci2", ci2)):
        if value <= 0:
            raise DesignError(f"{name} must be a positive capacitance, not {value}")
    return {"cs1": cs1, "ci1": cs1 / a1, "c1": c1 * ci2, "a2": a2 * ci2, "ci2": ci2}


def unit_side_um(capacitance):
    return float(np.sqrt(capacitance / CMIM_F_PER_UM2) * 1e6)


def design(order=2, osr=128, h_inf=1.5, a1=0.5, a2=0.25, cs1=2e-12, ci2=1e-12, cycles=65536):
    check_arguments(order, osr, h_inf)
    if a1 <= 0 or a2 <= 0:
        raise DesignError("a1 and a2 must be positive")
    ratio, _ = choose_ratio(osr, h_inf, a1, cycles)
    numerator, denominator = ntf_for_ratio(ratio, h_inf)

    # c1 and a2 scale together without changing the bitstream; a2 sets the swing of x2
    c1 = ratio * a2 / a1
    caps = capacitors(cs1, a1, c1, a2, ci2)

    u, tone_bin = tone(cycles, osr)
    v, _, _ = simulate(u, a1, c1, a2)
    return {
        "ntf_numerator": numerator.tolist(),
        "ntf_denominator": denominator.tolist(),
        "ntf_poles_radius": float(np.abs(np.roots(denominator)).max()),
        "ratio_a1c1_over_a2": ratio,
        "a1": a1,
        "c1": c1,
        "a2": a2,
        "capacitors_f": caps,
        "sqnr_db_minus6dbfs": sqnr_db(v, osr, tone_bin),
        "peaks": peaks(a1, c1, a2, [0.67, 0.8, 0.9]),
    }


def main(argv=None):
    parser = argparse.ArgumentParser(description="second-order CRFB loop design")
    parser.add_argument("--order", type=int, default=2)
    parser.add_argument("--osr", type=int, default=128)
    parser.add_argument("--h-inf", type=float, default=1.5)
    parser.add_argument("--a1", type=float, default=0.5)
    parser.add_argument("--a2", type=float, default=0.25)
    parser.add_argument("--cs1", type=float, default=2e-12)
    parser.add_argument("--ci2", type=float, default=1e-12)
    parser.add_argument("--json", action="store_true")
    args = parser.parse_args(argv)
    try:
        result = design(args.order, args.osr, args.h_inf, args.a1, args.a2, args.cs1, args.ci2)
    except DesignError as error:
        print(f"loop: {error}", file=sys.stderr)
        return 2
    if args.json:
        print(json.dumps(result, indent=1))
        return 0
    print("ntf numerator   " + " ".join(f"{x:+.6f}" for x in result["ntf_numerator"]))
    print("ntf denominator " + " ".join(f"{x:+.6f}" for x in result["ntf_denominator"]))
    print(f"pole radius = {result['ntf_poles_radius']:.3f}, a1 c1 / a2 = {result['ratio_a1c1_over_a2']:.3f}")
    print(f"a1 = {result['a1']:.4f}  c1 = {result['c1']:.4f}  a2 = {result['a2']:.4f}")
    for name, value in result["capacitors_f"].items():
        print(f"{name:4s} = {value * 1e12:.3f} pF per side")
    print(f"sqnr at -6 dBFS = {result['sqnr_db_minus6dbfs']:.1f} dB (ideal loop)")
    print("input  x1 peak  x2 peak (units of the reference)")
    for level, x1, x2 in result["peaks"]:
        print(f"{level:5.2f}  {x1:7.2f}  {x2:7.2f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
