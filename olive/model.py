import argparse
import functools
import importlib.util
import json
import math
import shutil
import subprocess
import sys
from pathlib import Path

import numpy as np

from olive import bitstream, modulator_post, noise, spectrum
from olive.waves import MeasurementError

ROOT = Path(__file__).resolve().parents[1]
SOURCES = [ROOT / "rtl" / "modulator_model.sv", ROOT / "rtl" / "modulator_model_main.cpp"]
EXECUTABLE = "modulator_model"

CLOCK_HZ = 256e3
OSR = noise.OSR
REFERENCE_V = modulator_post.FULL_SCALE_V
BAND_HZ = noise.BAND_HZ

# p2 of clkgen, about 1.9 us of the 3.906 us period
P2_US = 1.9

# flicker as a sum of first-order sections, three a decade from 0.01 Hz to 100 kHz
FLICKER_POLES = 22
FLICKER_LOWEST_HZ = 0.01
FLICKER_POLES_PER_DECADE = 3.0

# the densities of the noise bench must add up to its in-band total within this factor
NOISE_AGREEMENT = 0.1

TONE_CLOCKS = 65536
TONE_DBFS = -6.0
# the same tone over a record whose band, above hann's dc lobe, starts by the 1 Hz of the noise row
LONG_TONE_CLOCKS = spectrum.record_for_band(BAND_HZ[0], CLOCK_HZ, "hann")
NOISE_CLOCKS = 2 ** 21
AGREE_INPUT_V = 0.15
SETTLING_CYCLES = modulator_post.SETTLING_CYCLES
WINDOW_CYCLES = 128

# model_range: dc inputs at half and the whole of the input range, each read over a long sinc2 window
RANGE_INPUTS_FS = (0.8, -0.8, 0.4, -0.4)
RANGE_SETTLING_CLOCKS = 64
RANGE_CLOCKS = 4096

# model_states: a dc input of no short limit cycle, and the cycles compared from the first decision after rst
STATES_INPUT_V = -0.09
STATES_CYCLES = 64
# x1 and x2 within this many reference units of zero count as a tie (3 mV differential)
TIE_UNITS = 0.01

# rst holds both integrators for the first clock edges after enable, and the transistor run counts its cycles
# from enable, so the model starts integrating that many cycles later
RESET_CLOCKS = 2

SEED_NAMES = ("ktc", "folded", "white", "flicker")
DEFAULT_SEEDS = {"ktc": 11, "folded": 23, "white": 37, "flicker": 41}

OTA_RANGES = {
    "dc_gain_db": (0.0, 300.0),
    "gbw_mhz": (1e-3, 1e9),
    "beta": (1e-3, 1.0),
    "slew_v_per_us": (1e-3, 1e12),
    "out_pos_v": (1e-3, 1e6),
    "out_neg_v": (1e-3, 1e6),
}
RANGES = {
    "temp_c": (-60.0, 150.0),
    **{f"ota1_{name}": bounds for name, bounds in OTA_RANGES.items()},
    **{f"ota2_{name}": bounds for name, bounds in OTA_RANGES.items()},
    "cmp_offset_mv": (-100.0, 100.0),
    "ktc_cs1_pf": (1e-3, 1e3),
    "folded_uvrms": (0.0, 1e4),
    "flicker_1hz_uv_rthz": (0.0, 1e4),
    "white_nv_rthz": (0.0, 1e6),
    "inband_ota_uvrms": (0.0, 1e4),
    "p2_us": (1e-3, 0.5e6 / CLOCK_HZ),
}
DEFAULTS = {"p2_us": P2_US}


class ModelError(MeasurementError):
    pass


