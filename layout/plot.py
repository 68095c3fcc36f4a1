import os
import subprocess
import sys
from pathlib import Path

import klayout.lay

KIT = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2" / "libs.tech"
MAGICRC = KIT / "magic" / "ihp-sg13g2.magicrc"
LAYERS = KIT / "klayout" / "tech" / "sg13g2.lyp"


def write_gds(cell):
    mag = Path("layout") / f"{cell}.mag"
    if not mag.is_file():
        sys.exit(f"{mag} is missing")
    gds = Path("build") / "gds" / f"{cell}.gds"
    gds.parent.mkdir(parents=True, exist_ok=True)
    gds.unlink(missing_ok=True)
    commands = f"gds write {gds}\nquit -noprompt\n"
    subprocess.run(["magic", "-dnull", "-noconsole", "-rcfile", str(MAGICRC), str(mag)],
                   input=commands, text=True, capture_output=True, check=True)
    if not gds.is_file():
        sys.exit(f"magic wrote no {gds}")
    return gds


def render(gds, png, width=800):
    view = klayout.lay.LayoutView()
    view.load_layout(str(gds), True)
    view.load_layer_props(str(LAYERS))
    view.max_hier()
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.set_config("text-visible", "true")
    box = view.active_cellview().cell.dbbox().enlarged(2.0, 2.0)
    height = max(1, round(width * box.height() / box.width()))
    png.parent.mkdir(parents=True, exist_ok=True)
    view.save_image_with_options(str(png), width, height, 0, 0, 0, box, False)


def main():
    if len(sys.argv) != 2:
        sys.exit("usage: python3 layout/plot.py CELL")
    cell = sys.argv[1]
    render(write_gds(cell), Path("doc") / f"{cell}_layout.png")


if __name__ == "__main__":
    main()
