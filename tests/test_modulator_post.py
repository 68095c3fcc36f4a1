import os
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

from olive import demo, modulator_post, sinc3_dc, sinc3_sim
from olive.waves import MeasurementError

ROOT = Path(__file__).resolve().parents[1]
PERIOD = 3.906e-6
EDGE = 2e-9
LEADING_CLOCKS = 3
PHASE_GAP = 10e-9


class Run:
    """Synthetic run on an uneven time grid that holds every breakpoint, so interpolation is exact."""

    def __init__(self, cycles, level=1.2, tail=0.6, stop=None, seed=5):
        self.level = level
        self.rises = 0.4 * PERIOD + PERIOD * np.arange(LEADING_CLOCKS + cycles + 2)
        self.enable = self.rises[LEADING_CLOCKS - 1] + 0.5 * PERIOD + 40e-9
        self.stop = self.rises[LEADING_CLOCKS + cycles - 1] + tail * PERIOD if stop is None else stop
        self.breaks = [0.0, self.stop]
        self.shapes = {}
        self.functions = {}
        self.seed = seed
        changes = []
        for rise in self.rises:
            changes += [(rise, 1), (rise + PERIOD / 2, 0)]
        self.logic("clk", changes, 0)
        self.logic("en", [(self.enable, 1)], 0)
        # rst is high while en is low and falls after the fourth clock edge from enable
        self.logic("rst", [(self.rises[LEADING_CLOCKS + 3] + 5e-9, 0)], 1)

    def rise(self, cycle):
        return self.rises[LEADING_CLOCKS + cycle]

    def logic(self, name, changes, initial):
        points = [(0.0, initial)]
        state = initial
        for start, value in sorted(changes):
            if value != state:
                points += [(start, state), (start + EDGE, value)]
                state = value
        points.append((max(self.rises[-1] + PERIOD, points[-1][0] + EDGE), state))
        times, levels = zip(*points)
        self.shape(name, times, self.level * np.array(levels, dtype=float))

    def shape(self, name, times, values):
        self.breaks += list(times)
        self.shapes[name] = (np.asarray(times, dtype=float), np.asarray(values, dtype=float))

    def function(self, name, function):
        self.functions[name] = function

    def columns(self, names):
        generator = np.random.default_rng(self.seed)
        filler = generator.uniform(0.0, self.stop, int(30 * self.stop / PERIOD))
        time = np.unique(np.concatenate([filler, self.breaks]))
        time = time[(time >= 0.0) & (time <= self.stop)]
        columns = {"time": time}
        for name in names:
            if name in self.shapes:
                times, values = self.shapes[name]
                columns[name] = np.interp(time, times, values)
            elif name in self.functions:
                columns[name] = self.functions[name](time, columns)
        return columns


def write_data(path, columns):
    names = list(columns)
    table = np.column_stack([columns[name] for name in names])
    lines = [" ".join(names)] + [" ".join(f"{value:.15e}" for value in row) for row in table]
    path.write_text("\n".join(lines) + "\n")
    return path


def modulator_run(bits, leading=(1, 0, 1), delay=0.3, **options):
    """clk, en and bs, with bs moving to the next bit delay periods after each clock rise."""
    run = Run(len(bits), **options)
    every_bit = list(leading) + list(bits)
    changes = [(run.rises[k - 1] + delay * PERIOD, every_bit[k]) for k in range(1, len(every_bit))]
    run.logic("bs", changes, every_bit[0])
    run.function("x1p", lambda time, columns: 0.55 + 0.1 * np.sin(2 * np.pi * time / (9 * PERIOD)))
    run.function("x1n", lambda time, columns: 1.1 - columns["x1p"])
    run.function("x2p", lambda time, columns: 0.55 + 0.05 * np.sin(2 * np.pi * time / (5 * PERIOD)))
    run.function("x2n", lambda time, columns: 1.1 - columns["x2p"])
    return run


def write_modulator(folder, bits, names=("time", "clk", "en", "bs", "rst"), **options):
    run = modulator_run(bits, **options)
    return write_data(Path(folder) / "modulator.txt", run.columns(names[1:]))


def figures_from(stdout):
    figures = {}
    for line in stdout.splitlines():
        name, value = line.split(" = ")
        figures[name] = float(value)
    return figures


def post(*arguments, folder=None, cwd=ROOT):
    environment = dict(os.environ, PYTHONPATH=str(ROOT))
    environment.pop("SIGNOFF_DIR", None)
    if folder is not None:
        environment["SIGNOFF_DIR"] = str(folder)
    return subprocess.run([sys.executable, "-m", "olive.modulator_post", *arguments], cwd=cwd,
                          env=environment, capture_output=True, text=True, timeout=120)


STEP_MEAN = (2 * (64 * 65 / 2) - 16512) / 16512


# dc

def dc_bits(window):
    return [1] * 32 + list(window)