# block figures of the typical corner from signoff sim at tt: ota1_loop and ota2_loop (dc gain, gbw, and beta as
# the loop's unity crossing over the gbw), ota1_step (slew, taken for ota2 too, which is ota1 scaled) and noise.
# The output limits are the 0.35 V a side of output room that design/loop.py assumes at 1.08 V. Benches that
# need the model without simulating blocks take these
TYPICAL_FIGURES = {
    "temp_c": 27.0,
    "ota1_dc_gain_db": 62.883,
    "ota1_gbw_mhz": 6.4454,
    "ota1_beta": 3.1016 / 6.4454,
    "ota1_slew_v_per_us": 1.4175,
    "ota1_out_pos_v": 0.7,
    "ota1_out_neg_v": 0.7,
    "ota2_dc_gain_db": 62.883,
    "ota2_gbw_mhz": 6.4883,
    "ota2_beta": 3.2485 / 6.4883,
    "ota2_slew_v_per_us": 1.4175,
    "ota2_out_pos_v": 0.7,
    "ota2_out_neg_v": 0.7,
    "cmp_offset_mv": 0.0,
    "ktc_cs1_pf": 1.9991,
    "folded_uvrms": 6.8853,
    "flicker_1hz_uv_rthz": 2.7096,
    "white_nv_rthz": 21.302,
    "inband_ota_uvrms": 7.1534,
}


def check_figures(figures):
    """The figures with defaults filled in, refused when one is missing, unknown, not a number or out of range."""
    if not isinstance(figures, dict):
        raise ModelError(f"figures must be a dict, not {type(figures).__name__}")
    unknown = sorted(set(figures) - set(RANGES))
    if unknown:
        raise ModelError(f"unknown figures: {', '.join(unknown)}")
    checked = {}
    for name, (low, high) in RANGES.items():
        if name not in figures:
            if name not in DEFAULTS:
                raise ModelError(f"figure {name} is missing")
            checked[name] = DEFAULTS[name]
            continue
        value = figures[name]
        if isinstance(value, bool) or not isinstance(value, (int, float)):
            raise ModelError(f"figure {name} = {value!r} is not a number")
        value = float(value)
        if not math.isfinite(value) or not low <= value <= high:
            raise ModelError(f"figure {name} = {value!r} is outside {low:g} to {high:g}")
        checked[name] = value
    return checked


def check_seeds(seeds):
    seeds = dict(DEFAULT_SEEDS if seeds is None else seeds)
    if set(seeds) != set(SEED_NAMES):
        raise ModelError(f"seeds must be given for exactly {', '.join(SEED_NAMES)}")
    for name, seed in seeds.items():
        if isinstance(seed, bool) or not isinstance(seed, int) or not 0 <= seed < 2 ** 31:
            raise ModelError(f"seed {name} = {seed!r} is not an integer from 0 to 2^31 - 1")
    return seeds


@functools.lru_cache(maxsize=1)
def loop_module():
    path = ROOT / "design" / "loop.py"
    if not path.is_file():
        raise ModelError(f"{path}: no such file")
    spec = importlib.util.spec_from_file_location("olive_loop_design", path)
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


@functools.lru_cache(maxsize=1)
def loop_design():
    """a1, c1 and a2 as design/loop.py chooses them."""
    result = loop_module().design()
    return {"a1": result["a1"], "c1": result["c1"], "a2": result["a2"]}


def noise_sigmas(figures, scale=1.0):
    """Per-clock sigmas of the input-referred generators, in volts differential.

    Each white term of in-band total x is white over half the clock rate, so its variance per clock is x^2 OSR.
    The ota's flicker and white densities are scaled together so that they add up to inband_ota_uvrms from 1 Hz
    to 1 kHz, and each flicker section carries b ln(r) for a density b / f and a ratio r between neighbouring poles.
    """
    kelvin = figures["temp_c"] + 273.15
    ktc = noise.ktc_uvrms(figures["ktc_cs1_pf"] * 1e-12, OSR, kelvin) * 1e-6
    folded = figures["folded_uvrms"] * 1e-6
    flicker_v2 = (figures["flicker_1hz_uv_rthz"] * 1e-6) ** 2
    white_v2 = (figures["white_nv_rthz"] * 1e-9) ** 2
    requested = figures["inband_ota_uvrms"] * 1e-6
    low, high = BAND_HZ
    density_total = math.sqrt(flicker_v2 * math.log(high / low) + white_v2 * (high - low))
    if requested == 0.0 and density_total == 0.0:
        ota_scale = 1.0
    elif requested == 0.0 or density_total == 0.0 or abs(requested / density_total - 1.0) > NOISE_AGREEMENT:
        raise ModelError(f"the ota densities give {density_total * 1e6:.3f} uVrms in band, "
                         f"inband_ota_uvrms is {requested * 1e6:.3f}")
    else:
        ota_scale = requested / density_total
    step = math.log(10.0) / FLICKER_POLES_PER_DECADE
    return {
        "ktc_uvrms": ktc * 1e6,
        "ota_scale": ota_scale,
        "KTC_SIGMA_V": scale * ktc * math.sqrt(OSR),
        "FOLDED_SIGMA_V": scale * folded * math.sqrt(OSR),
        "WHITE_SIGMA_V": scale * ota_scale * math.sqrt(white_v2 * CLOCK_HZ / 2.0),
        "FLICKER_SIGMA_V": scale * ota_scale * math.sqrt(flicker_v2 * step),
    }


