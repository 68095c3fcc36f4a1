import subprocess

import numpy as np

from olive import decimator, sinc3_sim
from olive.decimator import DecimatorError
from olive.waves import MeasurementError, crossings, logic_at, logic_threshold, swing

FULL_SCALE_WORD = 1 << 15
RESET_CLOCKS = 3
# the 289 clock edges of a dc run after en hold five valid words
MIN_WORDS = 5
BUILD_FOLDER = "sinc3"

# the enable synchroniser takes two edges, and the fourth word is the first that holds no cleared state
FIRST_VALID_CLOCKS = decimator.SYNC_STAGES + (decimator.FIRST_VALID_WORD + 1) * decimator.RATIO


def edges(waves):
    """Rising clk crossings of the whole run, and the index of the first one after en rises."""
    time = waves["time"]
    clock_swing = swing(waves["clk"])
    rises = crossings(time, waves["clk"], logic_threshold(waves["clk"], "clk"), rising=True)
    enable_rises = crossings(time, waves["en"], logic_threshold(waves["en"], "en", clock_swing), rising=True)
    if len(enable_rises) == 0:
        raise MeasurementError("en never rises, so the decimator never starts")
    after = np.flatnonzero(rises > enable_rises[0])
    if len(after) == 0:
        raise MeasurementError(f"no clk edge after en rises at {enable_rises[0]:.6g} s")
    return rises, int(after[0])


def stimulus(waves):
    """(rst_n, en, bs) at every rising clk edge of the run, behind a few clocks of reset.

    en and bs are read at the clk crossing itself, where the decimator's flip-flops take them.
    """
    rises, _ = edges(waves)
    clock_swing = swing(waves["clk"])
    en = logic_at(waves["time"], waves["en"], rises, "en", clock_swing)
    bs = logic_at(waves["time"], waves["bs"], rises, "bs", clock_swing)
    return [(0, 0, 0)] * RESET_CLOCKS + [(1, int(a), int(b)) for a, b in zip(en, bs)]


def bs_margins(waves):
    """Shortest times in ns from a bs crossing to the next sampling edge and from an edge to the next crossing."""
    time = waves["time"]
    rises, first = edges(waves)
    sampling = rises[first:]
    threshold = logic_threshold(waves["bs"], "bs", swing(waves["clk"]))
    changes = np.sort(np.concatenate([crossings(time, waves["bs"], threshold, rising=True),
                                      crossings(time, waves["bs"], threshold, rising=False)]))
    changes = changes[(changes > sampling[0]) & (changes < sampling[-1])]
    if len(changes) == 0:
        raise MeasurementError("bs never changes between the sampling edges")
    after = np.searchsorted(sampling, changes)
    setup = sampling[after] - changes
    hold = changes - sampling[after - 1]
    return {"bs_setup_ns": 1e9 * float(setup.min()), "bs_hold_ns": 1e9 * float(hold.min())}


def reset_fall_edge(waves, rises, first):
    """Index of the first rising clk edge after rst falls, from the first edge after en."""
    time = waves["time"]
    threshold = logic_threshold(waves["rst"], "rst", swing(waves["clk"]))
    falls = crossings(time, waves["rst"], threshold, rising=False)
    falls = falls[falls > rises[first]]
    later = np.flatnonzero(rises > falls[0]) if len(falls) else []
    if len(later) == 0:
        raise MeasurementError("no clk edge after rst falls")
    return int(later[0])


def decimate(waves, binary, folder):
    """valid and the signed word after every rising clk edge of the run, checked against the integer reference."""
    levels = stimulus(waves)
    try:
        measured = sinc3_sim.run_case(binary, folder, "bitstream", levels)
        expected = decimator.expected_trace(levels)
        wrong = decimator.mismatches(expected, measured)
    except (DecimatorError, OSError, subprocess.TimeoutExpired) as error:
        raise MeasurementError(f"sinc3: {error}") from None
    if wrong:
        clock = wrong[0]
        raise MeasurementError(f"sinc3 differs from the integer reference at {len(wrong)} clocks, first at clock "
                               f"{clock}: expected {expected[clock]}, got {measured[clock]}")
    return measured[RESET_CLOCKS:]


def valid_words(waves, binary, folder):
    """Clock edges counted from the first after en, and the words in full scale, wherever valid is high."""
    _, first = edges(waves)
    trace = decimate(waves, binary, folder)
    clocks = [n for n, (flag, _) in enumerate(trace) if flag]
    if clocks and clocks[0] < first:
        raise MeasurementError(f"valid is high at clock {clocks[0]} of the run, before en rises")
    values = np.array([trace[n][1] for n in clocks], dtype=float) / FULL_SCALE_WORD
    return [n - first for n in clocks], values


def words(waves, vin_fs, binary, folder):
    """Figures of the decimator's valid words from the run's own bitstream, against the dc input in full scale."""
    clocks, values = valid_words(waves, binary, folder)
    if len(clocks) < MIN_WORDS:
        raise MeasurementError(f"the decimator gave {len(clocks)} valid words, {MIN_WORDS} are needed")
    errors = np.abs(values - vin_fs)
    worst = int(np.argmax(errors))
    rises, first = edges(waves)
    return {
        "valid_words": float(len(clocks)),
        "word_error_pct_fs": 100.0 * float(errors[worst]),
        "word_worst_fs": float(values[worst]),
        "first_valid_clocks": float(clocks[0] + 1),
        "first_valid_after_rst_clocks": float(clocks[0] + first - reset_fall_edge(waves, rises, first) + 1),
    }


def build(folder):
    """One Verilator build in the run folder, on one job, since the dc runs of several corners share the cores."""
    try:
        binary, _ = sinc3_sim.build(folder, jobs=1, lint=False)
    except (DecimatorError, OSError, subprocess.TimeoutExpired) as error:
        raise MeasurementError(f"sinc3: {error}") from None
    return binary
