#!/usr/bin/env python3

import argparse
import json
import sys

import numpy as np
from scipy import signal

CMIM_F_PER_UM2 = 1.5e-15
REFERENCE_V = 0.3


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


def tone_bins(cycles, osr, count=8):
    """Odd FFT bins spread over the band, so that every tone is coherent and none is a harmonic of DC."""
    band = cycles // (2 * osr)
    bins = np.linspace(0.1 * band, 0.8 * band, count).round().astype(int) | 1
    if len(set(bins.tolist())) != count or bins[0] < 3:
        raise DesignError(f"{count} tones do not fit a band of {band} bins")
    return bins.tolist()


def tone(cycles, tone_bin, amplitude=0.5):
    return amplitude * np.sin(2 * np.pi * tone_bin * np.arange(cycles) / cycles)


def sqnr_db(v, osr, tone_bin):
    window = signal.windows.hann(len(v), sym=False)
    spectrum = np.abs(np.fft.rfft(v * window)) ** 2
    band = len(v) // (2 * osr)
    tone_bins = np.arange(tone_bin - 2, tone_bin + 3)
    signal_power = spectrum[tone_bins].sum()
    noise_power = spectrum[1:band + 1].sum() - signal_power
    return float(10.0 * np.log10(signal_power / noise_power))


def mean_sqnr_db(a1, c1, a2, osr, cycles):
    values = [sqnr_db(simulate(tone(cycles, tone_bin), a1, c1, a2)[0], osr, tone_bin)
              for tone_bin in tone_bins(cycles, osr)]
    return float(np.mean(values))