def parameters(figures, seeds, noise_scale=1.0):
    coefficients = loop_design()
    sigmas = noise_sigmas(figures, noise_scale)
    values = {
        "CLOCK_HZ": CLOCK_HZ,
        "VREF": REFERENCE_V,
        "A1": coefficients["a1"],
        "C1": coefficients["c1"],
        "A2": coefficients["a2"],
        "P2_S": figures["p2_us"] * 1e-6,
        "CMP_OFFSET_V": figures["cmp_offset_mv"] * 1e-3,
        "FLICKER_POLES": FLICKER_POLES,
        "FLICKER_LOWEST_HZ": FLICKER_LOWEST_HZ,
        "FLICKER_POLES_PER_DECADE": FLICKER_POLES_PER_DECADE,
    }
    for ota in ("ota1", "ota2"):
        prefix = ota.upper()
        values[f"{prefix}_GAIN"] = 10.0 ** (figures[f"{ota}_dc_gain_db"] / 20.0)
        values[f"{prefix}_GBW_HZ"] = figures[f"{ota}_gbw_mhz"] * 1e6
        values[f"{prefix}_BETA"] = figures[f"{ota}_beta"]
        values[f"{prefix}_SLEW_V_PER_S"] = figures[f"{ota}_slew_v_per_us"] * 1e6
        values[f"{prefix}_OUT_POS_V"] = figures[f"{ota}_out_pos_v"]
        values[f"{prefix}_OUT_NEG_V"] = figures[f"{ota}_out_neg_v"]
    for name in ("KTC_SIGMA_V", "FOLDED_SIGMA_V", "WHITE_SIGMA_V", "FLICKER_SIGMA_V"):
        values[name] = sigmas[name]
    for name in SEED_NAMES:
        values[f"{name.upper()}_SEED"] = seeds[name]
    return values, sigmas


def verilog_value(value):
    if isinstance(value, int):
        return str(value)
    return repr(float(value))


def build(work, values):
    """Verilate and compile the model into work/obj, and return the executable."""
    verilator = shutil.which("verilator")
    if verilator is None:
        raise ModelError("verilator is not on PATH")
    for source in SOURCES:
        if not source.is_file():
            raise ModelError(f"{source}: no such file")
    work = Path(work).resolve()
    work.mkdir(parents=True, exist_ok=True)
    objects = work / "obj"
    command = [verilator, "--cc", "--exe", "--build", "-j", "2", "--no-timing", "-Wall",
               "--top-module", "modulator_model", "--Mdir", str(objects), "-o", EXECUTABLE]
    command += [f"-G{name}={verilog_value(value)}" for name, value in values.items()]
    command += [str(source) for source in SOURCES]
    # the compiler cache that OBJCACHE names, if any: the Makefile names ccache with its cache in build/ccache, so
    # that the verilator runtime and the harness, which every build compiles alike, are compiled once
    result = subprocess.run(command, cwd=work, capture_output=True, text=True)
    (work / "build.log").write_text(" ".join(command) + "\n" + result.stdout + result.stderr)
    executable = objects / EXECUTABLE
    if result.returncode != 0:
        raise ModelError(f"verilator failed with exit code {result.returncode}, see {work / 'build.log'}:\n"
                         + (result.stderr or result.stdout)[-2000:])
    if not executable.is_file():
        raise ModelError(f"verilator left no {executable}")
    return executable


