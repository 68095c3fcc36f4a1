import math
import re
from pathlib import Path

import numpy as np

from olive.waves import MeasurementError

BOLTZMANN = 1.380649e-23
KTC_KELVIN = 358.15
OSR = 128
CLOCK_HZ = 256e3
BAND_HZ = (1.0, 1e3)
# flat part of the noise gain and of the feedback divider, and how flat the divider must be there
REFERENCE_HZ = 1e4
FLAT_HZ = (1e3, 1e5)
FLAT_TOLERANCE = 0.01
# the sweep must end where the folded density is this far under its peak
TAIL_FRACTION = 0.01
CMIM_EDGE_F_PER_M = 40e-18 / 1e-6


def ktc_uvrms(cs1_farad, osr=OSR, kelvin=KTC_KELVIN):
    """Differential kT/C noise of the first sampling capacitor, both phases and both sides, in band."""
    if not cs1_farad > 0:
        raise MeasurementError(f"sampling capacitance {cs1_farad!r} is not positive")
    return math.sqrt(4.0 * BOLTZMANN * kelvin / (cs1_farad * osr)) * 1e6


def density_sweep(frequency, density_v2):
    """A noise sweep as rising frequencies and finite, non-negative densities."""
    frequency = np.asarray(frequency, dtype=float)
    density_v2 = np.asarray(density_v2, dtype=float)
    if frequency.ndim != 1 or frequency.shape != density_v2.shape or len(frequency) < 4:
        raise MeasurementError("a noise sweep needs at least 4 points of frequency and density")
    if not np.all(np.isfinite(frequency)) or not np.all(np.isfinite(density_v2)):
        raise MeasurementError("a noise sweep holds values that are not finite")
    if not frequency[0] > 0 or np.any(np.diff(frequency) <= 0):
        raise MeasurementError("the noise sweep's frequencies do not rise from above 0 Hz")
    if np.any(density_v2 < 0):
        raise MeasurementError("a noise density is negative")
    return frequency, density_v2


def power_law_integral(frequency, density_v2, low):
    """Integral of a density from low to the sweep's end, each step taken as a power law between its points."""
    frequency, density_v2 = density_sweep(frequency, density_v2)
    if not frequency[0] <= low < frequency[-1]:
        raise MeasurementError(f"noise sweep {frequency[0]:g} to {frequency[-1]:g} Hz does not reach above {low:g} Hz")
    points = np.r_[low, frequency[frequency > low]]
    values = np.exp(np.interp(np.log(points), np.log(frequency), np.log(np.maximum(density_v2, 1e-300))))
    total = 0.0
    for f0, f1, s0, s1 in zip(points[:-1], points[1:], values[:-1], values[1:]):
        ratio = f1 / f0
        slope = math.log(s1 / s0) / math.log(ratio)
        if abs(slope + 1.0) < 1e-9:
            total += s0 * f0 * math.log(ratio)
        else:
            total += s0 * f0 * (ratio ** (slope + 1.0) - 1.0) / (slope + 1.0)
    return total


def folded_uvrms(frequency, density_v2, clock_hz=CLOCK_HZ, osr=OSR):
    """Noise above half the clock rate, aliased into the band by the sampling, in uVrms.

    density_v2 is the sampled node's density in V^2/Hz, so it carries the closed-loop response. Every stretch of
    the clock rate above fs/2 folds onto the first Nyquist band, of which the signal band is 1 / osr.
    """
    frequency, density_v2 = density_sweep(frequency, density_v2)
    above = frequency >= clock_hz / 2.0
    if not np.any(above) or not frequency[0] <= clock_hz / 2.0:
        raise MeasurementError(f"noise sweep {frequency[0]:g} to {frequency[-1]:g} Hz does not reach above "
                               f"half the clock rate")
    peak = float(np.max(density_v2[above]))
    if not peak > 0:
        raise MeasurementError("no noise above half the clock rate")
    if not density_v2[-1] <= peak * TAIL_FRACTION:
        raise MeasurementError(f"the density at {frequency[-1]:g} Hz is still {density_v2[-1] / peak:.2g} of its "
                               f"peak above fs/2, so the sweep ends before the closed loop has rolled it off")
    return math.sqrt(power_law_integral(frequency, density_v2, clock_hz / 2.0) / osr) * 1e6