def peaks(a1, c1, a2, levels, cycles=8192, seeds=4, step=False):
    """Largest |x1| and |x2| for DC inputs, or with step for steps from -level to +level.

    A loop without noise can lock into a rare orbit that a real one never holds, so each run carries
    1e-4 of full scale of seeded white noise, about the kT/C noise of Cs1.
    """
    rows = []
    for level in levels:
        rng = np.random.default_rng(1)
        x1_peak = x2_peak = 0.0
        if step:
            u = np.concatenate([np.full(cycles // 2, -level), np.full(cycles // 2, level)])
        else:
            u = np.full(cycles, level)
        for _ in range(seeds):
            _, x1, x2 = simulate(u + 1e-4 * rng.standard_normal(cycles), a1, c1, a2)
            x1_peak = max(x1_peak, float(np.abs(x1).max()))
            x2_peak = max(x2_peak, float(np.abs(x2).max()))
        rows.append((level, x1_peak, x2_peak))
    return rows


def choose_ratio(osr, a1, a2, cycles, input_range, room):
    """a1 c1 / a2 of best mean SQNR at -6 dBFS whose integrator peaks at the edge of the input range fit the room."""
    candidates = []
    for ratio in np.round(np.arange(0.25, 0.751, 0.05), 4):
        c1 = float(ratio) * a2 / a1
        _, x1_peak, x2_peak = peaks(a1, c1, a2, [input_range])[0]
        sqnr = mean_sqnr_db(a1, c1, a2, osr, cycles)
        candidates.append((float(ratio), sqnr, x1_peak, x2_peak))
    inside = [row for row in candidates if row[2] <= room and row[3] <= room]
    if not inside:
        raise DesignError(f"no ratio keeps both integrators within {room:.2f} reference units")
    return max(inside, key=lambda row: row[1]), candidates


def capacitors(cs1, a1, c1, a2, ci2):
    for name, value in (("cs1", cs1), ("ci2", ci2)):
        if value <= 0:
            raise DesignError(f"{name} must be a positive capacitance, not {value}")
    return {"cs1": cs1, "ci1": cs1 / a1, "c1": c1 * ci2, "a2": a2 * ci2, "ci2": ci2}


def unit_side_um(capacitance):
    return float(np.sqrt(capacitance / CMIM_F_PER_UM2) * 1e6)


def design(order=2, osr=128, h_inf=1.5, a1=0.5, a2=0.25, cs1=2e-12, ci2=1e-12, room_v=0.35,
           input_range=0.8, cycles=65536):
    check_arguments(order, osr, h_inf)
    if a1 <= 0 or a2 <= 0:
        raise DesignError("a1 and a2 must be positive")
    if room_v <= 0:
        raise DesignError(f"output room must be positive, not {room_v}")

    # one reference unit is half the differential reference on each output
    room = room_v / (REFERENCE_V / 2)
    chosen, candidates = choose_ratio(osr, a1, a2, cycles, input_range, room)
    ratio = chosen[0]

    # the linearised ntf at the quantizer gain that puts |ntf(-1)| at h_inf
    numerator, denominator = ntf_for_ratio(ratio, h_inf)

    # c1 and a2 scale together without changing the bitstream, and a2 sets the swing of x2
    c1 = ratio * a2 / a1
    caps = capacitors(cs1, a1, c1, a2, ci2)
    return {
        "ntf_numerator": numerator.tolist(),
        "ntf_denominator": denominator.tolist(),
        "ntf_poles_radius": float(np.abs(np.roots(denominator)).max()),
        "ntf_peak_gain": peak_gain(numerator, denominator),
        "ratio_a1c1_over_a2": ratio,
        "a1": a1,
        "c1": c1,
        "a2": a2,
        "capacitors_f": caps,
        "room_units": room,
        "candidates": candidates,
        "sqnr_db_minus6dbfs": chosen[1],
        "peaks": peaks(a1, c1, a2, [0.67, input_range, 0.9]),
        "step_peaks": peaks(a1, c1, a2, [0.67, input_range], cycles=4096, seeds=64, step=True),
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
    parser.add_argument("--room", type=float, default=0.35,
                        help="output room of either ota about vcmo on each side at 1.08 V, in volts")
    parser.add_argument("--json", action="store_true")
    args = parser.parse_args(argv)
    try:
        result = design(args.order, args.osr, args.h_inf, args.a1, args.a2, args.cs1, args.ci2, args.room)
    except DesignError as error:
        print(f"loop: {error}", file=sys.stderr)
        return 2
    if args.json:
        print(json.dumps(result, indent=1))
        return 0
    print(f"ratio  mean sqnr  x1 peak  x2 peak  at 0.8 FS, room {result['room_units']:.2f} units")
    for ratio, sqnr, x1, x2 in result["candidates"]:
        print(f"{ratio:5.2f}  {sqnr:9.2f}  {x1:7.2f}  {x2:7.2f}")
    print("ntf numerator   " + " ".join(f"{x:+.6f}" for x in result["ntf_numerator"]))
    print("ntf denominator " + " ".join(f"{x:+.6f}" for x in result["ntf_denominator"]))
    print(f"pole radius = {result['ntf_poles_radius']:.3f}, ntf peak = {result['ntf_peak_gain']:.3f}, "
          f"a1 c1 / a2 = {result['ratio_a1c1_over_a2']:.3f}")
    print(f"a1 = {result['a1']:.4f}  c1 = {result['c1']:.4f}  a2 = {result['a2']:.4f}")
    for name, value in result["capacitors_f"].items():
        print(f"{name:4s} = {value * 1e12:.3f} pF per side")
    print(f"sqnr at -6 dBFS = {result['sqnr_db_minus6dbfs']:.1f} dB (ideal loop, mean of eight tones)")
    print("input  x1 peak  x2 peak (units of the reference)")
    for level, x1, x2 in result["peaks"]:
        print(f"{level:5.2f}  {x1:7.2f}  {x2:7.2f}")
    print("step   x1 peak  x2 peak (worst of 64 seeded steps from -input to +input)")
    for level, x1, x2 in result["step_peaks"]:
        print(f"{level:5.2f}  {x1:7.2f}  {x2:7.2f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