def read_bits(path, clocks):
    path = Path(path)
    if not path.is_file():
        raise ModelError(f"{path}: the model wrote no bits")
    text = path.read_text().strip()
    if len(text) != clocks:
        raise ModelError(f"{path}: {len(text)} bits where {clocks} were expected")
    bits = np.frombuffer(text.encode(), dtype=np.uint8).astype(int) - ord("0")
    if not np.all((bits == 0) | (bits == 1)):
        raise ModelError(f"{path}: a bit is neither 0 nor 1")
    return bits


def read_traces(path, clocks):
    path = Path(path)
    if not path.is_file():
        raise ModelError(f"{path}: the model wrote no traces")
    table = np.fromfile(path, dtype=np.float64)
    if table.size != 3 * clocks:
        raise ModelError(f"{path}: {table.size} values where {clocks} rows of 3 were expected")
    table = table.reshape(clocks, 3)
    if not np.all(np.isfinite(table)):
        raise ModelError(f"{path}: a traced value is not finite")
    return {"x1": table[:, 0], "x2": table[:, 1], "noise": table[:, 2]}


def stimulus(dc=0.0, tone=None, step=None):
    """Harness options for a dc level in full scale, or a tone given as (dBFS, Hz), and a step to a second dc
    level given as (clock, level)."""
    if step is not None:
        clock, level = step
        if isinstance(clock, bool) or not isinstance(clock, (int, np.integer)) or clock < 1:
            raise ModelError(f"step clock {clock!r} is not a positive integer")
        if tone is not None or not math.isfinite(level) or abs(level) > 1.0:
            raise ModelError(f"a step to {level!r} FS needs a dc input and a level inside full scale")
    if tone is None:
        if not math.isfinite(dc) or abs(dc) > 1.0:
            raise ModelError(f"dc input {dc!r} is outside full scale")
        drive = {"dc": float(dc), "amplitude": 0.0, "cycles_per_clock": 0.0}
        if step is not None:
            drive.update(step_clock=int(step[0]), step_dc=float(step[1]))
        return drive
    level_dbfs, frequency_hz = tone
    if not level_dbfs <= 0.0 or not 0.0 < frequency_hz < CLOCK_HZ / 2:
        raise ModelError(f"tone of {level_dbfs!r} dBFS at {frequency_hz!r} Hz is out of range")
    return {"dc": float(dc), "amplitude": float(10.0 ** (level_dbfs / 20.0)),
            "cycles_per_clock": float(frequency_hz / CLOCK_HZ)}