def inband_uvrms(frequency, density_v2, band=BAND_HZ):
    """Integral of a density in V^2/Hz over the band, trapezoidal on the simulated points."""
    frequency = np.asarray(frequency, dtype=float)
    density_v2 = np.asarray(density_v2, dtype=float)
    if frequency[0] > band[0] * 1.0001 or frequency[-1] < band[1] * 0.9999:
        raise MeasurementError(f"noise sweep {frequency[0]:g} to {frequency[-1]:g} Hz does not cover the band")
    inside = (frequency >= band[0] * 0.9999) & (frequency <= band[1] * 1.0001)
    return math.sqrt(np.trapezoid(density_v2[inside], frequency[inside])) * 1e6


FIT_HZ = (30.0, 1e4)


def flicker_fit(frequency, density_v2, window=FIT_HZ):
    """Least-squares b / f + c to a density between the window's ends, weighted by its size, as (b, c)."""
    frequency = np.asarray(frequency, dtype=float)
    density_v2 = np.asarray(density_v2, dtype=float)
    inside = (frequency >= window[0]) & (frequency <= window[1])
    if np.count_nonzero(inside) < 4:
        raise MeasurementError(f"fewer than 4 noise points between {window[0]:g} and {window[1]:g} Hz")
    f, s = frequency[inside], density_v2[inside]
    basis = np.stack([1.0 / f, np.ones_like(f)], axis=1) / s[:, None]
    (flicker, floor), *_ = np.linalg.lstsq(basis, np.ones_like(f), rcond=None)
    if not flicker > 0:
        raise MeasurementError("the fitted flicker term is not positive")
    return float(flicker), float(max(floor, 0.0))


def closed_loop_bandwidth(frequency, gain):
    """-3 dB frequency of the noise gain, against its value at the reference frequency."""
    gain = np.abs(np.asarray(gain, dtype=float))
    reference_index = int(np.searchsorted(frequency, REFERENCE_HZ))
    reference = gain[reference_index]
    below = np.nonzero(gain[reference_index:] < reference / math.sqrt(2.0))[0]
    if len(below) == 0:
        raise MeasurementError("the noise gain never falls 3 dB")
    k = reference_index + int(below[0]) - 1
    y0, y1 = gain[k], gain[k + 1]
    target = reference / math.sqrt(2.0)
    x0, x1 = math.log10(frequency[k]), math.log10(frequency[k + 1])
    return 10.0 ** (x0 + (target - y0) * (x1 - x0) / (y1 - y0))


def value_at(frequency, values, at=REFERENCE_HZ):
    """A response's value at one frequency, interpolated on log frequency."""
    frequency = np.asarray(frequency, dtype=float)
    if not frequency[0] <= at <= frequency[-1]:
        raise MeasurementError(f"the sweep {frequency[0]:g} to {frequency[-1]:g} Hz does not reach {at:g} Hz")
    return float(np.interp(math.log(at), np.log(frequency), np.asarray(values, dtype=float)))


def pair_capacitance(gain, divider, ci1_farad):
    """Capacitance that one side's input device adds at the summing node, in farads.

    gain is that of a source in series with the gate, (Ci1 + Cs1 + Cx) / Ci1, which leaves out the gate's own
    capacitance, and divider is the summing node over the output for a source inside the ota,
    Ci1 / (Ci1 + Cs1 + Cx + Cp), which takes it in, so Cp = Ci1 (1 / divider - gain).
    """
    if not gain > 0 or not divider > 0 or not ci1_farad > 0:
        raise MeasurementError(f"gain {gain!r}, divider {divider!r} and Ci1 {ci1_farad!r} must be positive")
    return ci1_farad * (1.0 / divider - gain)


