import os
import sys
from dataclasses import dataclass
from pathlib import Path

import numpy as np

from olive.waves import MeasurementError, read_wrdata

TEST_CURRENT = 1e-6
STEP = 0.01

SWEEPS = {
    "input": ("switch_input.txt", "v(cin)", 0.18, 0.42),
    "reference": ("switch_reference.txt", "v(cref)", 0.15, 0.45),
    "summing": ("switch_summing.txt", "v(csum)", 0.25, 0.35),
    "midrail": ("switch_midrail.txt", "v(cmid)", 0.20, 0.90),
}


@dataclass(frozen=True)
class Switch:
    cell: str
    device: str
    path: str
    sweep: str
    node: str
    transfer: bool = False

    @property
    def name(self):
        return f"{self.cell} {self.device} ({self.path})"


SWITCHES = [
    Switch("sw1", "xinp", "bp to inp on p1d", "input", "v(s1a_inp)"),
    Switch("sw1", "xinn", "bn to inn on p1d", "input", "v(s1a_inn)"),
    Switch("sw1", "xtopp", "tp to vcm on p1", "summing", "v(s1b_tp)"),
    Switch("sw1", "xtopn", "tn to vcm on p1", "summing", "v(s1b_tn)"),
    Switch("sw1", "xtrp", "tp to gp on p2", "summing", "v(s1c_tp)", True),
    Switch("sw1", "xtrn", "tn to gn on p2", "summing", "v(s1c_tn)", True),
    Switch("sw1", "xrefpp", "bp to refp on selp", "reference", "v(s1d_refp)", True),
    Switch("sw1", "xrefnn", "bn to refn on selp", "reference", "v(s1d_refn)", True),
    Switch("sw1", "xrefpn", "bp to refn on seln", "reference", "v(s1e_refn)", True),
    Switch("sw1", "xrefnp", "bn to refp on seln", "reference", "v(s1e_refp)", True),
    Switch("sw1", "xrstp", "gp to vcm on rst", "summing", "v(s1f_gp)"),
    Switch("sw1", "xrstn", "gn to vcm on rst", "summing", "v(s1f_gn)"),
    Switch("sw1", "xsh", "op to on on rst", "midrail", "v(s1f_op)"),
    Switch("sw2", "xsap", "ap to x1p on p1d", "midrail", "v(s2a_x1p)"),
    Switch("sw2", "xsan", "an to x1n on p1d", "midrail", "v(s2a_x1n)"),
    Switch("sw2", "xdcmp", "dp to vcm on p1d", "reference", "v(s2a_dp)"),
    Switch("sw2", "xdcmn", "dn to vcm on p1d", "reference", "v(s2a_dn)"),
    Switch("sw2", "xsha", "ap to an on p2d", "midrail", "v(s2b_ap)"),
    Switch("sw2", "xtopp", "tp to vcm on p1", "summing", "v(s2c_tp)"),
    Switch("sw2", "xtopn", "tn to vcm on p1", "summing", "v(s2c_tn)"),
    Switch("sw2", "xtrp", "tp to gp on p2", "summing", "v(s2d_tp)"),
    Switch("sw2", "xtrn", "tn to gn on p2", "summing", "v(s2d_tn)"),
    Switch("sw2", "xrefpp", "dp to refp on selp", "reference", "v(s2e_refp)"),
    Switch("sw2", "xrefnn", "dn to refn on selp", "reference", "v(s2e_refn)"),
    Switch("sw2", "xrefpn", "dp to refn on seln", "reference", "v(s2f_refn)"),
    Switch("sw2", "xrefnp", "dn to refp on seln", "reference", "v(s2f_refp)"),
    Switch("sw2", "xrstp", "gp to vcm on rst", "summing", "v(s2g_gp)"),
    Switch("sw2", "xrstn", "gn to vcm on rst", "summing", "v(s2g_gn)"),
    Switch("sw2", "xsh", "op to on on rst", "midrail", "v(s2g_op)"),
]


def check_run_log(directory):
    """Fail a run whose operating point came from ngspice's transient fallback."""
    log = Path(directory) / "run.log"
    if not log.is_file():
        raise MeasurementError(f"{log}: no simulator log")
    if "transient op started" in log.read_text(errors="replace").lower():
        raise MeasurementError(f"{log}: the operating point did not solve and came from a transient")


def check_sweep(level, low, high, step=STEP, where="sweep"):
    """Fail unless the levels run from low to high in steps of at most step."""
    level = np.asarray(level, dtype=float)
    if level.size < 2:
        raise MeasurementError(f"{where}: {level.size} points, a sweep needs at least two")
    gaps = np.diff(level)
    if np.any(gaps <= 0):
        raise MeasurementError(f"{where}: levels do not rise monotonically")
    if gaps.max() > step * 1.001:
        raise MeasurementError(f"{where}: a step of {gaps.max() * 1e3:.1f} mV, more than {step * 1e3:.0f} mV")
    tolerance = 1e-3
    if level[0] > low + tolerance or level[-1] < high - tolerance:
        raise MeasurementError(
            f"{where}: covers {level[0]:.3f} to {level[-1]:.3f} V, not {low:.3f} to {high:.3f} V")


def on_resistance(metered, level, current=TEST_CURRENT):
    """Resistance from the drop that the test current makes across a switch."""
    drop = np.asarray(metered, dtype=float) - np.asarray(level, dtype=float)
    if np.any(drop <= 0):
        raise MeasurementError("no drop across a switch carrying the test current")
    return drop / current


@dataclass(frozen=True)
class Result:
    switch: Switch
    ron: float
    level: float


def measure(directory):
    directory = Path(directory)
    check_run_log(directory)
    results = []
    for sweep, (file_name, level_name, low, high) in SWEEPS.items():
        members = [switch for switch in SWITCHES if switch.sweep == sweep]
        columns = read_wrdata(directory / file_name, [level_name] + [switch.node for switch in members])
        level = columns[level_name]
        check_sweep(level, low, high, where=file_name)
        for switch in members:
            try:
                ron = on_resistance(columns[switch.node], level)
            except MeasurementError as error:
                raise MeasurementError(f"{file_name}: {switch.name}: {error}") from None
            worst = int(np.argmax(ron))
            results.append(Result(switch, float(ron[worst]), float(level[worst])))
    if len(results) != len(SWITCHES):
        raise MeasurementError(f"{len(results)} switches measured, {len(SWITCHES)} expected")
    return results


def worst(results, transfer_only=False):
    chosen = [result for result in results if result.switch.transfer or not transfer_only]
    if not chosen:
        raise MeasurementError("no switch to judge")
    return max(chosen, key=lambda result: result.ron)


def main():
    directory = os.environ.get("SIGNOFF_DIR", ".")
    try:
        results = measure(directory)
        largest = worst(results)
        transfer = worst(results, transfer_only=True)
    except MeasurementError as error:
        print(f"switch_post: {error}", file=sys.stderr)
        return 1
    for result in results:
        print(f"ron {result.switch.name} {result.ron / 1e3:.2f} kohm at {result.level:.2f} V")
    print(f"measured {len(results)} of {len(SWITCHES)} switches")
    print(f"worst switch {largest.switch.name} at {largest.level:.2f} V")
    print(f"worst transfer switch {transfer.switch.name} at {transfer.level:.2f} V")
    print(f"ron_max_kohm = {largest.ron / 1e3:.3f}")
    print(f"ron_transfer_max_kohm = {transfer.ron / 1e3:.3f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
