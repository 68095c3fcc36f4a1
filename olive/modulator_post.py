import argparse
import os
import sys
from pathlib import Path

import numpy as np

from olive import bitstream, sinc3_dc
from olive.waves import (MeasurementError, check_time, crossings, logic_threshold, print_figures, read_wrdata,
                         sample, swing)

FULL_SCALE_V = 0.3
MODULATOR_DATA = "modulator.txt"
SUPPLY_DATA = "supply.txt"
BITSTREAM_COLUMNS = ["time", "clk", "en", "bs", "rst"]
CM_START_COLUMNS = ["time", "clk", "en", "p1", "p2", "rst", "x1p", "x1n", "x2p", "x2n",
                    "vcmo", "gp", "gn", "tail", "vdd"]
SUPPLY_COLUMNS = ["time", "clk", "en", "idd", "iddd", "rst"]

SETTLING_CYCLES = 32
DC_CYCLES = 256
TRANSFER_LEVELS_V = (0.0, 0.2, -0.2)
TRANSFER_HOLD_CYCLES = 160
TRANSFER_CYCLES = 128
# a 64-cycle sinc2 window resolves a dc input to 1.4 mV at worst in the ideal loop (0.27 mV at 128), against
# the 6 mV limit, and saves 640 clocks over the ten mismatch runs
OFFSET_CYCLES = 64
CM_FIRST_CYCLE = 20
CM_LAST_CYCLE = 40
SUPPLY_CYCLES = 64


def run_folder():
    return Path(os.environ.get("SIGNOFF_DIR") or ".")


def single_reset(waves):
    """Time at which rst falls after enable, once; a second reset would restart the loop unseen."""
    time = waves["time"]
    threshold = logic_threshold(waves["rst"], "rst", swing(waves["clk"]))
    starts = bitstream.cycle_starts(time, waves["clk"], waves["en"])
    falls = crossings(time, waves["rst"], threshold, rising=False)
    falls = falls[falls > starts[0]]
    if len(falls) == 0:
        raise MeasurementError("rst never falls after enable")
    rises = crossings(time, waves["rst"], threshold, rising=True)
    rises = rises[rises > falls[0]]
    if len(rises):
        raise MeasurementError(f"rst rises again at {rises[0]:.6g} s after it fell at {falls[0]:.6g} s")
    return falls[0]


def window_mean(waves, first, count):
    bits = bitstream.cycle_bits(waves["time"], waves["clk"], waves["en"], waves["bs"])
    return bitstream.sinc2_mean(bitstream.cycle_window(bits, first, count))


def dc(waves, vin):
    single_reset(waves)
    mean = window_mean(waves, SETTLING_CYCLES, DC_CYCLES)
    expected = vin / FULL_SCALE_V
    return {"mean_fs": mean, "input_fs": expected, "error_pct_fs": 100.0 * abs(mean - expected)}


def dc_words(waves, vin, folder, binary=None):
    """The run's bitstream through the decimator's RTL, built once in the run folder unless a binary is given."""
    work = Path(folder) / sinc3_dc.BUILD_FOLDER
    if binary is None:
        binary = sinc3_dc.build(work)
    figures = sinc3_dc.words(waves, vin / FULL_SCALE_V, binary, work)
    figures.update(sinc3_dc.bs_margins(waves))
    return figures


def transfer(waves):
    single_reset(waves)
    figures = {}
    errors = []
    for index, level in enumerate(TRANSFER_LEVELS_V):
        first = TRANSFER_HOLD_CYCLES * index + SETTLING_CYCLES
        mean = window_mean(waves, first, TRANSFER_CYCLES)
        figures[f"mean_fs_{index}"] = mean
        errors.append(100.0 * abs(mean - level / FULL_SCALE_V))
    figures["error_pct_fs"] = max(errors)
    return figures


def offset(waves):
    single_reset(waves)
    mean = window_mean(waves, SETTLING_CYCLES, OFFSET_CYCLES)
    return {"mean_fs": mean, "offset_mv": 1000.0 * FULL_SCALE_V * abs(mean)}


def phase_ends(waves, starts, name, clock_swing):
    time = waves["time"]
    threshold = logic_threshold(waves[name], name, clock_swing)
    ends = crossings(time, waves[name], threshold, rising=False)
    found = []
    for cycle in range(CM_FIRST_CYCLE, CM_LAST_CYCLE + 1):
        stop = starts[cycle + 1] if cycle + 1 < len(starts) else np.inf
        inside = ends[(ends >= starts[cycle]) & (ends < stop)]
        if len(inside) == 0 and np.isinf(stop):
            raise MeasurementError(f"the data ends at {time[-1]:.6g} s, before {name} ends in cycle {cycle}")
        if len(inside) == 0:
            raise MeasurementError(f"{name} never falls in cycle {cycle}")
        found.extend(inside)
    return np.array(found)