def run(figures, work, clocks, dc=0.0, tone=None, step=None, seeds=None, traces=False, noise_scale=1.0,
        first_bit=None, log=print):
    """Build the model for these figures in work, run it for clocks and return its bits (and traces if asked).

    first_bit, when given, is taken as the decision of the first clock in place of the comparator's.
    """
    figures = check_figures(figures)
    if first_bit is not None and (isinstance(first_bit, bool) or first_bit not in (0, 1)):
        raise ModelError(f"first bit {first_bit!r} is neither 0 nor 1")
    seeds = check_seeds(seeds)
    if isinstance(clocks, bool) or not isinstance(clocks, (int, np.integer)) or clocks < 1:
        raise ModelError(f"clock count {clocks!r} is not a positive integer")
    if not 0.0 <= noise_scale <= 1e3:
        raise ModelError(f"noise scale {noise_scale!r} is outside 0 to 1000")
    drive = stimulus(dc, tone, step)
    values, sigmas = parameters(figures, seeds, noise_scale)

    for name, value in figures.items():
        log(f"figure {name} = {value:.6g}")
    log(f"coefficients a1 = {values['A1']:.6g}, c1 = {values['C1']:.6g}, a2 = {values['A2']:.6g}")
    log(f"ktc at {figures['temp_c']:.6g} C = {sigmas['ktc_uvrms']:.6g} uVrms in band, "
        f"ota density scale = {sigmas['ota_scale']:.6g}, noise scale = {noise_scale:.6g}")
    log("sigmas per clock " + ", ".join(f"{name} = {values[name]:.6g}"
                                        for name in ("KTC_SIGMA_V", "FOLDED_SIGMA_V", "WHITE_SIGMA_V", "FLICKER_SIGMA_V")))
    log("seeds " + ", ".join(f"{name} = {seeds[name]}" for name in SEED_NAMES))
    log(f"stimulus dc = {drive['dc']:.6g} FS, amplitude = {drive['amplitude']:.6g} FS, "
        f"{drive['cycles_per_clock'] * CLOCK_HZ:.6g} Hz, {clocks} clocks")
    if step is not None:
        log(f"stimulus steps to {drive['step_dc']:.6g} FS at clock {drive['step_clock']}")
    if first_bit is not None:
        log(f"first decision given as {first_bit}")

    work = Path(work).resolve()
    executable = build(work, values)
    bits_path = work / "bits.txt"
    trace_path = work / "traces.bin"
    for path in (bits_path, trace_path):
        path.unlink(missing_ok=True)
    command = [str(executable), "--clocks", str(int(clocks)), "--dc", repr(drive["dc"]),
               "--amplitude", repr(drive["amplitude"]), "--cycles-per-clock", repr(drive["cycles_per_clock"]),
               "--bits", str(bits_path)]
    if step is not None:
        command += ["--step-clock", str(drive["step_clock"]), "--step-dc", repr(drive["step_dc"])]
    if traces:
        command += ["--trace", str(trace_path)]
    if first_bit is not None:
        command += ["--first-bit", str(int(first_bit))]
    result = subprocess.run(command, cwd=work, capture_output=True, text=True)
    if result.returncode != 0:
        raise ModelError(f"the model run failed with exit code {result.returncode}: {result.stderr.strip()}")
    bits = read_bits(bits_path, clocks)
    if traces:
        return bits, read_traces(trace_path, clocks)
    return bits


def tone_bin(clocks=TONE_CLOCKS):
    """Lowest of design/loop.py's eight coherent tone bins, so that harmonics up to the ninth fall in band."""
    return loop_module().tone_bins(clocks, OSR)[0]


def tone_sndr(figures, work, seeds=None, noise_scale=1.0, log=print, spectrum_csv=None):
    """SNDR of a -6 dBFS coherent tone over 65536 clocks, and its spectrum written to spectrum_csv if named."""
    bin_index = tone_bin()
    frequency = bin_index * CLOCK_HZ / TONE_CLOCKS
    bits = run(figures, work, TONE_CLOCKS, tone=(TONE_DBFS, frequency), seeds=seeds, noise_scale=noise_scale,
               log=log)
    if spectrum_csv is not None:
        power = spectrum.power_spectrum(spectrum.bit_levels(bits), window="hann")
        frequencies = np.arange(len(power)) * CLOCK_HZ / TONE_CLOCKS
        np.savetxt(spectrum_csv, np.column_stack([frequencies, power]), delimiter=",",
                   header="frequency_hz,power_fs2", comments="")
    # the tone is coherent, so hann leaks nothing beyond its lobe and takes fewer bins at dc than a wider window
    result = spectrum.sndr(spectrum.bit_levels(bits), OSR, tone_bin=bin_index, window="hann")
    log(f"tone bin {bin_index} ({frequency:.6g} Hz), amplitude {result['amplitude']:.6g} FS, "
        f"{result['noise_bins']} noise bins")
    return result["sndr_db"]


