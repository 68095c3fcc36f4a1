import argparse
import os
import sys
from collections import Counter
from pathlib import Path

from olive.waves import MeasurementError

KIT_DEVICES = ("sg13_lv_nmos", "sg13_lv_pmos", "cap_cmim", "rppd", "cparasitic")
STANDARD_CELLS = "ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice"


def logical_lines(text):
    lines = []
    for raw in text.splitlines():
        line = raw.split("$")[0].rstrip()
        if not line.strip() or line.lstrip().startswith("*"):
            continue
        if line.lstrip().startswith("+") and lines:
            lines[-1] += " " + line.lstrip()[1:]
        else:
            lines.append(line.strip())
    return lines


def read_subcircuits(texts):
    subcircuits = {}
    current = None
    for text in texts:
        for line in logical_lines(text):
            words = line.split()
            keyword = words[0].lower()
            if keyword == ".subckt":
                current = words[1].lower()
                subcircuits[current] = []
            elif keyword == ".ends":
                current = None
            elif current is not None and keyword[0] == "x":
                names = [word for word in words[1:] if "=" not in word]
                if not names:
                    raise MeasurementError(f"instance without a model: {line}")
                subcircuits[current].append(names[-1].lower())
    return subcircuits


def count_devices(subcircuits, top):
    if top not in subcircuits:
        raise MeasurementError(f"no subcircuit {top!r}")
    counts = Counter()

    def expand(name, depth):
        if depth > 20:
            raise MeasurementError(f"subcircuit {name!r} nests too deep")
        for model in subcircuits[name]:
            if model in KIT_DEVICES:
                counts[model] += 1
            elif model in subcircuits:
                expand(model, depth + 1)
            else:
                raise MeasurementError(f"{name}: no definition of {model!r}")

    expand(top, 0)
    return counts


def main(argv=None):
    parser = argparse.ArgumentParser(description="device count of a flattened cell")
    parser.add_argument("top")
    parser.add_argument("files", nargs="+", type=Path)
    args = parser.parse_args(argv)
    kit = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / STANDARD_CELLS
    try:
        texts = [path.read_text() for path in [*args.files, kit]]
        counts = count_devices(read_subcircuits(texts), args.top.lower())
    except (OSError, MeasurementError) as error:
        print(f"netlist: {error}", file=sys.stderr)
        return 1
    mosfets = counts["sg13_lv_nmos"] + counts["sg13_lv_pmos"]
    print(f"mosfets = {mosfets}")
    for model in KIT_DEVICES:
        print(f"{model} = {counts[model]}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