def cap_factor(deck_text, kit_models):
    """Area factor of cap_cmim at the deck's corner, read from the kit's cornerCAP.lib section it loads."""
    match = re.search(r"^\.lib\s+(\S*cornerCAP\.lib)\s+(\w+)", deck_text, re.M)
    if not match:
        raise MeasurementError("the deck loads no cornerCAP.lib section")
    path = Path(match[1]) if Path(match[1]).is_file() else Path(kit_models) / "cornerCAP.lib"
    if not path.is_file():
        raise MeasurementError(f"{path}: no such kit file")
    section = re.search(rf"^\.LIB\s+{match[2]}\s*$(.*?)^\.ENDL", path.read_text(), re.M | re.S | re.I)
    if not section:
        raise MeasurementError(f"{path}: no section {match[2]}")
    area = re.search(r"cap_carea\s*=\s*([0-9.eE+*-]+)", section[1])
    if not area:
        raise MeasurementError(f"{path}: section {match[2]} sets no cap_carea")
    value = 1.0
    for factor in area[1].split("*"):
        value *= float(factor)
    return value / 1.5e-15


def caps1_side(netlist_text, plates, factor=1.0):
    """One side's capacitor of caps1 between two ports, from its cap_cmim units: 1.5 fF/um2 times the corner
    factor, plus edge."""
    body = re.search(r"^\.subckt\s+caps1\b.*?$(.*?)^\.ends", netlist_text, re.M | re.S | re.I)
    if not body:
        raise MeasurementError("no caps1 subcircuit in the netlist")
    total = 0.0
    units = 0
    for line in body[1].split("\n"):
        words = line.split()
        if len(words) >= 4 and words[0].lower().startswith("x") and tuple(words[1:3]) == plates and words[3] == "cap_cmim":
            sizes = dict(re.findall(r"(\w+)=([0-9.]+)u", line))
            if "w" not in sizes or "l" not in sizes:
                raise MeasurementError(f"cap_cmim without w and l: {line.strip()}")
            w, l = float(sizes["w"]) * 1e-6, float(sizes["l"]) * 1e-6
            total += factor * 1.5e-15 * (w * l) / 1e-12 + factor * CMIM_EDGE_F_PER_M * 2.0 * (w + l)
            units += 1
    if units == 0:
        raise MeasurementError(f"caps1 has no cap_cmim from {plates[0]} to {plates[1]}")
    return total


def cs1_from_netlist(netlist_text, factor=1.0):
    return caps1_side(netlist_text, ("tp", "bp"), factor)


def ci1_from_netlist(netlist_text, factor=1.0):
    return caps1_side(netlist_text, ("gp", "op"), factor)


MOS_MODELS = ("sg13_lv_nmos", "sg13_lv_pmos")


def output_devices(netlist_text, cell="ota1", outputs=("outp", "outn")):
    """Lower-case names of the devices of cell whose noise current enters an output: a mosfet with its drain or
    source there, any other device with a terminal there."""
    body = re.search(rf"^\.subckt\s+{cell}\b.*?$(.*?)^\.ends", netlist_text, re.M | re.S | re.I)
    if not body:
        raise MeasurementError(f"no {cell} subcircuit in the netlist")
    lines = []
    for line in body[1].split("\n"):
        if line.startswith("+") and lines:
            lines[-1] += " " + line[1:]
        elif line.strip() and not line.lstrip().startswith("*"):
            lines.append(line)
    found = set()
    devices = 0
    for line in lines:
        words = line.split("$")[0].split()
        if not words[0].lower().startswith("x"):
            continue
        devices += 1
        if len(words) > 5 and words[5] in MOS_MODELS:
            terminals = (words[1], words[3])
        else:
            plain = [word for word in words[1:] if "=" not in word]
            terminals = tuple(plain[:-1])
        if any(terminal.lower() in outputs for terminal in terminals):
            found.add(words[0].lower())
    if devices == 0 or not found:
        raise MeasurementError(f"{cell} has no device on {' or '.join(outputs)}")
    return found


LEAKAGE_SOURCES = ("_ibd", "_ibs", "_igd", "_igs", "_igig")
VECTOR_PREFIXES = ("onoise_", "inoise_", "frequency")


def join_source_names(header):
    """Vector names of an ngspice noise wrdata header.

    The poly resistor model names its sources with spaces (nr1_body thermal noise), so every word that starts
    no new vector is joined to the name before it.
    """
    names = []
    for word in header.split():
        if word.lower().startswith(VECTOR_PREFIXES) or not names:
            names.append(word)
        else:
            names[-1] += "_" + word
    seen = {}
    for index, name in enumerate(names):
        seen[name] = seen.get(name, 0) + 1
        if seen[name] > 1:
            names[index] = f"{name}_{seen[name]}"
    return names