def cm_start(waves):
    time = waves["time"]
    clock_swing = swing(waves["clk"])
    starts = bitstream.cycle_starts(time, waves["clk"], waves["en"])
    if len(starts) <= CM_LAST_CYCLE:
        raise MeasurementError(f"the run has {len(starts)} cycles after enable, cycle {CM_LAST_CYCLE} never starts")

    # common mode at every phase end
    ends = np.concatenate([phase_ends(waves, starts, name, clock_swing) for name in ("p1", "p2")])
    target = sample(time, waves["vcmo"], ends)
    first = (sample(time, waves["x1p"], ends) + sample(time, waves["x1n"], ends)) / 2 - target
    second = (sample(time, waves["x2p"], ends) + sample(time, waves["x2n"], ends)) / 2 - target
    figures = {
        "cm_error_mv": 1000.0 * max(np.abs(first).max(), np.abs(second).max()),
        "x1_cm_error_mv": 1000.0 * np.abs(first).max(),
        "x2_cm_error_mv": 1000.0 * np.abs(second).max(),
    }

    # summing nodes and tail after reset
    reset_fall = single_reset(waves)
    p2_threshold = logic_threshold(waves["p2"], "p2", clock_swing)
    p2_ends = crossings(time, waves["p2"], p2_threshold, rising=False)
    p2_ends = p2_ends[p2_ends > reset_fall]
    if len(p2_ends) == 0:
        raise MeasurementError(f"p2 never ends after rst falls at {reset_fall:.6g} s")
    at = p2_ends[:1]
    summing = (sample(time, waves["gp"], at) + sample(time, waves["gn"], at)) / 2
    headroom = sample(time, waves["vdd"], at) - sample(time, waves["tail"], at)
    figures["summing_cm_v"] = float(summing[0])
    figures["tail_headroom_v"] = float(headroom[0])
    return figures


def time_average(time, values, start, stop):
    """Mean over time of a waveform with uneven steps, between two interpolated ends."""
    time = check_time(time)
    values = np.asarray(values, dtype=float)
    if not time[0] <= start < stop <= time[-1]:
        raise MeasurementError(f"no data over {start:.6g} to {stop:.6g} s")
    inside = (time > start) & (time < stop)
    points = np.concatenate([[start], time[inside], [stop]])
    samples = np.concatenate([[np.interp(start, time, values)], values[inside], [np.interp(stop, time, values)]])
    return float(np.trapezoid(samples, points) / (stop - start))


def supply(waves):
    single_reset(waves)
    time = waves["time"]
    starts = bitstream.cycle_starts(time, waves["clk"], waves["en"])
    last = SETTLING_CYCLES + SUPPLY_CYCLES
    if len(starts) <= last:
        raise MeasurementError(f"the run has {len(starts)} cycles after enable, cycle {last} never starts")
    start, stop = starts[SETTLING_CYCLES], starts[last]
    analog = time_average(time, waves["idd"], start, stop)
    digital = time_average(time, waves["iddd"], start, stop)
    for name, current in (("vdd", analog), ("vddd", digital), ("all supplies", analog + digital)):
        if current < 0:
            raise MeasurementError(f"the mean current from {name} is negative ({current * 1e6:.6g} uA)")
    return {"idd_ua": 1e6 * (analog + digital), "idd_analog_ua": 1e6 * analog, "idd_digital_ua": 1e6 * digital}


def measure(mode, vin=None, folder=None, decimator=None):
    """Figures of one mode. For dc, decimator names a built sinc3 testbench, or False to leave the words out."""
    folder = run_folder() if folder is None else Path(folder)
    if mode == "dc":
        waves = read_wrdata(folder / MODULATOR_DATA, BITSTREAM_COLUMNS)
        figures = dc(waves, vin)
        if decimator is not False:
            figures.update(dc_words(waves, vin, folder, decimator))
        return figures
    if mode == "transfer":
        return transfer(read_wrdata(folder / MODULATOR_DATA, BITSTREAM_COLUMNS))
    if mode == "offset":
        return offset(read_wrdata(folder / MODULATOR_DATA, BITSTREAM_COLUMNS))
    if mode == "cm_start":
        return cm_start(read_wrdata(folder / MODULATOR_DATA, CM_START_COLUMNS))
    if mode == "supply":
        return supply(read_wrdata(folder / SUPPLY_DATA, SUPPLY_COLUMNS))
    raise MeasurementError(f"no measurement named {mode!r}")


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m olive.modulator_post",
                                     description="figures of a modulator run from its data file")
    modes = parser.add_subparsers(dest="mode", required=True)
    dc_parser = modes.add_parser("dc", help="sinc2-weighted mean and the decimator's words against a DC input")
    dc_parser.add_argument("vin", type=float, help="differential input in V")
    for mode in ("transfer", "offset", "cm_start", "supply"):
        modes.add_parser(mode)
    args = parser.parse_args(argv)

    try:
        figures = measure(args.mode, getattr(args, "vin", None))
    except MeasurementError as error:
        print(f"modulator_post {args.mode}: {error}", file=sys.stderr)
        return 1
    print_figures(figures)
    return 0


if __name__ == "__main__":
    sys.exit(main())
