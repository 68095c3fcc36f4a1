import argparse
import math
import os
import subprocess
import sys
from pathlib import Path

import numpy as np

from design.loop import simulate
from olive import decimator, model, sinc3_sim
from olive.decimator import DecimatorError
from olive.waves import MeasurementError

ROOT = Path(__file__).resolve().parents[1]
FRAME = decimator.RATIO
FULL_SCALE = 1 << 15
RESET_CLOCKS = 3
SYNC_CLOCKS = decimator.SYNC_STAGES
HOLD_FRAMES = 12
IDLE_START = SYNC_CLOCKS + 5 * FRAME + 9
IDLE_CLOCKS = 6 * FRAME

A1, C1, A2 = 0.5, 0.25, 0.25
TONE_HZ = 1000.0
TONE_AMPLITUDE = 0.5
TONE_SETTLING_WORDS = 8
TONE_WORDS = 2048
DROOP_TOLERANCE_DB = 0.05
WORD_RATE = decimator.CLOCK_HZ / FRAME

MODEL_DC_FS = 0.5
MODEL_DC_FRAMES = 16
WORD_TOLERANCE_PCT_FS = 1.0


def run_folder():
    folder = Path(os.environ.get("SIGNOFF_DIR") or ROOT / "build" / "sinc3_bench")
    folder.mkdir(parents=True, exist_ok=True)
    return folder


def with_reset(levels):
    """(rst_n, en, bs) for each clock: reset first, then the (en, bs) pairs."""
    return [(0, 0, 0)] * RESET_CLOCKS + [(1, en, bs) for en, bs in levels]


def random_bits(count, seed):
    return np.random.default_rng(seed).integers(0, 2, count).tolist()


def held(level):
    return [(1, level)] * (SYNC_CLOCKS + HOLD_FRAMES * FRAME)


def idle_between_runs(level, seed):
    """Converts, holds en low for six frames with bs frozen at level, and converts again."""
    bits = random_bits(IDLE_START + IDLE_CLOCKS + SYNC_CLOCKS + 8 * FRAME, seed)
    levels = [(1, bit) for bit in bits]
    levels[IDLE_START:IDLE_START + IDLE_CLOCKS] = [(0, level)] * IDLE_CLOCKS
    return levels


def enable_gap(phase):
    """Clocks of en low before the restart at phase.

    Gaps of 1, 9, 17 and 25 clocks put the clear at every phase of the frame once over the 32 restart phases,
    since a clear holds every register at zero and would otherwise hide the phase at which en fell.
    """
    return 1 + 8 * (phase % 4)


def clear_phase(phase):
    """Phase of the running frame at which the synchronised low en clears the filter."""
    return (phase - enable_gap(phase)) % FRAME


def enable_at_phase(phase):
    """Converts, drops en so that the clear lands at clear_phase(phase), and raises it again at phase."""
    gap = enable_gap(phase)
    before = 4 * FRAME + clear_phase(phase)
    bits = random_bits(before + gap + SYNC_CLOCKS + 7 * FRAME, 100 + phase)
    en = [1] * before + [0] * gap + [1] * (len(bits) - before - gap)
    return list(zip(en, bits))


def reset_while_converting():
    bits = random_bits(SYNC_CLOCKS + 12 * FRAME, 7)
    levels = [(1, 1, bit) for bit in bits]
    for n in (5 * FRAME + 11, 5 * FRAME + 12):
        levels[n] = (0, 1, bits[n])
    return [(0, 0, 0)] * RESET_CLOCKS + levels


def tone_bits():
    clocks = SYNC_CLOCKS + (TONE_SETTLING_WORDS + TONE_WORDS) * FRAME
    n = np.arange(clocks)
    u = TONE_AMPLITUDE * np.sin(2 * np.pi * TONE_HZ / decimator.CLOCK_HZ * n)
    v, _, _ = simulate(u, A1, C1, A2)
    return [(1, int(out > 0)) for out in v]


def model_levels(bits):
    """(en, bs) of the model's bits behind the synchroniser's two clocks.

    The decimator then takes the model's first decision as its first bit, as it takes the first decision after
    rst on the chip.
    """
    return [(1, 0)] * SYNC_CLOCKS + [(1, int(bit)) for bit in bits]


def model_cases(folder):
    """The modulator model's own bitstream at a dc input and at the tone, with the model's noise."""
    log_path = folder / "model.log"
    log_path.write_text("")

    def log(line):
        with open(log_path, "a") as file:
            file.write(line + "\n")

    work = folder / "model"
    dc_bits = model.run(model.TYPICAL_FIGURES, work, MODEL_DC_FRAMES * FRAME, dc=MODEL_DC_FS, log=log)
    tone_clocks = (TONE_SETTLING_WORDS + TONE_WORDS) * FRAME
    tone = (20 * math.log10(TONE_AMPLITUDE), TONE_HZ)
    tone_bits = model.run(model.TYPICAL_FIGURES, work, tone_clocks, tone=tone, log=log)
    return {"model_dc": with_reset(model_levels(dc_bits)), "model_tone": with_reset(model_levels(tone_bits))}


