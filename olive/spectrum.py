import math

import numpy as np
from scipy import signal

from olive.waves import MeasurementError

OSR = 128

# seven-term blackman-harris, whose sidelobes lie near -180 dB, for a tone off a bin
BLACKMAN_HARRIS_7 = (0.27105140069342, 0.43329793923448, 0.21812299954311, 0.06592544638803, 0.01081174209837,
                     0.00077658482522, 0.00001388721735)


def blackman_harris_7(count, sym=False):
    phase = 2 * np.pi * np.arange(count) / (count - 1 if sym else count)
    return sum((-1) ** k * a * np.cos(k * phase) for k, a in enumerate(BLACKMAN_HARRIS_7))


# main-lobe half width in bins; a coherent tone or dc leaks into no bin beyond it
WINDOWS = {
    "hann": (signal.windows.hann, 2),
    "blackmanharris7": (blackman_harris_7, 7),
}


def record(values, minimum=64):
    """A finite one-dimensional record of at least minimum points as floats."""
    if values is None:
        raise MeasurementError("no record")
    try:
        values = np.asarray(values, dtype=float)
    except (TypeError, ValueError):
        raise MeasurementError("the record holds values that are not numbers") from None
    if values.ndim != 1:
        raise MeasurementError(f"a record must be one-dimensional, not of shape {values.shape}")
    if len(values) < minimum:
        raise MeasurementError(f"a record of {len(values)} points is shorter than {minimum}")
    if not np.all(np.isfinite(values)):
        raise MeasurementError("the record holds values that are not finite")
    return values


def bit_levels(bits):
    """A bitstream of 0 and 1 as levels of -1 and +1 full scale."""
    bits = np.asarray(bits)
    if bits.ndim != 1 or len(bits) == 0:
        raise MeasurementError("no bits")
    if not np.all((bits == 0) | (bits == 1)):
        raise MeasurementError("a bit is neither 0 nor 1")
    return 2.0 * bits.astype(float) - 1.0


def window_of(name):
    if name not in WINDOWS:
        raise MeasurementError(f"unknown window {name!r} (one of {', '.join(WINDOWS)})")
    return WINDOWS[name]


def power_spectrum(values, window="blackmanharris7"):
    """One-sided power per bin, scaled so that a sine's bins add up to A^2 / 2 and white noise's to its variance."""
    values = record(values)
    shape, _ = window_of(window)
    weights = shape(len(values), sym=False)
    spectrum = np.abs(np.fft.rfft(values * weights)) ** 2 * 2.0 / (len(values) * np.sum(weights ** 2))
    spectrum[0] /= 2.0
    if len(values) % 2 == 0:
        spectrum[-1] /= 2.0
    return spectrum


def tone_level_dbfs(power, count, window="blackmanharris7"):
    """Bins of power_spectrum as the level that a tone on each bin reads, in dBFS of a full-scale sine.

    power_spectrum keeps noise at its variance, so a coherent tone's own bin holds only the window's coherent
    gain squared over its noise bandwidth of the tone's power (2/3 with hann), and is raised by that here.
    """
    power = np.asarray(power, dtype=float)
    if power.ndim != 1 or len(power) < 2 or not np.all(np.isfinite(power)) or np.any(power < 0):
        raise MeasurementError("a power spectrum must be finite and not negative")
    if isinstance(count, bool) or not isinstance(count, (int, np.integer)) or count // 2 + 1 != len(power):
        raise MeasurementError(f"{len(power)} bins are not the spectrum of a record of {count!r} points")
    shape, _ = window_of(window)
    weights = shape(count, sym=False)
    coherent = np.sum(weights) ** 2 / (count * np.sum(weights ** 2))
    return 10.0 * np.log10(2.0 * power / coherent + 1e-30)


def first_clean_bin(window):
    """First bin above dc outside the window's main lobe, where the band of sndr and inband_rms starts."""
    return window_of(window)[1]


