import os
import sys
from collections import Counter
from pathlib import Path

import numpy as np

from olive.netlist import read_subcircuits
from olive.switch_post import check_run_log
from olive.waves import MeasurementError, read_wrdata

PERIOD = 3.90625e-6
LOW_THRESHOLD = 0.1
MID_THRESHOLD = 0.5
MIN_CYCLES = 3
MOSFET_MODELS = ("sg13_lv_nmos", "sg13_lv_pmos", "sg13_hv_nmos", "sg13_hv_pmos")

SIGNALS = ["v(vddd)", "v(clk)", "v(en)", "v(p1)", "v(p1d)", "v(p1db)", "v(p2)", "v(p2d)", "v(p2db)",
           "v(selp)", "v(seln)", "v(rst)", "v(ens)", "v(v)", "v(bs)"]
RESET_SIGNALS = ["v(vddd)", "v(clk)", "v(en)", "v(rst)"]
# clocks after the end of the count that the reset deck must cover
MIN_CLOCKS_AFTER_COUNT = 40
SLEW_SIGNALS = ["v(p1)", "v(p1d)", "v(p1db)", "v(p2)", "v(p2d)", "v(p2db)", "v(selp)", "v(seln)"]


def crossings(time, wave, level, rising):
    """Interpolated times at which wave passes level in one direction."""
    time = np.asarray(time, dtype=float)
    above = np.asarray(wave, dtype=float) >= level
    if rising:
        index = np.where(~above[:-1] & above[1:])[0]
    else:
        index = np.where(above[:-1] & ~above[1:])[0]
    t0, t1 = time[index], time[index + 1]
    w0, w1 = wave[index], wave[index + 1]
    return t0 + (t1 - t0) * (level - w0) / (w1 - w0)


def one_crossing(time, wave, level, rising, what):
    found = crossings(time, wave, level, rising)
    if found.size != 1:
        raise MeasurementError(f"{what}: {found.size} {'rising' if rising else 'falling'} edges, one expected")
    return float(found[0])


def gaps(first_falls, second_rises, first_rises, what):
    """Time from each fall of one phase to the rise of the other within the same low interval.

    A rise of the other phase that comes before the fall gives a negative gap (an overlap)."""
    result = []
    for fall in first_falls:
        before = first_rises[first_rises < fall]
        after = first_rises[first_rises > fall]
        start = before[-1] if before.size else -np.inf
        stop = after[0] if after.size else np.inf
        inside = second_rises[(second_rises > start) & (second_rises < stop)]
        if inside.size != 1:
            raise MeasurementError(f"{what}: {inside.size} edges of the other phase near {fall * 1e6:.3f} us")
        result.append(inside[0] - fall)
    if len(result) < MIN_CYCLES:
        raise MeasurementError(f"{what}: {len(result)} cycles, at least {MIN_CYCLES} needed")
    return np.array(result)


def delays(reference, delayed, what, window=PERIOD / 4):
    """Time from each edge of reference to the nearest like edge of delayed."""
    result = []
    for edge in reference:
        near = delayed[np.abs(delayed - edge) < window]
        if near.size != 1:
            raise MeasurementError(f"{what}: {near.size} delayed edges near {edge * 1e6:.3f} us")
        result.append(near[0] - edge)
    if len(result) < MIN_CYCLES:
        raise MeasurementError(f"{what}: {len(result)} cycles, at least {MIN_CYCLES} needed")
    return np.array(result)


def transition_times(time, wave, supply, start):
    """10 to 90 percent transition times of every edge after start."""
    low, high = 0.1 * supply, 0.9 * supply
    result = []
    for rising in (True, False):
        first = crossings(time, wave, low if rising else high, rising)
        last = crossings(time, wave, high if rising else low, rising)
        for edge in first[first > start]:
            later = last[last > edge]
            if later.size == 0:
                raise MeasurementError(f"an edge at {edge * 1e6:.3f} us does not finish")
            result.append(later[0] - edge)
    if not result:
        raise MeasurementError("no edges to time")
    return np.array(result)


def clock_edges_until(clock_rises, start, stop):
    return int(np.count_nonzero((clock_rises > start) & (clock_rises <= stop)))