def long_tone_sndr(figures, work, seeds=None, noise_scale=1.0, log=print, clocks=LONG_TONE_CLOCKS):
    """SNDR of the same -6 dBFS tone over a record whose band starts by 1 Hz, and over the same record with the
    band started where the 65536-clock record starts it."""
    if clocks % TONE_CLOCKS:
        raise ModelError(f"a record of {clocks} clocks does not hold the {TONE_CLOCKS}-clock tone coherently")
    bin_index = tone_bin() * (clocks // TONE_CLOCKS)
    frequency = bin_index * CLOCK_HZ / clocks
    bits = run(figures, work, clocks, tone=(TONE_DBFS, frequency), seeds=seeds, noise_scale=noise_scale, log=log)
    levels = spectrum.bit_levels(bits)
    whole = spectrum.sndr(levels, OSR, tone_bin=bin_index, window="hann")
    short_start = spectrum.band_start_hz(TONE_CLOCKS, CLOCK_HZ, "hann")
    short = spectrum.sndr(levels, OSR, tone_bin=bin_index, window="hann",
                          first_bin=round(short_start * clocks / CLOCK_HZ))
    start = whole["first_bin"] * CLOCK_HZ / clocks
    if not start <= BAND_HZ[0]:
        raise ModelError(f"the band of a {clocks}-clock record starts at {start:.4g} Hz, above {BAND_HZ[0]:g} Hz")
    log(f"tone bin {bin_index} of {clocks} ({frequency:.6g} Hz), band from {start:.4g} Hz, "
        f"{whole['noise_bins']} noise bins")
    return {
        "sndr_1hz_db": whole["sndr_db"],
        "sndr_1hz_band_start_hz": start,
        "sndr_1hz_short_band_db": short["sndr_db"],
        "sndr_1hz_below_short_band_pct": 100.0 * (1.0 - short["noise_power"] / whole["noise_power"]),
    }


def inband_noise(figures, work, seeds=None, log=print):
    """In-band input-referred noise of the model at zero input, in uVrms.

    The loop's own in-band quantization noise is taken out by running the same seeds at twice the noise:
    with P(s) = q + s^2 n for the in-band power at noise scale s, n = (P(2) - P(1)) / 3.
    """
    checked = check_figures(figures)
    requested = math.sqrt(noise_sigmas(checked)["ktc_uvrms"] ** 2 + checked["folded_uvrms"] ** 2
                          + checked["inband_ota_uvrms"] ** 2)
    first_bin = round(BAND_HZ[0] * NOISE_CLOCKS / CLOCK_HZ)
    powers = {}
    for scale in (1.0, 2.0):
        bits = run(figures, work, NOISE_CLOCKS, seeds=seeds, noise_scale=scale, log=log)
        powers[scale] = spectrum.inband_rms(spectrum.bit_levels(bits), OSR, first_bin=first_bin) ** 2
    noise_power = (powers[2.0] - powers[1.0]) / 3.0
    quantization_power = powers[1.0] - noise_power
    if not noise_power > 0:
        raise ModelError("the in-band power does not grow with the noise")
    figures_out = {
        "model_noise_uvrms": math.sqrt(noise_power) * REFERENCE_V * 1e6,
        "model_total_uvrms": math.sqrt(powers[1.0]) * REFERENCE_V * 1e6,
        "model_quantization_uvrms": math.sqrt(max(quantization_power, 0.0)) * REFERENCE_V * 1e6,
        "requested_uvrms": requested,
    }
    for name, value in figures_out.items():
        log(f"{name} = {value:.6g}")
    return figures_out


def agreement_mean(figures, work, input_v=AGREE_INPUT_V, seeds=None, noise_scale=1.0, log=print):
    """Sinc2-weighted mean in full scale over the transistor run's window at a dc input."""
    clocks = SETTLING_CYCLES + WINDOW_CYCLES - RESET_CLOCKS
    bits = run(figures, work, clocks, dc=input_v / REFERENCE_V, seeds=seeds, noise_scale=noise_scale, log=log)
    window = bitstream.cycle_window(bits, SETTLING_CYCLES - RESET_CLOCKS, WINDOW_CYCLES)
    return bitstream.sinc2_mean(window)


def worst_error(means):
    """The level and error in % FS of the mean farthest from its dc input, from a dict of input to mean in FS."""
    if not means:
        raise ModelError("no dc levels to compare")
    errors = {}
    for level, mean in means.items():
        if not math.isfinite(level) or not math.isfinite(mean):
            raise ModelError(f"dc level {level!r} read {mean!r}, not a number")
        errors[level] = 100.0 * abs(mean - level)
    level = max(errors, key=errors.get)
    return level, errors[level]


def range_means(figures, work, inputs=RANGE_INPUTS_FS, seeds=None, log=print):
    """Sinc2-weighted means of the model with its noise at dc inputs in FS, each after its settling clocks."""
    means = {}
    for level in inputs:
        bits = run(figures, work, RANGE_SETTLING_CLOCKS + RANGE_CLOCKS, dc=level, seeds=seeds, log=log)
        means[level] = bitstream.sinc2_mean(bitstream.cycle_window(bits, RANGE_SETTLING_CLOCKS, RANGE_CLOCKS))
        log(f"dc {level:+.3g} FS reads {means[level]:.6g} FS")
    return means


def reference_units(values_v):
    """Differential volts in reference units, where one unit is the 0.3 V differential reference."""
    return np.asarray(values_v, dtype=float) / REFERENCE_V


def transistor_decisions(bits, x1, x2, count, reset_clocks=RESET_CLOCKS, tie_units=TIE_UNITS):
    """The transistors' decisions and states from the first decision after rst, lined up with the model's clocks.

    bits, x1 and x2 are read at the rise of every clk after enable, x1 and x2 in reference units. The state read at
    the rise of cycle n is the end of p2 of cycle n - 1. The comparator decides on it in p1 of cycle n, and the bs
    latch takes that decision in p2, so it is read at the rise of cycle n + 1. Model clock m decides on the state of
    cycle m + reset_clocks - 1, and its decision is read at cycle m + reset_clocks. The first decision must be the
    tie at x2 = 0 that rst leaves, and every later one must follow the sign of x2 wherever x2 is clear of zero.
    """
    bits, x1, x2 = (np.asarray(values) for values in (bits, x1, x2))
    if not len(bits) == len(x1) == len(x2):
        raise ModelError("the transistors' bits and states differ in length")
    if isinstance(count, bool) or not isinstance(count, (int, np.integer)) or count < 2:
        raise ModelError(f"cycle count {count!r} is not an integer of 2 or more")
    if len(bits) < reset_clocks + count:
        raise ModelError(f"the run has {len(bits)} cycles after enable, {reset_clocks + count} are needed")
    if not np.all((bits == 0) | (bits == 1)):
        raise ModelError("a transistor bit is neither 0 nor 1")
    decisions = bits[reset_clocks:reset_clocks + count].astype(int)
    first = reset_clocks - 1
    states = {"x1": x1[first:first + count].astype(float), "x2": x2[first:first + count].astype(float)}
    for name, values in states.items():
        if not np.all(np.isfinite(values)):
            raise ModelError(f"a transistor {name} sample is not finite")
    if abs(states["x2"][0]) > tie_units or abs(states["x1"][0]) > tie_units:
        raise ModelError(f"x1 and x2 read {states['x1'][0]:.4g} and {states['x2'][0]:.4g} units at cycle {first}, "
                         f"where rst leaves the tie at zero")
    if abs(states["x1"][1]) <= tie_units:
        raise ModelError(f"x1 is still at zero a cycle after the first decision, so rst ended later than "
                         f"cycle {first}")
    clear = np.abs(states["x2"]) > tie_units
    wrong = np.flatnonzero(clear & (decisions != (states["x2"] >= 0)))
    if len(wrong):
        m = int(wrong[0])
        raise ModelError(f"the transistors decided {decisions[m]} on x2 = {states['x2'][m]:.4g} units at cycle "
                         f"{m + first}, so bits and states are not lined up")
    return decisions, states


def compare_states(model_bits, model_states, transistor_bits, transistor_states):
    """Per-cycle comparison from the decision after the first, which both sides share.

    Bits are the decisions of each clock and states the x1 and x2 on which they were taken, in reference units.
    The states are compared over the cycles whose decisions followed matched decisions alone, up to and including
    the first state on which the two differ, and the RMS of each state over the whole window.
    """
    model_bits, transistor_bits = np.asarray(model_bits), np.asarray(transistor_bits)
    count = len(transistor_bits)
    if count < 2 or len(model_bits) != count:
        raise ModelError(f"{len(model_bits)} model decisions against {count} of the transistors")
    for side, states in (("model", model_states), ("transistor", transistor_states)):
        for name in ("x1", "x2"):
            values = np.asarray(states.get(name, ()), dtype=float)
            if values.shape != (count,) or not np.all(np.isfinite(values)):
                raise ModelError(f"the {side} {name} trace is missing, short or not finite")
    if model_bits[0] != transistor_bits[0]:
        raise ModelError("the model was not given the transistors' first decision")
    differ = np.flatnonzero(model_bits[1:] != transistor_bits[1:])
    matched = int(differ[0]) if len(differ) else count - 1
    last = matched + 1 if len(differ) else count - 1
    figures = {"matched_bits": float(matched)}
    for name in ("x1", "x2"):
        model_values = np.asarray(model_states[name], dtype=float)
        transistor_values = np.asarray(transistor_states[name], dtype=float)
        difference = model_values[1:last + 1] - transistor_values[1:last + 1]
        model_rms = float(np.sqrt(np.mean(model_values[1:] ** 2)))
        transistor_rms = float(np.sqrt(np.mean(transistor_values[1:] ** 2)))
        if not transistor_rms > 0:
            raise ModelError(f"the transistor {name} trace is zero over the window")
        figures[f"{name}_diff_max_units"] = float(np.abs(difference).max())
        figures[f"{name}_rms_model_units"] = model_rms
        figures[f"{name}_rms_transistor_units"] = transistor_rms
        figures[f"{name}_rms_diff_pct"] = 100.0 * abs(model_rms / transistor_rms - 1.0)
    return figures


def states_run(figures, work, transistor_bits, transistor_x1_v, transistor_x2_v, input_v=STATES_INPUT_V,
               count=STATES_CYCLES, log=print):
    """The model without noise against the transistors' per-cycle decisions and states at a dc input."""
    decisions, states = transistor_decisions(transistor_bits, reference_units(transistor_x1_v),
                                             reference_units(transistor_x2_v), count)
    bits, traces = run(figures, work, count, dc=input_v / REFERENCE_V, traces=True, noise_scale=0.0,
                       first_bit=int(decisions[0]), log=log)
    model_states = {name: reference_units(traces[name]) for name in ("x1", "x2")}
    return compare_states(bits, model_states, decisions, states), bits, model_states, decisions, states


def read_figures(path):
    path = Path(path)
    if not path.is_file():
        raise ModelError(f"{path}: no such figures file")
    try:
        figures = json.loads(path.read_text())
    except json.JSONDecodeError as error:
        raise ModelError(f"{path}: {error}") from None
    return check_figures(figures)


def main(argv=None):
    parser = argparse.ArgumentParser(description="real-number model of the modulator")
    parser.add_argument("command", choices=["tone", "noise", "agree"])
    parser.add_argument("--figures", required=True, help="JSON file of block figures")
    parser.add_argument("--work", required=True, help="folder for the build and the run")
    parser.add_argument("--seeds", type=int, nargs=4, metavar=SEED_NAMES,
                        default=[DEFAULT_SEEDS[name] for name in SEED_NAMES])
    args = parser.parse_args(argv)
    seeds = dict(zip(SEED_NAMES, args.seeds))
    try:
        figures = read_figures(args.figures)
        if args.command == "tone":
            print(f"sndr_db = {tone_sndr(figures, args.work, seeds):.6g}")
        elif args.command == "noise":
            inband_noise(figures, args.work, seeds)
        else:
            mean = agreement_mean(figures, args.work, seeds=seeds)
            print(f"model_mean_fs = {mean:.6g}")
            print(f"model_error_pct_fs = {(mean - AGREE_INPUT_V / REFERENCE_V) * 100.0:.6g}")
    except MeasurementError as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
