"""Picture of the drawn core from its GDS, with the PDK's layer colours."""
import argparse
import os
from pathlib import Path

import klayout.db as db
import klayout.lay as lay

ROOT = Path(__file__).resolve().parents[2]
LAYER_PROPERTIES = Path(os.environ.get("PDK_ROOT", "/opt/pdk"), "ihp-sg13g2/libs.tech/klayout/tech/sg13g2.lyp")


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("gds", help="the drawn core, as the build writes it")
    parser.add_argument("--output", default=str(ROOT / "doc/figures/rt_core_layout.png"))
    parser.add_argument("--width", type=int, default=900)
    arguments = parser.parse_args()

    gds = Path(arguments.gds)
    if not gds.is_file():
        raise SystemExit(f"no layout at {gds}; run make layout first")
    if not LAYER_PROPERTIES.is_file():
        raise SystemExit(f"no layer properties at {LAYER_PROPERTIES}")

    view = lay.LayoutView()
    view.load_layout(str(gds), True)
    view.load_layer_props(str(LAYER_PROPERTIES))
    view.max_hier()
    view.zoom_fit()
    box = view.active_cellview().cell.dbbox()
    height = round(arguments.width * box.height() / box.width())
    view.save_image(arguments.output, arguments.width, height)
    print(f"{arguments.output} drawn from {gds} ({box.width():.1f} um by {box.height():.1f} um)")


if __name__ == "__main__":
    main()