def bitstream_errors(time, clock_rises, p1_rises, p1_falls, decision, bitstream, level, after):
    """Clocks at which bs at the rising clk edge differs from the decision of the p1 before it.

    The decision is v at the fall of each p1 that rose after a given time, and bs is read at the next
    rising clk edge, where the decimator samples it.
    """
    errors = compared = 0
    seen = set()
    for fall in p1_falls:
        rises = p1_rises[p1_rises < fall]
        if rises.size == 0 or rises[-1] <= after:
            continue
        later = clock_rises[clock_rises > fall]
        if later.size == 0:
            continue
        wanted = bool(np.interp(fall, time, decision) > level)
        seen.add(wanted)
        errors += int(bool(np.interp(later[0], time, bitstream) > level) != wanted)
        compared += 1
    if compared < MIN_CYCLES:
        raise MeasurementError(f"bs compared at {compared} clocks, at least {MIN_CYCLES} needed")
    if len(seen) < 2:
        raise MeasurementError("v took one value in every clock, so bs cannot be told from a slip")
    return errors


def measure(columns):
    time = columns["time"]
    supply = float(np.median(columns["v(vddd)"]))
    if supply < 0.5:
        raise MeasurementError(f"supply of {supply:.3f} V")
    low, mid = LOW_THRESHOLD * supply, MID_THRESHOLD * supply

    enable = one_crossing(time, columns["v(en)"], mid, True, "en")
    synchronised = one_crossing(time, columns["v(ens)"], mid, True, "ens")
    reset_end = one_crossing(time, columns["v(rst)"], mid, False, "rst")
    clock_rises = crossings(time, columns["v(clk)"], mid, True)
    if not enable < synchronised < reset_end:
        raise MeasurementError("en, ens and the end of rst are out of order")

    # edges in the last quarter period are left out, since the run may end before the next phase
    def edges(name, level, rising):
        found = crossings(time, columns[name], level, rising)
        return found[(found > synchronised) & (found < time[-1] - PERIOD / 4)]

    p1_falls, p1_rises = edges("v(p1)", low, False), edges("v(p1)", low, True)
    p2_falls, p2_rises = edges("v(p2)", low, False), edges("v(p2)", low, True)
    p1_p2 = gaps(p1_falls, p2_rises, p1_rises, "p1 fall to p2 rise")
    p2_p1 = gaps(p2_falls, p1_rises, p2_rises, "p2 fall to p1 rise")

    p1d_delay = delays(edges("v(p1)", mid, False), edges("v(p1d)", mid, False), "p1d after p1")
    p2d_delay = delays(edges("v(p2)", mid, False), edges("v(p2d)", mid, False), "p2d after p2")

    for name in ("v(selp)", "v(seln)"):
        if not np.any(edges(name, mid, True) > reset_end):
            raise MeasurementError(f"{name} never rises after rst")

    slew = {name: float(transition_times(time, columns[name], supply, synchronised).max()) for name in SLEW_SIGNALS}
    bs_errors = bitstream_errors(time, clock_rises[clock_rises < time[-1] - PERIOD / 4],
                                 crossings(time, columns["v(p1)"], mid, True), edges("v(p1)", mid, False),
                                 columns["v(v)"], columns["v(bs)"], mid, reset_end)
    return {
        "supply": supply,
        "p1_to_p2": float(p1_p2.min()),
        "p2_to_p1": float(p2_p1.min()),
        "nonoverlap": float(min(p1_p2.min(), p2_p1.min())),
        "p1d_delay": float(p1d_delay.min()),
        "p2d_delay": float(p2d_delay.min()),
        "ens_clocks": clock_edges_until(clock_rises, enable, synchronised),
        "rst_clocks": clock_edges_until(clock_rises, enable, reset_end),
        "slew": slew,
        "bs_errors": bs_errors,
    }


