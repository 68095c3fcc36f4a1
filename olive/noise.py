import math
import re
from pathlib import Path

import numpy as np

from olive.waves import MeasurementError

BOLTZMANN = 1.380649e-23
KTC_KELVIN = 358.15
OSR = 128
BAND_HZ = (1.0, 1e3)
CMIM_EDGE_F_PER_M = 40e-18 / 1e-6


def ktc_uvrms(cs1_farad, osr=OSR, kelvin=KTC_KELVIN):
    """Differential kT/C noise of the first sampling capacitor, both phases and both sides, in band."""
    if not cs1_farad > 0:
        raise MeasurementError(f"sampling capacitance {cs1_farad!r} is not positive")
    return math.sqrt(4.0 * BOLTZMANN * kelvin / (cs1_farad * osr)) * 1e6


def folded_uvrms(white_density, closed_loop_hz, osr=OSR):
    """White noise sampled over the closed-loop bandwidth and folded into the band."""
    if not white_density > 0 or not closed_loop_hz > 0:
        raise MeasurementError("white density and closed-loop bandwidth must be positive")
    return math.sqrt(white_density * (math.pi / 2.0) * closed_loop_hz / osr) * 1e6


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
    """-3 dB frequency of the noise gain, against its value a decade and a half below the peak of its flat part."""
    gain = np.abs(np.asarray(gain, dtype=float))
    reference_index = int(np.searchsorted(frequency, 1e4))
    reference = gain[reference_index]
    below = np.nonzero(gain[reference_index:] < reference / math.sqrt(2.0))[0]
    if len(below) == 0:
        raise MeasurementError("the noise gain never falls 3 dB")
    k = reference_index + int(below[0]) - 1
    y0, y1 = gain[k], gain[k + 1]
    target = reference / math.sqrt(2.0)
    x0, x1 = math.log10(frequency[k]), math.log10(frequency[k + 1])
    return 10.0 ** (x0 + (target - y0) * (x1 - x0) / (y1 - y0))


def white_density(frequency, density_v2, closed_loop_hz):
    """Smallest input-referred density between 10 kHz and a third of the closed-loop bandwidth."""
    window = (frequency >= 1e4) & (frequency <= closed_loop_hz / 3.0)
    if not np.any(window):
        raise MeasurementError("no noise points between 10 kHz and a third of the closed-loop bandwidth")
    return float(np.min(density_v2[window]))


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


def cs1_from_netlist(netlist_text, factor=1.0):
    """Cs1 of one side: the cap_cmim units of caps1 from bp to tp, 1.5 fF/um2 times the corner factor plus edge."""
    body = re.search(r"^\.subckt\s+caps1\b.*?$(.*?)^\.ends", netlist_text, re.M | re.S | re.I)
    if not body:
        raise MeasurementError("no caps1 subcircuit in the netlist")
    total = 0.0
    units = 0
    for line in body[1].split("\n"):
        words = line.split()
        if len(words) >= 4 and words[0].lower().startswith("x") and words[1] == "tp" and words[2] == "bp" and words[3] == "cap_cmim":
            sizes = dict(re.findall(r"(\w+)=([0-9.]+)u", line))
            if "w" not in sizes or "l" not in sizes:
                raise MeasurementError(f"cap_cmim without w and l: {line.strip()}")
            w, l = float(sizes["w"]) * 1e-6, float(sizes["l"]) * 1e-6
            total += factor * 1.5e-15 * (w * l) / 1e-12 + factor * CMIM_EDGE_F_PER_M * 2.0 * (w + l)
            units += 1
    if units == 0:
        raise MeasurementError("caps1 has no cap_cmim from tp to bp")
    return total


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


def estimate(frequency, input_density, output_density, cs1_farad, leakage_density=None, ota_density=None):
    """The three terms and their root-sum-square, every one in uVrms.

    input_density and output_density are the total input- and output-referred densities in V/rtHz, their ratio
    the noise gain. ota_density is the output density of every source but leakage (the total when not given),
    leakage_density that of the leakage sources, printed apart.
    """
    frequency = np.asarray(frequency, dtype=float)
    input_density = np.asarray(input_density, dtype=float)
    output_density = np.asarray(output_density, dtype=float)
    if np.any(input_density <= 0) or np.any(output_density <= 0):
        raise MeasurementError("noise densities must be positive")
    gain = output_density / input_density
    leakage_v2 = np.zeros_like(frequency) if leakage_density is None else np.asarray(leakage_density, dtype=float) ** 2
    ota_output_v2 = output_density ** 2 if ota_density is None else np.asarray(ota_density, dtype=float) ** 2
    if np.any(ota_output_v2 <= 0):
        raise MeasurementError("no ota noise left once leakage is taken apart")
    ota_v2 = ota_output_v2 / gain ** 2
    f_cl = closed_loop_bandwidth(frequency, gain)
    white = white_density(frequency, ota_v2, f_cl)

    # below about 30 Hz the held summing nodes leak and the noise gain drifts away from its flat value,
    # so the in-band ota noise is the b / f + c law fitted from 30 Hz to 10 kHz and carried down to 1 Hz
    flicker, floor = flicker_fit(frequency, ota_v2)
    terms = {
        "ktc_uvrms": ktc_uvrms(cs1_farad),
        "inband_ota_uvrms": inband_uvrms(frequency, flicker / frequency + floor),
        "folded_uvrms": folded_uvrms(white, f_cl),
    }
    terms["inband_uvrms"] = math.sqrt(sum(value ** 2 for value in terms.values()))
    terms["white_nv_rthz"] = math.sqrt(white) * 1e9
    terms["held_leakage_uvrms"] = inband_uvrms(frequency, leakage_v2 / gain ** 2)
    terms["flicker_1hz_uv_rthz"] = math.sqrt(flicker) * 1e6
    terms["f_cl_mhz"] = f_cl / 1e6
    terms["cs1_pf"] = cs1_farad * 1e12
    return terms
