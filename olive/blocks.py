import os
import re
import subprocess
from pathlib import Path

from olive import block_post, clock_post, ota_post
from olive.switch_post import check_run_log
from olive.transient import resolve_includes, write_spiceinit
from olive.waves import MeasurementError, read_wrdata

DECKS = {
    "ota1_loop": "benches/ota1_loop.sp",
    "ota2_loop": "benches/ota2_loop.sp",
    "ota1_swing": "benches/ota1_swing.sp",
    "ota2_swing": "benches/ota2_swing.sp",
    "cmp_offset": "benches/cmp_offset.sp",
    "noise": "benches/noise.sp",
    "clkgen_timing": "benches/clkgen_timing.sp",
}
SWING_COLUMNS = ["time", "out_diff", "out_cm", "p2_level", "rst_level", "direction_level"]
COMPARATOR_COLUMNS = ["time", "p1_level", "v_level", "rst_level", "input_v"]
FAILED = re.compile(r"^\s*error\b|\berror:|timestep too small|simulation\S* aborted|simulation interrupted",
                    re.IGNORECASE | re.MULTILINE)


def corner_files():
    header = os.environ.get("SIGNOFF_HEADER")
    cells = os.environ.get("SIGNOFF_NETLIST")
    if not header or not cells:
        raise MeasurementError("SIGNOFF_HEADER and SIGNOFF_NETLIST must be set")
    for path in (header, cells):
        if not Path(path).is_file():
            raise MeasurementError(f"{path}: no such file")
    return Path(header), Path(cells)


def corner_temperature():
    text = os.environ.get("SIGNOFF_TEMP")
    try:
        return float(text)
    except (TypeError, ValueError):
        raise MeasurementError(f"SIGNOFF_TEMP is {text!r}, not a temperature") from None


def run_deck(deck, folder, root):
    """One block deck at the corner, in its own folder, as run.sp with the corner's header written in.

    The header goes in as text, not as an include, because the noise estimate reads the corner's
    capacitor section from run.sp.
    """
    header, cells = corner_files()
    lines = (root / deck).read_text().splitlines()
    if not lines:
        raise MeasurementError(f"{deck}: empty deck")
    folder.mkdir(parents=True, exist_ok=True)
    body = resolve_includes(lines[1:], root)
    text = "\n".join([lines[0], *header.read_text().splitlines(), f".include {cells}", *body, ""])
    (folder / "run.sp").write_text(text)
    write_spiceinit(folder)
    result = subprocess.run(["ngspice", "-b", "run.sp"], cwd=folder, capture_output=True, text=True)
    log = result.stdout + result.stderr
    (folder / "run.log").write_text(log)
    if result.returncode != 0:
        raise MeasurementError(f"{deck}: ngspice exited with {result.returncode}, see {folder / 'run.log'}")
    failure = FAILED.search(log)
    if failure:
        raise MeasurementError(f"{deck}: ngspice reported {failure.group(0).strip()!r}, see {folder / 'run.log'}")
    check_run_log(folder)


def loop(folder):
    figures = ota_post.loop(folder)
    frequency, loop_gain, gain = ota_post.differential_responses(folder)
    figures["beta"] = block_post.feedback_factor(frequency, loop_gain, gain, 1e6 * figures["ugf_mhz"])
    return figures


def p2_phase(folder):
    columns = read_wrdata(folder / "clock_timing.txt", ["time"] + clock_post.SIGNALS)
    timing = clock_post.measure(columns)
    supply = timing["supply"]
    reset_end = block_post.single_fall(columns["time"], columns["v(rst)"] / supply, "rst")
    return {"p2_us": 1e6 * block_post.p2_width(columns["time"], columns["v(p2)"], supply, reset_end),
            "nonoverlap_ns": 1e9 * timing["nonoverlap"]}


def model_figures(folder, root, report=print):
    """Block figures of the model at the corner that signoff sets, every one from a simulation made here.

    Returns the model's figures and the noise bench's in-band total, and reports each block's figures as it
    goes, prefixed by the block.
    """
    temperature = corner_temperature()
    results = {}
    for name, deck in DECKS.items():
        run_deck(deck, folder / name, root)
        place = folder / name
        if name.endswith("_loop"):
            results[name] = loop(place)
        elif name.endswith("_swing"):
            results[name] = block_post.swing(read_wrdata(place / "swing.txt", SWING_COLUMNS))
        elif name == "cmp_offset":
            results[name] = block_post.comparator_trip(read_wrdata(place / "comparator.txt", COMPARATOR_COLUMNS))
        elif name == "noise":
            results[name] = ota_post.noise(place)
        else:
            results[name] = p2_phase(place)
        for key, value in results[name].items():
            report(f"{name}_{key} = {value:.6g}")

    figures = {"temp_c": temperature}
    for ota in ("ota1", "ota2"):
        loop_figures, swing_figures = results[f"{ota}_loop"], results[f"{ota}_swing"]
        figures[f"{ota}_dc_gain_db"] = loop_figures["dc_gain_db"]
        figures[f"{ota}_gbw_mhz"] = loop_figures["gbw_mhz"]
        figures[f"{ota}_beta"] = loop_figures["beta"]
        figures[f"{ota}_slew_v_per_us"] = swing_figures["slew_v_per_us"]
        figures[f"{ota}_out_pos_v"] = swing_figures["out_pos_v"]
        figures[f"{ota}_out_neg_v"] = swing_figures["out_neg_v"]
    noise = results["noise"]
    # the model decides 1 where x2 plus its offset is positive, so the offset is minus the trip point
    figures["cmp_offset_mv"] = 0.0 - results["cmp_offset"]["trip_mv"]
    figures["ktc_cs1_pf"] = noise["cs1_pf"]
    figures["folded_uvrms"] = noise["folded_uvrms"]
    figures["flicker_1hz_uv_rthz"] = noise["flicker_1hz_uv_rthz"]
    figures["white_nv_rthz"] = noise["white_nv_rthz"]
    figures["inband_ota_uvrms"] = noise["inband_ota_uvrms"]
    figures["p2_us"] = results["clkgen_timing"]["p2_us"]
    return {name: float(value) for name, value in figures.items()}, float(noise["inband_uvrms"])