def reset_rises(columns):
    """Rises of rst after the count has ended, and the clocks that the record covers after it."""
    time = columns["time"]
    supply = float(np.median(columns["v(vddd)"]))
    if supply < 0.5:
        raise MeasurementError(f"supply of {supply:.3f} V")
    mid = MID_THRESHOLD * supply
    enable = one_crossing(time, columns["v(en)"], mid, True, "en")
    falls = crossings(time, columns["v(rst)"], mid, False)
    falls = falls[falls > enable]
    if falls.size == 0:
        raise MeasurementError("rst never falls after en")
    clock_rises = crossings(time, columns["v(clk)"], mid, True)
    after = int(np.count_nonzero(clock_rises > falls[0]))
    if after < MIN_CLOCKS_AFTER_COUNT:
        raise MeasurementError(f"the record ends {after} clocks after the count, {MIN_CLOCKS_AFTER_COUNT} needed")
    rises = crossings(time, columns["v(rst)"], mid, True)
    return {"rst_rises": int(np.count_nonzero(rises > falls[0])), "clocks_after_count": after,
            "rst_clocks": clock_edges_until(clock_rises, enable, falls[0]), "count_end": float(falls[0])}


def count_mosfets(cells, name, seen=()):
    """MOSFETs in a cell, by the subcircuit they sit in (the cell itself for its own devices)."""
    name = name.lower()
    if name not in cells:
        raise MeasurementError(f"no subcircuit {name}")
    if name in seen:
        raise MeasurementError(f"{name} contains itself")
    counts = Counter()
    for child in cells[name]:
        if child in MOSFET_MODELS:
            counts[name] += 1
        elif child in cells:
            counts[child] += sum(count_mosfets(cells, child, seen + (name,)).values())
        elif not child.startswith(("cap_", "cparasitic", "rppd", "rhigh", "rsil")):
            raise MeasurementError(f"{name}: unknown subcircuit {child}")
    return counts


def reset_main(directory):
    try:
        check_run_log(directory)
        figures = reset_rises(read_wrdata(directory / "reset.txt", ["time"] + RESET_SIGNALS))
    except MeasurementError as error:
        print(f"clock_post reset: {error}", file=sys.stderr)
        return 1
    print(f"count ended at {figures['count_end'] * 1e6:.3f} us")
    print(f"clocks_after_count = {figures['clocks_after_count']}")
    print(f"rst_clocks = {figures['rst_clocks']}")
    print(f"rst_rises = {figures['rst_rises']}")
    return 0


def main(argv=()):
    argv = list(argv)
    directory = Path(os.environ.get("SIGNOFF_DIR", "."))
    if argv == ["reset"]:
        return reset_main(directory)
    if argv:
        print(f"clock_post: unknown arguments {' '.join(argv)}", file=sys.stderr)
        return 1
    try:
        check_run_log(directory)
        columns = read_wrdata(directory / "clock_timing.txt", ["time"] + SIGNALS)
        figures = measure(columns)
        netlist = directory / "cells.spice"
        if not netlist.is_file():
            raise MeasurementError(f"{netlist}: no such netlist")
        counts = count_mosfets(read_subcircuits([netlist.read_text()]), "clkgen")
    except MeasurementError as error:
        print(f"clock_post: {error}", file=sys.stderr)
        return 1
    print(f"nonoverlap at {LOW_THRESHOLD:.0%} of vddd, p1 fall to p2 rise {figures['p1_to_p2'] * 1e9:.2f} ns, "
          f"p2 fall to p1 rise {figures['p2_to_p1'] * 1e9:.2f} ns")
    print(f"delays at {MID_THRESHOLD:.0%} of vddd")
    for name, value in figures["slew"].items():
        print(f"slowest 10 to 90 percent edge of {name[2:-1]} {value * 1e9:.2f} ns")
    print("clkgen mosfets by cell " + ", ".join(f"{cell} {count}" for cell, count in sorted(counts.items())))
    print(f"ens_clocks = {figures['ens_clocks']}")
    print(f"nonoverlap_ns = {figures['nonoverlap'] * 1e9:.3f}")
    print(f"p1d_delay_ns = {figures['p1d_delay'] * 1e9:.3f}")
    print(f"p2d_delay_ns = {figures['p2d_delay'] * 1e9:.3f}")
    print(f"rst_clocks = {figures['rst_clocks']}")
    print(f"bs_errors = {figures['bs_errors']}")
    print(f"slew_max_ns = {max(figures['slew'].values()) * 1e9:.3f}")
    print(f"clkgen_mosfets = {sum(counts.values())}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