def clean_density_file(source, target):
    """Copy a noise wrdata file with its header's names joined, and return the names."""
    source = Path(source)
    if not source.is_file():
        raise MeasurementError(f"{source}: no such data file")
    lines = source.read_text().split("\n")
    names = join_source_names(lines[0])
    if len(lines) < 2 or len(lines[1].split()) != len(names):
        raise MeasurementError(f"{source}: {len(names)} names in the header do not match the data")
    Path(target).write_text(" ".join(names) + "\n" + "\n".join(lines[1:]))
    return names


def source_columns(names):
    """Single noise sources, split into (leakage, others).

    A device's total shares its name with the start of its sources' names, so only names that start no other
    name are sources. Leakage shot noise is that of junction (ibd, ibs) and gate (igd, igs, igig) currents.
    """
    vectors = sorted(name for name in names if name.lower().startswith("onoise_") and name.lower() != "onoise_spectrum")
    totals = set()
    for name in vectors:
        for other in vectors:
            if other.startswith(name + "_") and not other[len(name) + 1:].isdigit():
                totals.add(name)
                break
    sources = [name for name in vectors if name not in totals]
    leakage = [name for name in sources if name.lower().rstrip("_0123456789").endswith(LEAKAGE_SOURCES)]
    return leakage, [name for name in sources if name not in leakage]


def ota_terms(frequency, summing_v2):
    """In-band and folded ota noise from a summing-node density in V^2/Hz, and the in-band law fitted to it.

    Below about 30 Hz the held summing nodes leak through the pair's gate conductance, so the in-band part is
    the b / f + c law fitted from 30 Hz to 10 kHz and carried down to 1 Hz.
    """
    frequency, summing_v2 = density_sweep(frequency, summing_v2)
    if frequency[0] > BAND_HZ[0] * 1.0001 or frequency[-1] < BAND_HZ[1] * 0.9999:
        raise MeasurementError(f"noise sweep {frequency[0]:g} to {frequency[-1]:g} Hz does not cover the band")
    flicker, floor = flicker_fit(frequency, summing_v2)
    low, high = BAND_HZ
    return {
        "inband_ota_uvrms": math.sqrt(flicker * math.log(high / low) + floor * (high - low)) * 1e6,
        "folded_uvrms": folded_uvrms(frequency, summing_v2),
        "flicker_1hz_uv_rthz": math.sqrt(flicker) * 1e6,
        "white_nv_rthz": math.sqrt(floor) * 1e9,
    }


def flat_divider(frequency, divider):
    """The divider at the reference frequency, refused unless it is positive everywhere and a ratio of
    capacitors under 1, flat over FLAT_HZ, where the pair's capacitance is read."""
    frequency = np.asarray(frequency, dtype=float)
    divider = np.abs(np.asarray(divider, dtype=float))
    if frequency.shape != divider.shape:
        raise MeasurementError("the densities and the divider are not taken at the same frequencies")
    if not np.all(np.isfinite(divider)) or np.any(divider <= 0):
        raise MeasurementError("the feedback divider must be positive and finite")
    value = value_at(frequency, divider)
    inside = (frequency >= FLAT_HZ[0]) & (frequency <= FLAT_HZ[1])
    if not value < 1:
        raise MeasurementError(f"the feedback divider at {REFERENCE_HZ:g} Hz is {value:.4g}, not under 1")
    spread = float(np.max(np.abs(divider[inside] / value - 1.0)))
    if not spread <= FLAT_TOLERANCE:
        raise MeasurementError(f"the feedback divider moves by {spread:.1%} between {FLAT_HZ[0]:g} and "
                               f"{FLAT_HZ[1]:g} Hz, so it is not a ratio of capacitors")
    return value