def band_start_hz(count, clock_hz, window):
    return first_clean_bin(window) * clock_hz / count


def record_for_band(start_hz, clock_hz, window):
    """Shortest record of a power of two points whose band, above the window's dc main lobe, starts by start_hz."""
    if not start_hz > 0 or not clock_hz > 0:
        raise MeasurementError(f"band start {start_hz!r} Hz and clock {clock_hz!r} Hz must be positive")
    needed = first_clean_bin(window) * clock_hz / start_hz
    return 2 ** int(math.ceil(math.log2(needed) - 1e-12))


def band_edge(count, osr=OSR):
    """Last bin inside the band of a record of count points."""
    if not osr >= 1:
        raise MeasurementError(f"oversampling ratio {osr!r} is not 1 or more")
    edge = int(count // (2 * osr))
    if edge < 1:
        raise MeasurementError(f"a record of {count} points has no bin inside the band at OSR {osr}")
    return edge


def tone_bins(spectrum, tone_bin, half_width):
    first, last = max(tone_bin - half_width, 0), min(tone_bin + half_width, len(spectrum) - 1)
    return np.arange(first, last + 1)


def largest_tone(spectrum, first, last):
    """Bin of the largest in-band peak between first and last."""
    if last < first:
        raise MeasurementError("no in-band bins outside dc")
    return first + int(np.argmax(spectrum[first:last + 1]))


def sndr(values, osr=OSR, tone_bin=None, window="blackmanharris7", first_bin=None):
    """In-band SNDR of a tone.

    The tone's power is the sum of its main lobe around tone_bin (or the largest in-band peak), and noise plus
    distortion is every other in-band bin from first_bin (default the first bin above the dc main lobe). A tone
    off a bin leaks beyond its main lobe, so its lobe is taken one bin wider.
    """
    spectrum = power_spectrum(values, window)
    _, half_width = window_of(window)
    edge = band_edge(len(values), osr)
    dc_bins = half_width if first_bin is None else int(first_bin)
    if dc_bins < half_width:
        raise MeasurementError(f"bin {dc_bins} lies inside the dc main lobe of {half_width} bins")
    if tone_bin is None:
        tone_bin = largest_tone(spectrum, dc_bins + half_width, edge)
    if not dc_bins + half_width <= tone_bin <= edge:
        raise MeasurementError(f"tone bin {tone_bin} is not inside the band, bins {dc_bins + half_width} to {edge}")
    tone = tone_bins(spectrum, tone_bin, half_width + 1)
    in_band = np.zeros(len(spectrum), dtype=bool)
    in_band[dc_bins:edge + 1] = True
    signal_power = float(spectrum[tone].sum())
    in_band[tone] = False
    noise_power = float(spectrum[in_band].sum())
    if not signal_power > 0:
        raise MeasurementError("the tone has no power")
    if not noise_power > 0:
        raise MeasurementError("no noise in the band, so no SNDR can be taken")
    return {
        "sndr_db": 10.0 * math.log10(signal_power / noise_power),
        "signal_power": signal_power,
        "noise_power": noise_power,
        "amplitude": math.sqrt(2.0 * signal_power),
        "tone_bin": int(tone_bin),
        "first_bin": int(dc_bins),
        "noise_bins": int(np.count_nonzero(in_band)),
    }


def inband_rms(values, osr=OSR, window="hann", first_bin=None):
    """Root of the in-band power from first_bin (default the first bin above the dc main lobe), for a record with
    no tone."""
    spectrum = power_spectrum(values, window)
    _, half_width = window_of(window)
    edge = band_edge(len(values), osr)
    first = half_width if first_bin is None else int(first_bin)
    if first < half_width:
        raise MeasurementError(f"bin {first} lies inside the dc main lobe of {half_width} bins")
    if edge < first:
        raise MeasurementError(f"the band ends at bin {edge}, below its first bin {first}")
    return math.sqrt(float(spectrum[first:edge + 1].sum()))
