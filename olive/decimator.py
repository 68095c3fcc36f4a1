import math
import re

import numpy as np

RATIO = 32
ORDER = 3
WIDTH = 17
CLOCK_HZ = 256e3
SYNC_STAGES = 2
FIRST_VALID_WORD = 3

# the comb reads the third integrator's register, which lags the newest bit by three clocks
WORD_LAG = 3

TRACE_LINE = re.compile(r"([01]) ([0-9a-f]{5})")


class DecimatorError(ValueError):
    pass


def kernel(ratio=RATIO, order=ORDER):
    """Impulse response of the cascade as plain integers, a boxcar of ratio taps convolved order times."""
    taps = [1]
    for _ in range(order):
        wider = [0] * (len(taps) + ratio - 1)
        for i, tap in enumerate(taps):
            for j in range(ratio):
                wider[i + j] += tap
        taps = wider
    return taps


def droop_db(frequency, clock=CLOCK_HZ, ratio=RATIO, order=ORDER):
    """Gain of the decimator at frequency relative to its DC gain, in dB."""
    if frequency == 0:
        return 0.0
    x = math.pi * frequency / clock
    return 20.0 * order * math.log10(abs(math.sin(ratio * x) / (ratio * math.sin(x))))


def to_signed(value, width=WIDTH):
    if not 0 <= value < 1 << width:
        raise DecimatorError(f"{value} is not a {width}-bit word")
    return value - (1 << width) if value >> (width - 1) else value


def expected_trace(stimulus, ratio=RATIO, order=ORDER):
    """valid and the signed word after every rising clk edge, from (rst_n, en, bs) sampled at that edge.

    Words are convolutions of the bits since the synchronised enable with the kernel, in unbounded
    integers, so they share no arithmetic with the register chain of the RTL.
    """
    taps = kernel(ratio, order)
    en_meta = en_sync = 0
    bits = None
    word = 0
    trace = []
    for rst_n, en, bs in stimulus:
        for name, level in (("rst_n", rst_n), ("en", en), ("bs", bs)):
            if level not in (0, 1):
                raise DecimatorError(f"{name} must be 0 or 1, not {level!r}")
        if not rst_n:
            en_meta = en_sync = 0
            bits, word = None, 0
            trace.append((0, 0))
            continue

        active = en_sync
        en_sync, en_meta = en_meta, en
        valid = 0
        if not active:
            bits, word = None, 0
        else:
            bits = bits or []
            bits.append(1 if bs else -1)
            count = len(bits)
            if count % ratio == 0:
                index = count // ratio - 1
                newest = count - 1 - WORD_LAG
                word = sum(taps[k] * bits[newest - k] for k in range(len(taps)) if 0 <= newest - k)
                valid = int(index >= FIRST_VALID_WORD)
        trace.append((valid, word))
    return trace


def parse_trace(text, cycles):
    """valid and the signed word of every line that the testbench wrote, one line a clock."""
    lines = text.splitlines()
    if len(lines) != cycles:
        raise DecimatorError(f"the trace holds {len(lines)} lines for {cycles} clocks")
    trace = []
    for number, line in enumerate(lines, 1):
        match = TRACE_LINE.fullmatch(line.strip())
        if not match:
            raise DecimatorError(f"trace line {number} is not 'valid word': {line!r}")
        trace.append((int(match.group(1)), to_signed(int(match.group(2), 16))))
    return trace


def mismatches(expected, measured):
    """Clocks at which valid or the word differs."""
    if len(expected) != len(measured):
        raise DecimatorError(f"{len(measured)} clocks measured against {len(expected)} expected")
    return [n for n, (want, got) in enumerate(zip(expected, measured)) if want != got]


def valid_words(trace):
    return [word for valid, word in trace if valid]


def tone_amplitude(samples, frequency, rate):
    """Amplitude of the tone at frequency, by a least-squares fit of a sine, a cosine and an offset."""
    samples = np.asarray(samples, dtype=float)
    if samples.ndim != 1 or len(samples) == 0:
        raise DecimatorError("no samples to fit")
    if not np.all(np.isfinite(samples)):
        raise DecimatorError("the samples hold a value that is not finite")
    if not 0 < frequency < rate / 2:
        raise DecimatorError(f"{frequency} Hz lies outside the band of {rate} samples a second")
    periods = len(samples) * frequency / rate
    if periods < 2:
        raise DecimatorError(f"{len(samples)} samples hold only {periods:.2f} periods of the tone")
    phase = 2 * np.pi * frequency / rate * np.arange(len(samples))
    basis = np.column_stack([np.sin(phase), np.cos(phase), np.ones_like(phase)])
    fit, _, rank, _ = np.linalg.lstsq(basis, samples, rcond=None)
    if rank < 3:
        raise DecimatorError("the fit is singular")
    return float(np.hypot(fit[0], fit[1]))