def estimate(frequency, input_density, output_density, divider, cs1_farad, ci1_farad, leakage_density=None,
             ota_density=None, output_stage=None):
    """The three terms and their root-sum-square, in uVrms, with the figures they were taken from.

    input_density and output_density are the total input- and output-referred densities in V/rtHz of the run
    whose input is a source in series with the gate, and divider is the summing node over the output for a source
    inside the ota, at the same frequencies. ota_density is the output density of the ota's own sources (the
    total when not given), leakage_density that of the leakage sources, printed apart.

    The output density over the noise gain with the pair's capacitance, 1 / divider, is the ota's input-referred
    density carried through the closed loop: its in-band part is the ota's in-band noise, and its part above fs/2
    is folded into the band. The divider is taken at every frequency, because below about 100 Hz the held
    summing nodes leak through the pair's gate conductance, and above a few MHz Cs1 is reached through the
    resistance of its switches.

    output_stage, when given, is (density, divider) of the sources whose current enters the ota's outputs, with
    the divider for a current into the outputs; ota_density then holds the other sources alone.
    """
    frequency = np.asarray(frequency, dtype=float)
    input_density = np.asarray(input_density, dtype=float)
    output_density = np.asarray(output_density, dtype=float)
    if not frequency.shape == input_density.shape == output_density.shape:
        raise MeasurementError("the densities are not taken at the same frequencies")
    if np.any(input_density <= 0) or np.any(output_density <= 0):
        raise MeasurementError("noise densities must be positive")
    divider_flat = flat_divider(frequency, divider)
    gain = output_density / input_density
    leakage_v2 = np.zeros_like(frequency) if leakage_density is None else np.asarray(leakage_density, dtype=float) ** 2
    ota_output_v2 = output_density ** 2 if ota_density is None else np.asarray(ota_density, dtype=float) ** 2
    if np.any(ota_output_v2 <= 0):
        raise MeasurementError("no ota noise left once leakage is taken apart")

    gain_flat = value_at(frequency, gain)
    terms = {"ktc_uvrms": ktc_uvrms(cs1_farad)}
    divider = np.abs(np.asarray(divider, dtype=float))
    summing_v2 = ota_output_v2 * divider ** 2
    if output_stage is not None:
        stage_density, stage_divider = (np.asarray(values, dtype=float) for values in output_stage)
        if stage_density.shape != frequency.shape or stage_divider.shape != frequency.shape:
            raise MeasurementError("the output stage's density and divider are not taken at the same frequencies")
        if not np.all(np.isfinite(stage_divider)) or np.any(stage_divider == 0):
            raise MeasurementError("the divider from the outputs must be finite and not zero")
        summing_v2 = summing_v2 + stage_density ** 2 * np.abs(stage_divider) ** 2
    found = ota_terms(frequency, summing_v2)
    terms["inband_ota_uvrms"] = found.pop("inband_ota_uvrms")
    terms["folded_uvrms"] = found.pop("folded_uvrms")
    terms["inband_uvrms"] = math.sqrt(sum(value ** 2 for value in terms.values()))
    terms.update(found)
    terms["held_leakage_uvrms"] = inband_uvrms(frequency, leakage_v2 * divider ** 2)
    terms["f_cl_mhz"] = closed_loop_bandwidth(frequency, gain) / 1e6
    terms["noise_gain"] = 1.0 / divider_flat
    terms["series_source_gain"] = gain_flat
    terms["pair_pf"] = pair_capacitance(gain_flat, divider_flat, ci1_farad) * 1e12
    terms["cs1_pf"] = cs1_farad * 1e12
    terms["ci1_pf"] = ci1_farad * 1e12
    return terms


def summing_check(frequency, summing_density, terms):
    """The same two ota terms from a .noise of the summing node itself, the total with the same kT/C, and how far
    the estimate's terms and total are from them.

    summing_density is the summing node's density in V/rtHz from the ota's own sources.
    """
    summing_v2 = np.asarray(summing_density, dtype=float) ** 2
    found = ota_terms(frequency, summing_v2)
    check = {
        "summing_inband_ota_uvrms": found["inband_ota_uvrms"],
        "summing_folded_uvrms": found["folded_uvrms"],
        "summing_uvrms": math.sqrt(terms["ktc_uvrms"] ** 2 + found["inband_ota_uvrms"] ** 2
                                   + found["folded_uvrms"] ** 2),
    }
    check["summing_inband_diff_pct"] = 100.0 * abs(terms["inband_ota_uvrms"] / found["inband_ota_uvrms"] - 1.0)
    check["summing_folded_diff_pct"] = 100.0 * abs(terms["folded_uvrms"] / found["folded_uvrms"] - 1.0)
    check["summing_diff_pct"] = 100.0 * abs(terms["inband_uvrms"] / check["summing_uvrms"] - 1.0)
    return check
