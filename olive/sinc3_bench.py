import argparse
import os
import subprocess
import sys
from pathlib import Path

import numpy as np

from design.loop import simulate
from olive import decimator
from olive.decimator import DecimatorError

ROOT = Path(__file__).resolve().parents[1]
SOURCES = [ROOT / "rtl" / "sinc3.sv", ROOT / "benches" / "sinc3_tb.sv"]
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


def enable_at_phase(phase):
    """Converts, drops en for one to four clocks and raises it again at the given phase of the running frame."""
    gap = 1 + phase % 4
    before = 4 * FRAME + (phase - gap) % FRAME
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


def build(folder):
    """The testbench binary and Verilator's lint warnings, which count as failures."""
    objects = folder / "obj"

    # lint warnings are counted, not fatal, so that a slip which also draws a warning is still simulated
    command = ["verilator", "--binary", "--timing", "-Wall", "-Wno-fatal", "--top-module", "sinc3_tb",
               "--Mdir", str(objects), "--build-jobs", "2", "-o", "sinc3_tb", *map(str, SOURCES)]
    result = subprocess.run(command, capture_output=True, text=True, timeout=600)
    log = result.stdout + result.stderr
    (folder / "build.log").write_text(log)
    if result.returncode != 0:
        raise DecimatorError(f"verilator build failed ({result.returncode}), see {folder / 'build.log'}")
    binary = objects / "sinc3_tb"
    if not binary.is_file():
        raise DecimatorError(f"verilator wrote no {binary}")
    warnings = [line for line in log.splitlines() if line.startswith("%Warning")]
    return binary, warnings


def run_case(binary, folder, name, stimulus):
    stimulus_path = folder / f"{name}.stimulus"
    trace_path = folder / f"{name}.trace"
    trace_path.unlink(missing_ok=True)
    lines = [str(len(stimulus))] + [f"{rst_n} {en} {bs}" for rst_n, en, bs in stimulus]
    stimulus_path.write_text("\n".join(lines) + "\n")
    result = subprocess.run([str(binary), f"+stimulus={stimulus_path}", f"+trace={trace_path}"],
                            capture_output=True, text=True, timeout=600)
    if result.returncode != 0 or f"clocks = {len(stimulus)}" not in result.stdout:
        raise DecimatorError(f"case {name}: the simulation failed ({result.returncode}): "
                             f"{(result.stdout + result.stderr).strip()[-400:]}")
    if not trace_path.is_file():
        raise DecimatorError(f"case {name}: no trace written")
    return decimator.parse_trace(trace_path.read_text(), len(stimulus))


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


def main(argv=None):
    parser = argparse.ArgumentParser(description="sinc3 decimator against unbounded integers, in Verilator")
    parser.parse_args(argv)
    folder = run_folder()
    try:
        binary, warnings = build(folder)
        for warning in warnings:
            print(warning)
        print(f"lint_warnings = {len(warnings)}")
        failures = len(warnings)
        for name, stimulus in cases().items():
            expected = decimator.expected_trace(stimulus)
            measured = run_case(binary, folder, name, stimulus)
            wrong = decimator.mismatches(expected, measured)
            misses = known_answers(name, measured)
            print(f"{name}: {len(stimulus)} clocks, {len(decimator.valid_words(measured))} valid words, "
                  f"{len(wrong)} clocks off the reference")
            for clock in wrong[:5]:
                print(f"  clock {clock}: expected {expected[clock]}, got {measured[clock]}")
            for miss in misses:
                print(f"  {miss}")
            failures += len(wrong) + len(misses)

            if name == "tone":
                droop = tone_droop(measured)
                expected_droop = decimator.droop_db(TONE_HZ)
                print(f"tone_droop_db = {droop:.4f}")
                print(f"tone_droop_expected_db = {expected_droop:.4f}")
                if not abs(droop - expected_droop) <= DROOP_TOLERANCE_DB:
                    print(f"  the 1 kHz tone is {droop:.4f} dB, not {expected_droop:.4f} +- {DROOP_TOLERANCE_DB} dB")
                    failures += 1
    except (DecimatorError, OSError, subprocess.TimeoutExpired) as error:
        print(f"sinc3_bench: {error}", file=sys.stderr)
        return 1
    print(f"failures = {failures}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
