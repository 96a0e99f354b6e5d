"""Picture of the drawn DAC array: $PYTHON_EXE doc/layout_picture.py build/layout/sar10_cdac.gds "run label"."""
import os
import sys
from pathlib import Path

import klayout.lay as lay

DOC = Path(__file__).resolve().parent
LAYER_PROPERTIES = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "sky130A" / "libs.tech" / "klayout" / "tech" / "sky130A.lyp"


def main():
    if len(sys.argv) != 3:
        raise SystemExit(__doc__)
    layout = Path(sys.argv[1])
    if not layout.is_file():
        raise SystemExit(f"{layout}: missing; run make layout")
    if not LAYER_PROPERTIES.is_file():
        raise SystemExit(f"{LAYER_PROPERTIES}: the kit's layer colours are missing")

    view = lay.LayoutView()
    view.load_layout(str(layout), True)
    view.load_layer_props(str(LAYER_PROPERTIES))
    view.max_hier()
    view.zoom_fit()
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.set_config("text-visible", "true")
    picture = DOC / "cdac_layout.png"
    view.save_image(str(picture), 900, 420)
    print(f"{picture}: written from {layout} ({sys.argv[2]})")


if __name__ == "__main__":
    main()