def word_errors(measured, level):
    """Largest distance in % FS of the valid words from a dc level in full scale."""
    words = decimator.valid_words(measured)
    if not words:
        raise DecimatorError("no valid words")
    return 100.0 * max(abs(word / FULL_SCALE - level) for word in words)


def cases():
    table = {
        "hold_one": with_reset(held(1)),
        "hold_zero": with_reset(held(0)),
        "idle_one": with_reset(idle_between_runs(1, 1)),
        "idle_zero": with_reset(idle_between_runs(0, 2)),
        "reset_while_converting": reset_while_converting(),
    }
    for phase in range(FRAME):
        table[f"enable_phase_{phase:02d}"] = with_reset(enable_at_phase(phase))
    table["tone"] = with_reset(tone_bits())
    return table


def known_answers(name, measured):
    """Checks that hold apart from the reference: full-scale words, and valid never high while held clear."""
    misses = []
    words = decimator.valid_words(measured)
    if name in ("hold_one", "hold_zero"):
        level = FULL_SCALE if name == "hold_one" else -FULL_SCALE
        if len(words) != HOLD_FRAMES - decimator.FIRST_VALID_WORD:
            misses.append(f"{len(words)} valid words, not {HOLD_FRAMES - decimator.FIRST_VALID_WORD}")
        misses += [f"word {word} is not {level}" for word in words if word != level]
    if name.startswith("idle"):
        first = RESET_CLOCKS + IDLE_START + SYNC_CLOCKS
        held_words = [(valid, word) for valid, word in measured[first:first + IDLE_CLOCKS] if valid or word]
        if len(measured) < first + IDLE_CLOCKS or held_words:
            misses.append(f"{len(held_words)} clocks with valid or a word while en was low")
    return misses


def tone_droop(measured):
    words = decimator.valid_words(measured)
    first = TONE_SETTLING_WORDS - decimator.FIRST_VALID_WORD
    window = words[first:first + TONE_WORDS]
    if len(window) != TONE_WORDS:
        raise DecimatorError(f"the tone gave {len(window)} settled words, not {TONE_WORDS}")
    amplitude = decimator.tone_amplitude(window, TONE_HZ, WORD_RATE)
    return 20 * np.log10(amplitude / (TONE_AMPLITUDE * FULL_SCALE))


def check_tone(name, measured):
    droop = tone_droop(measured)
    expected = decimator.droop_db(TONE_HZ)
    print(f"{name}_droop_db = {droop:.4f}")
    print(f"{name}_droop_expected_db = {expected:.4f}")
    if not abs(droop - expected) <= DROOP_TOLERANCE_DB:
        return [f"the 1 kHz tone is {droop:.4f} dB, not {expected:.4f} +- {DROOP_TOLERANCE_DB} dB"]
    return []


def check_model_dc(measured):
    error = word_errors(measured, MODEL_DC_FS)
    print(f"model_dc_word_error_pct_fs = {error:.4f}")
    misses = []
    if len(decimator.valid_words(measured)) != MODEL_DC_FRAMES - decimator.FIRST_VALID_WORD:
        misses.append(f"{len(decimator.valid_words(measured))} valid words, "
                      f"not {MODEL_DC_FRAMES - decimator.FIRST_VALID_WORD}")
    if not error <= WORD_TOLERANCE_PCT_FS:
        misses.append(f"a word is {error:.4f}% FS from {MODEL_DC_FS} FS, more than {WORD_TOLERANCE_PCT_FS}% FS")
    return misses


def main(argv=None):
    parser = argparse.ArgumentParser(description="sinc3 decimator against unbounded integers, in Verilator")
    parser.parse_args(argv)
    folder = run_folder()
    try:
        binary, warnings = sinc3_sim.build(folder)
        for warning in warnings:
            print(warning)
        print(f"lint_warnings = {len(warnings)}")
        table = cases()
        table.update(model_cases(folder))
        failures = 0
        for name, stimulus in table.items():
            expected = decimator.expected_trace(stimulus)
            measured = sinc3_sim.run_case(binary, folder, name, stimulus)
            wrong = decimator.mismatches(expected, measured)
            misses = known_answers(name, measured)
            if name in ("tone", "model_tone"):
                misses += check_tone(name, measured)
            if name == "model_dc":
                misses += check_model_dc(measured)
            clear = f", cleared at phase {clear_phase(int(name[-2:]))}" if name.startswith("enable_phase") else ""
            print(f"{name}: {len(stimulus)} clocks, {len(decimator.valid_words(measured))} valid words, "
                  f"{len(wrong)} clocks off the reference{clear}")
            for clock in wrong[:5]:
                print(f"  clock {clock}: expected {expected[clock]}, got {measured[clock]}")
            for miss in misses:
                print(f"  {miss}")
            failures += len(wrong) + len(misses)
    except (DecimatorError, MeasurementError, OSError, subprocess.TimeoutExpired) as error:
        print(f"sinc3_bench: {error}", file=sys.stderr)
        return 1
    print(f"failures = {failures}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
