#!/usr/bin/env python3
"""Pictures of the drawn blocks"""

# Run with the Python that carries KLayout's module ($PYTHON_EXE); the project's
# environment does not install it.

import os
import sys
from pathlib import Path

import klayout.lay as lay

ROOT = Path(__file__).resolve().parent.parent
# the leaves, and the macro that layout/weilna_core.py draws over them
CELLS = sorted(script.stem for script in (ROOT / "layout").glob("lna_*.py")) + ["weilna_ip"]
WIDTH = 640


def render(gds, png, properties):
    view = lay.LayoutView()
    view.load_layout(str(gds))
    view.load_layer_props(str(properties))
    view.max_hier()
    view.zoom_fit()

    # keep the block's aspect ratio
    box = view.active_cellview().cell.dbbox()
    height = max(160, min(2 * WIDTH, round(WIDTH * box.height() / max(box.width(), 1e-3))))
    view.save_image(str(png), WIDTH, height)


def main():
    properties = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "sky130A/libs.tech/klayout/tech/sky130A.lyp"
    if not properties.exists():
        print(f"layout plots: no layer properties at {properties}", file=sys.stderr)
        return 1

    # render every drawn block
    missing = []
    for cell in CELLS:
        gds = ROOT / "build" / "gds" / f"{cell}.gds"
        if not gds.exists():
            missing.append(str(gds.relative_to(ROOT)))
            continue
        png = ROOT / "doc" / f"layout_{cell}.png"
        render(gds, png, properties)
        print(f"layout plots: wrote {png.relative_to(ROOT)}")
    if missing:
        print(f"layout plots: missing {', '.join(missing)}; run make layout", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