@pytest.mark.parametrize("window, vin, mean, error", [
    ([1, 1, 1, 0] * 64, 0.15, 0.5, 0.0),
    ([0, 0, 0, 1] * 64, 0.15, -0.5, 100.0),
    ([1] * 64 + [0] * 192, -0.09, STEP_MEAN, 100 * abs(STEP_MEAN + 0.3)),
    ([0] * 192 + [1] * 64, -0.09, STEP_MEAN, 100 * abs(STEP_MEAN + 0.3)),
])
def test_dc_known_means(tmp_path, window, vin, mean, error):
    write_modulator(tmp_path, dc_bits(window))
    figures = modulator_post.measure("dc", vin, tmp_path, decimator=False)
    assert figures["mean_fs"] == pytest.approx(mean, abs=1e-12)
    assert figures["input_fs"] == pytest.approx(vin / 0.3, abs=1e-12)
    assert figures["error_pct_fs"] == pytest.approx(error, abs=1e-9)


def test_dc_window_starts_at_cycle_32(tmp_path):
    # a single 1 at the edge of the window moves the mean by 2/16512
    write_modulator(tmp_path, [0] * 31 + [1] + [0] * 256)
    assert modulator_post.measure("dc", 0.0, tmp_path, decimator=False)["mean_fs"] == pytest.approx(-1.0, abs=1e-12)
    write_modulator(tmp_path, [0] * 32 + [1] + [0] * 255)
    assert (modulator_post.measure("dc", 0.0, tmp_path, decimator=False)["mean_fs"]
            == pytest.approx(-1 + 2 / 16512, abs=1e-12))
    write_modulator(tmp_path, [0] * 287 + [1])
    assert (modulator_post.measure("dc", 0.0, tmp_path, decimator=False)["mean_fs"]
            == pytest.approx(-1 + 2 / 16512, abs=1e-12))


@pytest.mark.parametrize("level", [1.08, 1.32])
def test_dc_at_corner_supplies(tmp_path, level):
    write_modulator(tmp_path, dc_bits([1] * 64 + [0] * 192), level=level)
    assert (modulator_post.measure("dc", 0.15, tmp_path, decimator=False)["mean_fs"]
            == pytest.approx(STEP_MEAN, abs=1e-12))


def test_dc_command_line(tmp_path):
    write_modulator(tmp_path, dc_bits([1, 1, 1, 0] * 64))
    result = post("dc", "-0.09", folder=tmp_path)
    assert result.returncode == 0, result.stderr
    figures = figures_from(result.stdout)
    assert set(figures) == {"mean_fs", "input_fs", "error_pct_fs", *WORD_FIGURES}
    assert figures["mean_fs"] == pytest.approx(0.5, abs=1e-6)
    assert figures["input_fs"] == pytest.approx(-0.3, abs=1e-6)
    assert figures["error_pct_fs"] == pytest.approx(80.0, abs=1e-4)
    assert figures["word_error_pct_fs"] == pytest.approx(80.0, abs=1e-4)
    assert figures["first_valid_clocks"] == sinc3_dc.FIRST_VALID_CLOCKS


def test_run_folder_defaults_to_the_current_directory(tmp_path):
    write_modulator(tmp_path, dc_bits([1, 1, 1, 0] * 64))
    result = post("dc", "0.15", cwd=tmp_path)
    assert result.returncode == 0, result.stderr
    assert figures_from(result.stdout)["mean_fs"] == pytest.approx(0.5, abs=1e-6)


# dc words through the decimator

WORD_FIGURES = {"valid_words", "word_error_pct_fs", "word_worst_fs", "first_valid_clocks",
                "first_valid_after_rst_clocks", "bs_setup_ns", "bs_hold_ns"}


@pytest.fixture(scope="module")
def sinc3_binary(tmp_path_factory):
    return sinc3_dc.build(tmp_path_factory.mktemp("sinc3"))


def reference_words(bits):
    """Valid words in FS of the bits after enable, by numpy convolution of three 32-tap boxcars.

    The decimator takes the bits from the third clock edge after enable, writes word k after 32 (k + 1) of them,
    and its comb reads the newest bit three clocks late.
    """
    boxcar = np.ones(32)
    kernel = np.convolve(np.convolve(boxcar, boxcar), boxcar)
    levels = 2.0 * np.asarray(bits[2:], dtype=float) - 1.0
    words = []
    for k in range(3, len(levels) // 32):
        newest = 32 * (k + 1) - 4
        history = levels[max(0, newest - len(kernel) + 1):newest + 1][::-1]
        words.append(float(np.dot(kernel[:len(history)], history)) / 2 ** 15)
    return np.array(words)


def dc_waves(folder, bits, **options):
    write_modulator(folder, bits, **options)
    return modulator_post.read_wrdata(Path(folder) / "modulator.txt", modulator_post.BITSTREAM_COLUMNS)


def test_words_of_a_known_bitstream(tmp_path, sinc3_binary):
    waves = dc_waves(tmp_path, dc_bits([1, 1, 1, 0] * 64))
    clocks, values = sinc3_dc.valid_words(waves, sinc3_binary, tmp_path)
    assert clocks == [129, 161, 193, 225, 257]
    assert list(values) == [0.5] * 5

    figures = modulator_post.measure("dc", 0.15, tmp_path, decimator=sinc3_binary)
    assert set(figures) == {"mean_fs", "input_fs", "error_pct_fs", *WORD_FIGURES}
    assert figures["word_error_pct_fs"] == 0.0
    assert figures["valid_words"] == 5
    assert figures["first_valid_clocks"] == sinc3_dc.FIRST_VALID_CLOCKS == 130

    # the synthetic rst falls after the fourth clock edge from enable, two later than on the chip
    assert figures["first_valid_after_rst_clocks"] == 126
    assert modulator_post.measure("dc", -0.09, tmp_path, decimator=sinc3_binary)["word_error_pct_fs"] == (
        pytest.approx(80.0, abs=1e-9))


@pytest.mark.parametrize("order", ["half_first", "zero_first"])
def test_word_error_is_the_worst_word(tmp_path, sinc3_binary, order):
    if order == "half_first":
        window = [1, 1, 1, 0] * 24 + [1, 0] * 80
    else:
        window = [1, 0] * 48 + [1, 1, 1, 0] * 40
    bits = dc_bits(window)
    write_modulator(tmp_path, bits)
    expected = reference_words(bits)
    errors = np.abs(expected - 0.4)
    figures = modulator_post.measure("dc", 0.12, tmp_path, decimator=sinc3_binary)
    assert figures["word_error_pct_fs"] == pytest.approx(100 * errors.max(), abs=1e-9)
    assert figures["word_worst_fs"] == pytest.approx(expected[np.argmax(errors)], abs=1e-12)
    assert figures["word_error_pct_fs"] > 100 * errors.min() + 20


def test_swapped_polarity_reads_the_negative_word(tmp_path, sinc3_binary):
    write_modulator(tmp_path, [1 - bit for bit in dc_bits([1, 1, 1, 0] * 64)])
    figures = modulator_post.measure("dc", 0.15, tmp_path, decimator=sinc3_binary)
    assert figures["word_worst_fs"] == -0.5
    assert figures["word_error_pct_fs"] == pytest.approx(100.0, abs=1e-9)
    assert figures["error_pct_fs"] == pytest.approx(100.0, abs=1e-9)


def test_words_take_bs_at_the_rising_edge(tmp_path, sinc3_binary):
    bits = [1] * 32 + np.random.default_rng(3).integers(0, 2, 256).tolist()
    waves = dc_waves(tmp_path, bits)
    _, values = sinc3_dc.valid_words(waves, sinc3_binary, tmp_path)
    assert np.array_equal(values, reference_words(bits))

    # a bit taken one clock late or early gives other words
    assert not np.array_equal(values, reference_words([1] + bits[:-1]))
    assert not np.array_equal(values, reference_words(bits[1:] + [0]))


@pytest.mark.parametrize("delay, setup, hold", [(0.3, 0.7, 0.3), (0.9, 0.1, 0.9)])
def test_bs_margins_around_the_sampling_edge(tmp_path, delay, setup, hold):
    waves = dc_waves(tmp_path, dc_bits([1, 1, 0, 1] * 64), delay=delay)
    margins = sinc3_dc.bs_margins(waves)
    assert margins["bs_setup_ns"] == pytest.approx(setup * PERIOD * 1e9, abs=1e-3)
    assert margins["bs_hold_ns"] == pytest.approx(hold * PERIOD * 1e9, abs=1e-3)


def test_too_few_words_fail(tmp_path, sinc3_binary):
    waves = dc_waves(tmp_path, dc_bits([1, 1, 1, 0] * 64)[:250])
    with pytest.raises(MeasurementError, match="4 valid words"):
        sinc3_dc.words(waves, 0.5, sinc3_binary, tmp_path)


def test_words_off_the_reference_fail(tmp_path, sinc3_binary, monkeypatch):
    waves = dc_waves(tmp_path, dc_bits([1, 1, 1, 0] * 64))
    run_case = sinc3_sim.run_case

    def one_word_off(*arguments):
        trace = run_case(*arguments)
        clock = next(n for n, (valid, _) in enumerate(trace) if valid)
        trace[clock] = (1, trace[clock][1] + 1)
        return trace

    monkeypatch.setattr(sinc3_sim, "run_case", one_word_off)
    with pytest.raises(MeasurementError, match="differs from the integer reference"):
        sinc3_dc.words(waves, 0.5, sinc3_binary, tmp_path)


def test_a_garbled_trace_fails(tmp_path):
    waves = dc_waves(tmp_path, dc_bits([1, 1, 1, 0] * 64))
    binary = tmp_path / "garbled"
    binary.write_text("#!/bin/sh\n"
                      "trace=$(echo \"$2\" | sed 's/^+trace=//')\n"
                      "count=$(head -n 1 $(echo \"$1\" | sed 's/^+stimulus=//'))\n"
                      "yes '1 zz' | head -n $count > $trace\n"
                      "echo \"clocks = $count\"\n")
    binary.chmod(0o755)
    with pytest.raises(MeasurementError, match="trace line 1"):
        sinc3_dc.words(waves, 0.5, binary, tmp_path)


def test_a_failed_build_fails(tmp_path, monkeypatch):
    broken = tmp_path / "sinc3.sv"
    broken.write_text("module sinc3 (input logic clk;\nendmodule\n")
    monkeypatch.setattr(sinc3_sim, "SOURCES", [broken, sinc3_sim.SOURCES[1]])
    with pytest.raises(MeasurementError, match="build failed"):
        sinc3_dc.build(tmp_path / "build")


def test_one_build_a_run_folder(sinc3_binary):
    before = sinc3_binary.stat().st_mtime_ns
    assert sinc3_dc.build(sinc3_binary.parents[1]) == sinc3_binary
    assert sinc3_binary.stat().st_mtime_ns == before


def test_missing_verilator_fails_without_a_figure(tmp_path):
    write_modulator(tmp_path, dc_bits([1, 1, 1, 0] * 64))
    environment = dict(os.environ, PYTHONPATH=str(ROOT), SIGNOFF_DIR=str(tmp_path), PATH=str(tmp_path))
    result = subprocess.run([sys.executable, "-m", "olive.modulator_post", "dc", "0.15"], cwd=ROOT,
                            env=environment, capture_output=True, text=True, timeout=120)
    assert result.returncode == 1
    assert "verilator is not on PATH" in result.stderr
    assert result.stdout == ""


# transfer

def transfer_bits(patterns):
    bits = []
    for index, pattern in enumerate(patterns):
        bits += [index % 2] * 32 + list(pattern) * (128 // len(pattern))
    return bits


THIRTEEN_OF_SIXTEEN = [1] * 13 + [0] * 3
THREE_OF_SIXTEEN = [1] * 3 + [0] * 13
ONE_OF_EIGHT = [1] + [0] * 7
SEVEN_OF_EIGHT = [1] * 7 + [0]


THREE_OF_FOUR = [1, 1, 1, 0]


@pytest.mark.parametrize("patterns, means, worst", [
    (([1, 0], THIRTEEN_OF_SIXTEEN, ONE_OF_EIGHT), (0.0, 0.625, -0.75), 100 * (0.75 - 0.2 / 0.3)),
    (([1, 0], SEVEN_OF_EIGHT, THREE_OF_SIXTEEN), (0.0, 0.75, -0.625), 100 * (0.75 - 0.2 / 0.3)),
    (([0, 1, 1, 1], THIRTEEN_OF_SIXTEEN, THREE_OF_SIXTEEN), (0.5, 0.625, -0.625), 50.0),
    (([1, 0], THREE_OF_FOUR, THREE_OF_SIXTEEN), (0.0, 0.5, -0.625), 100 * (0.2 / 0.3 - 0.5)),
])
def test_transfer_worst_level(tmp_path, patterns, means, worst):
    write_modulator(tmp_path, transfer_bits(patterns))
    figures = modulator_post.measure("transfer", folder=tmp_path)
    for index, mean in enumerate(means):
        assert figures[f"mean_fs_{index}"] == pytest.approx(mean, abs=1e-12)
    assert figures["error_pct_fs"] == pytest.approx(worst, abs=1e-9)


def test_transfer_levels_take_their_sign(tmp_path):
    write_modulator(tmp_path, transfer_bits(([1, 0], SEVEN_OF_EIGHT, ONE_OF_EIGHT)))
    figures = modulator_post.measure("transfer", folder=tmp_path)
    assert figures["error_pct_fs"] == pytest.approx(100 * (0.75 - 0.2 / 0.3), abs=1e-9)
    write_modulator(tmp_path, transfer_bits(([1, 0], ONE_OF_EIGHT, SEVEN_OF_EIGHT)))
    figures = modulator_post.measure("transfer", folder=tmp_path)
    assert figures["error_pct_fs"] == pytest.approx(100 * (0.75 + 0.2 / 0.3), abs=1e-9)


# offset

@pytest.mark.parametrize("pattern, mean", [([1] * 7 + [0] * 9, -0.125), ([1] * 9 + [0] * 7, 0.125),
                                           ([1] * 5 + [0] * 3, 0.25)])
def test_offset_is_a_magnitude_in_mv(tmp_path, pattern, mean):
    write_modulator(tmp_path, [1] * 32 + pattern * (128 // len(pattern)))
    figures = modulator_post.measure("offset", folder=tmp_path)
    assert figures["mean_fs"] == pytest.approx(mean, abs=1e-12)
    assert figures["offset_mv"] == pytest.approx(300 * abs(mean), abs=1e-9)


def test_offset_command_line(tmp_path):
    write_modulator(tmp_path, [0] * 32 + ([1] * 7 + [0] * 9) * 8)
    result = post("offset", folder=tmp_path)
    assert result.returncode == 0, result.stderr
    figures = figures_from(result.stdout)
    assert figures["offset_mv"] == pytest.approx(37.5, abs=1e-6)
    assert figures["mean_fs"] == pytest.approx(-0.125, abs=1e-6)


def test_offset_of_a_stuck_bitstream_fails(tmp_path):
    # bs stuck high with ripple sliced at its own midpoint would read as random bits near zero
    run = modulator_run([1] * 160, leading=(1, 1, 1))
    columns = run.columns(["clk", "en", "bs", "rst"])
    columns["bs"] = columns["bs"] - 1e-3 * np.sin(columns["time"] / PERIOD * 7.1)
    write_data(tmp_path / "modulator.txt", columns)
    with pytest.raises(MeasurementError, match="bs swings"):
        modulator_post.measure("offset", folder=tmp_path)


# cm_start

CM_NAMES = ["clk", "en", "p1", "p2", "rst", "x1p", "x1n", "x2p", "x2n", "vcmo", "gp", "gn", "tail", "vdd"]


def cm_start_run(marks=(("first", "p2", 33, 0.040), ("second", "p1", 27, -0.025)), cycles=43, stop=None,
                 missing_p2=None, level=1.08):
    """Phases, reset and integrator outputs whose common-mode error is set at each phase end."""
    run = Run(cycles, level=level, stop=stop)
    p1 = []
    p2 = []
    ends = {"p1": {}, "p2": {}}
    phase_starts = []
    for k in range(LEADING_CLOCKS, LEADING_CLOCKS + cycles + 1):
        cycle = k - LEADING_CLOCKS
        p1 += [(run.rises[k] + PERIOD / 2 - PHASE_GAP, 0), (run.rises[k + 1] + PHASE_GAP, 1)]
        ends["p1"][cycle] = run.rises[k] + PERIOD / 2 - PHASE_GAP + EDGE / 2
        phase_starts.append(run.rises[k + 1] + PHASE_GAP + EDGE / 2)
        if cycle != missing_p2:
            p2 += [(run.rises[k] + PERIOD / 2 + PHASE_GAP, 1), (run.rises[k + 1] - PHASE_GAP, 0)]
            ends["p2"][cycle] = run.rises[k + 1] - PHASE_GAP + EDGE / 2
            phase_starts.append(run.rises[k] + PERIOD / 2 + PHASE_GAP + EDGE / 2)
    run.logic("p1", p1, 1)
    run.logic("p2", p2, 0)
    run.logic("rst", [(run.enable + 50e-9, 1), (run.rise(4) + 5e-9, 0)], 0)

    # common-mode error, small at phase ends from cycle 20 to 40 and large everywhere else
    for name in ("first", "second"):
        points = {t: 0.2 for t in phase_starts}
        for phase in ("p1", "p2"):
            for cycle, t in ends[phase].items():
                inside = 20 <= cycle <= 40
                points[t] = (0.004 + 0.0003 * (cycle % 7)) * (-1) ** cycle if inside else 0.3
        for integrator, phase, cycle, value in marks:
            if integrator == name:
                points[ends[phase][cycle]] = value
        times = sorted(points)
        run.shape(name, times, [points[t] for t in times])

    run.function("vcmo", lambda time, columns: 0.57 + 0.01 * np.sin(2 * np.pi * time / (5.3 * PERIOD)))
    run.function("x1p", lambda time, columns: columns["vcmo"] + columns["first"] + 0.12 * np.sin(time / PERIOD))
    run.function("x1n", lambda time, columns: columns["vcmo"] + columns["first"] - 0.12 * np.sin(time / PERIOD))
    run.function("x2p", lambda time, columns: columns["vcmo"] + columns["second"] + 0.07 * np.sin(time / PERIOD))
    run.function("x2n", lambda time, columns: columns["vcmo"] + columns["second"] - 0.07 * np.sin(time / PERIOD))
    run.function("gp", lambda time, columns: 0.30 + 0.05 * time / (10 * PERIOD))
    run.function("gn", lambda time, columns: 0.28 + 0.02 * time / (10 * PERIOD))
    run.function("tail", lambda time, columns: 0.85 + 0.03 * time / (10 * PERIOD))
    run.function("vdd", lambda time, columns: level + 0.004 * time / (10 * PERIOD))
    run.ends = ends
    return run


def write_cm_start(folder, run, names=CM_NAMES):
    computed = run.columns(["first", "second", "vcmo"] + [name for name in names if name != "vcmo"])
    columns = {"time": computed["time"]}
    columns.update((name, computed[name]) for name in names)
    return write_data(Path(folder) / "modulator.txt", columns)


BASE_LARGEST = max(0.004 + 0.0003 * (cycle % 7) for cycle in range(20, 41))


@pytest.mark.parametrize("first_worst, second_worst", [(0.040, -0.025), (0.025, -0.040), (-0.040, 0.025)])
def test_cm_start_worst_of_either_integrator(tmp_path, first_worst, second_worst):
    marks = (("first", "p2", 33, first_worst), ("second", "p1", 27, second_worst))
    write_cm_start(tmp_path, cm_start_run(marks))
    figures = modulator_post.measure("cm_start", folder=tmp_path)
    assert figures["cm_error_mv"] == pytest.approx(40.0, abs=1e-6)
    assert figures["x1_cm_error_mv"] == pytest.approx(1000 * abs(first_worst), abs=1e-6)
    assert figures["x2_cm_error_mv"] == pytest.approx(1000 * abs(second_worst), abs=1e-6)


@pytest.mark.parametrize("mark", [("first", "p1", 20, 0.045), ("second", "p2", 20, -0.045),
                                  ("first", "p2", 40, -0.045), ("second", "p1", 40, 0.045)])
def test_cm_start_window_holds_cycles_20_to_40(tmp_path, mark):
    write_cm_start(tmp_path, cm_start_run((mark,)))
    assert modulator_post.measure("cm_start", folder=tmp_path)["cm_error_mv"] == pytest.approx(45.0, abs=1e-6)


def test_cm_start_window_leaves_out_cycles_19_and_41(tmp_path):
    write_cm_start(tmp_path, cm_start_run(()))
    assert modulator_post.measure("cm_start", folder=tmp_path)["cm_error_mv"] == pytest.approx(
        1000 * BASE_LARGEST, abs=1e-6)

    # data that stops after the p2 end of cycle 40, before the next clock rise
    write_cm_start(tmp_path, cm_start_run((), stop=cm_start_run().rise(41) - 7e-9))
    assert modulator_post.measure("cm_start", folder=tmp_path)["cm_error_mv"] == pytest.approx(
        1000 * BASE_LARGEST, abs=1e-6)


def test_cm_start_summing_node_and_tail_after_reset(tmp_path):
    run = cm_start_run()
    write_cm_start(tmp_path, run)
    figures = modulator_post.measure("cm_start", folder=tmp_path)
    at = run.ends["p2"][4]
    assert figures["summing_cm_v"] == pytest.approx(0.29 + 0.035 * at / (10 * PERIOD), abs=1e-9)
    assert figures["tail_headroom_v"] == pytest.approx(1.08 - 0.85 - 0.026 * at / (10 * PERIOD), abs=1e-9)


def test_cm_start_command_line(tmp_path):
    write_cm_start(tmp_path, cm_start_run((("first", "p2", 33, 0.025), ("second", "p1", 27, -0.040))))
    result = post("cm_start", folder=tmp_path)
    assert result.returncode == 0, result.stderr
    figures = figures_from(result.stdout)
    assert figures["cm_error_mv"] == pytest.approx(40.0, abs=1e-4)
    assert {"summing_cm_v", "tail_headroom_v"} <= set(figures)


def test_cm_start_needs_both_phase_ends_in_every_cycle(tmp_path):
    write_cm_start(tmp_path, cm_start_run(missing_p2=30))
    with pytest.raises(MeasurementError, match="p2 never falls in cycle 30"):
        modulator_post.measure("cm_start", folder=tmp_path)


def test_cm_start_data_ending_inside_cycle_40_fails(tmp_path):
    reference = cm_start_run()
    stop = reference.ends["p1"][40] + 0.2 * PERIOD
    write_cm_start(tmp_path, cm_start_run(stop=stop))
    with pytest.raises(MeasurementError, match="before p2 ends in cycle 40"):
        modulator_post.measure("cm_start", folder=tmp_path)
    write_cm_start(tmp_path, cm_start_run(stop=reference.rise(40) - 20e-9))
    with pytest.raises(MeasurementError, match="cycle 40 never starts"):
        modulator_post.measure("cm_start", folder=tmp_path)


def test_cm_start_without_reset_fall_fails(tmp_path):
    run = cm_start_run()
    run.logic("rst", [(run.enable + 50e-9, 1)], 0)
    write_cm_start(tmp_path, run)
    with pytest.raises(MeasurementError, match="rst never falls"):
        modulator_post.measure("cm_start", folder=tmp_path)


# supply

def supply_run(analog_sign=1.0, digital_sign=1.0, cycles=100):
    run = Run(cycles)
    start, stop = run.rise(32), run.rise(96)
    level_times = [0.0, start - 0.2 * PERIOD, start - 0.2 * PERIOD + 1e-9, stop + 0.2 * PERIOD,
                   stop + 0.2 * PERIOD + 1e-9]
    run.shape("analog_level", level_times, [40e-6, 40e-6, 17e-6, 17e-6, 60e-6])
    run.shape("digital_level", level_times, [5e-6, 5e-6, 1.5e-6, 1.5e-6, 8e-6])

    # switching spikes, with dense steps that would bias a plain mean of the samples
    for name, offset, half_width, height in (("analog_spike", 0.25 * PERIOD, 10e-9, 80e-6),
                                             ("digital_spike", 0.5 * PERIOD + 5e-9, 2e-9, 200e-6)):
        times = []
        values = []
        for rise in run.rises:
            centre = rise + offset
            times += [centre - half_width, centre, centre + half_width]
            values += [0.0, height, 0.0]
        run.shape(name, times, values)
        run.breaks += list(np.concatenate([np.linspace(t - half_width, t + half_width, 21)
                                           for t in run.rises + offset]))
    run.function("idd", lambda time, columns: analog_sign * (columns["analog_level"] + columns["analog_spike"]))
    run.function("iddd", lambda time, columns: digital_sign * (columns["digital_level"] + columns["digital_spike"]))
    return run


def write_supply(folder, run, names=("clk", "en", "idd", "iddd", "rst")):
    columns = run.columns(["analog_level", "analog_spike", "digital_level", "digital_spike"] + list(names))
    for name in ("analog_level", "analog_spike", "digital_level", "digital_spike"):
        del columns[name]
    return write_data(Path(folder) / "supply.txt", columns)


ANALOG_UA = 17.0 + 1e6 * 0.5 * 80e-6 * 20e-9 / PERIOD
DIGITAL_UA = 1.5 + 1e6 * 0.5 * 200e-6 * 4e-9 / PERIOD


def test_supply_time_weighted_mean(tmp_path):
    write_supply(tmp_path, supply_run())
    figures = modulator_post.measure("supply", folder=tmp_path)
    assert figures["idd_analog_ua"] == pytest.approx(ANALOG_UA, abs=1e-6)
    assert figures["idd_digital_ua"] == pytest.approx(DIGITAL_UA, abs=1e-6)
    assert figures["idd_ua"] == pytest.approx(ANALOG_UA + DIGITAL_UA, abs=1e-6)


def test_supply_command_line(tmp_path):
    write_supply(tmp_path, supply_run())
    result = post("supply", folder=tmp_path)
    assert result.returncode == 0, result.stderr
    figures = figures_from(result.stdout)
    assert figures["idd_ua"] == pytest.approx(ANALOG_UA + DIGITAL_UA, rel=1e-5)


@pytest.mark.parametrize("analog_sign, digital_sign, supply", [(-1.0, 1.0, "vdd"), (1.0, -1.0, "vddd")])
def test_supply_negative_current_fails(tmp_path, analog_sign, digital_sign, supply):
    write_supply(tmp_path, supply_run(analog_sign, digital_sign))
    with pytest.raises(MeasurementError, match=f"from {supply} is negative"):
        modulator_post.measure("supply", folder=tmp_path)


def test_time_average_of_uneven_steps():
    time = np.array([0.0, 1.0, 1.1, 1.2, 4.0])
    values = np.array([2.0, 2.0, 12.0, 2.0, 2.0])
    assert modulator_post.time_average(time, values, 0.5, 3.5) == pytest.approx(2.0 + 1.0 / 3.0)
    with pytest.raises(MeasurementError):
        modulator_post.time_average(time, values, 3.0, 5.0)


# missing and garbled input

def healthy_bits(mode):
    if mode == "dc":
        return dc_bits([1, 1, 1, 0] * 64)
    if mode == "transfer":
        return transfer_bits(([1, 0], SEVEN_OF_EIGHT, ONE_OF_EIGHT))
    return [1] * 32 + [1, 0] * 64


def healthy(mode, folder, cycles=None):
    if mode == "dc":
        return write_modulator(folder, dc_bits([1, 1, 1, 0] * 64)[:cycles])
    if mode == "transfer":
        return write_modulator(folder, transfer_bits(([1, 0], SEVEN_OF_EIGHT, ONE_OF_EIGHT))[:cycles])
    if mode == "offset":
        return write_modulator(folder, ([1] * 32 + [1, 0] * 64)[:cycles])
    if mode == "cm_start":
        return write_cm_start(folder, cm_start_run(cycles=cycles or 43))
    return write_supply(folder, supply_run(cycles=cycles or 100))


MODES = ["dc", "transfer", "offset", "cm_start", "supply"]
SHORT = {"dc": 287, "transfer": 479, "offset": 95, "cm_start": 40, "supply": 96}
COLUMN = {"dc": "bs", "transfer": "bs", "offset": "bs", "cm_start": "vcmo", "supply": "iddd"}


def arguments(mode):
    return ["dc", "0.15"] if mode == "dc" else [mode]


@pytest.mark.parametrize("mode", MODES)
def test_healthy_runs_pass(tmp_path, mode, sinc3_binary):
    healthy(mode, tmp_path)
    figures = modulator_post.measure(mode, 0.15, tmp_path, decimator=sinc3_binary if mode == "dc" else None)
    assert figures


@pytest.mark.parametrize("mode", MODES)
def test_missing_file_fails(tmp_path, mode):
    with pytest.raises(MeasurementError, match="no such data file"):
        modulator_post.measure(mode, 0.15, tmp_path)
    result = post(*arguments(mode), folder=tmp_path)
    assert result.returncode != 0
    assert "no such data file" in result.stderr
    assert result.stdout == ""


@pytest.mark.parametrize("mode", MODES)
def test_missing_column_fails(tmp_path, mode):
    path = healthy(mode, tmp_path)
    lines = path.read_text().splitlines()
    index = lines[0].split().index(COLUMN[mode])
    path.write_text("\n".join(" ".join(field for position, field in enumerate(line.split()) if position != index)
                              for line in lines) + "\n")
    with pytest.raises(MeasurementError, match=f"no column '{COLUMN[mode]}'"):
        modulator_post.measure(mode, 0.15, tmp_path)
    result = post(*arguments(mode), folder=tmp_path)
    assert result.returncode != 0
    assert COLUMN[mode] in result.stderr


@pytest.mark.parametrize("mode", MODES)
def test_non_numeric_line_fails(tmp_path, mode):
    path = healthy(mode, tmp_path)
    lines = path.read_text().splitlines()
    middle = len(lines) // 2
    fields = lines[middle].split()
    fields[1] = "1.2e+0V"
    lines[middle] = " ".join(fields)
    path.write_text("\n".join(lines) + "\n")
    with pytest.raises(MeasurementError, match="not a number"):
        modulator_post.measure(mode, 0.15, tmp_path)
    result = post(*arguments(mode), folder=tmp_path)
    assert result.returncode != 0
    assert "not a number" in result.stderr


@pytest.mark.parametrize("mode", MODES)
def test_too_few_cycles_fails(tmp_path, mode):
    healthy(mode, tmp_path, SHORT[mode])
    with pytest.raises(MeasurementError, match="cycle"):
        modulator_post.measure(mode, 0.15, tmp_path)
    result = post(*arguments(mode), folder=tmp_path)
    assert result.returncode != 0
    assert "cycle" in result.stderr
    assert result.stdout == ""


def second_reset(mode, folder):
    """A healthy run of the mode whose rst rises again for six clocks from cycle 100."""
    if mode == "cm_start":
        run = cm_start_run(cycles=120)
    elif mode == "supply":
        run = supply_run(cycles=120)
    else:
        run = modulator_run(healthy_bits(mode))
    fall = run.rises[LEADING_CLOCKS + 3] + 5e-9
    again = run.rises[LEADING_CLOCKS + 100] + 1e-9
    if mode == "cm_start":
        run.logic("rst", [(run.enable + 50e-9, 1), (fall, 0), (again, 1), (again + 6 * PERIOD, 0)], 0)
        return write_cm_start(folder, run)
    run.logic("rst", [(fall, 0), (again, 1), (again + 6 * PERIOD, 0)], 1)
    if mode == "supply":
        return write_supply(folder, run)
    return write_data(Path(folder) / "modulator.txt", run.columns(["clk", "en", "bs", "rst"]))


@pytest.mark.parametrize("mode", MODES)
def test_a_second_reset_fails(tmp_path, mode):
    second_reset(mode, tmp_path)
    with pytest.raises(MeasurementError, match="rst rises again"):
        modulator_post.measure(mode, 0.15, tmp_path)


@pytest.mark.parametrize("mode", MODES)
def test_no_enable_edge_fails(tmp_path, mode):
    path = healthy(mode, tmp_path)
    lines = path.read_text().splitlines()
    index = lines[0].split().index("en")
    rows = [line.split() for line in lines[1:]]
    for row in rows:
        row[index] = "1.2"
    path.write_text("\n".join([lines[0]] + [" ".join(row) for row in rows]) + "\n")
    with pytest.raises(MeasurementError, match="en"):
        modulator_post.measure(mode, 0.15, tmp_path)


def test_bad_arguments_fail():
    assert post("dc").returncode == 2
    assert post("dc", "volts").returncode == 2
    assert post("sweep").returncode == 2


# demo plot

def test_demo_plot(tmp_path, monkeypatch, capsys):
    write_modulator(tmp_path, dc_bits([1, 1, 1, 0] * 64),
                    names=("time", "clk", "en", "bs", "rst", "x1p", "x1n", "x2p", "x2n"))
    figures = []
    monkeypatch.setattr(demo.plt, "close", figures.append)
    out = tmp_path / "demo.png"
    assert demo.main([str(tmp_path), str(out), "0.15"]) == 0
    assert out.read_bytes()[:8] == b"\x89PNG\r\n\x1a\n"
    title = figures[0]._suptitle.get_text()
    assert "+0.50000 FS against input +0.50000 FS" in title
    printed = figures_from(capsys.readouterr().out)
    assert printed["mean_fs"] == pytest.approx(0.5, abs=1e-6)
    assert printed["input_fs"] == pytest.approx(0.5, abs=1e-6)


def test_demo_needs_the_integrator_columns(tmp_path):
    write_modulator(tmp_path, dc_bits([1, 1, 1, 0] * 64))
    environment = dict(os.environ, PYTHONPATH=str(ROOT))
    result = subprocess.run([sys.executable, "-m", "olive.demo", str(tmp_path), str(tmp_path / "demo.png"), "0.15"],
                            cwd=ROOT, env=environment, capture_output=True, text=True, timeout=120)
    assert result.returncode == 1
    assert "no column 'x1p'" in result.stderr
    assert not (tmp_path / "demo.png").exists()
