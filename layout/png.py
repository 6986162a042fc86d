import os
import sys
from pathlib import Path

import klayout.lay as lay

LAYERS = Path(os.environ["PDK_ROOT"]) / "ihp-sg13g2/libs.tech/klayout/tech/sg13g2.lyp"
BUILD = Path("build/layout")
DOC = Path("doc")
HIDDEN = {(63, 0), (51, 0), (40, 0)}  # text, heat and substrate markers of the PCells


def main():
    if not LAYERS.is_file():
        sys.exit(f"no layer properties at {LAYERS}")
    for name in ("core", "bank"):
        gds = BUILD / f"{name}.gds"
        if not gds.is_file():
            sys.exit(f"{gds} is missing: run make layout first")
        view = lay.LayoutView()
        view.set_config("background-color", "#ffffff")
        view.set_config("grid-visible", "false")
        view.set_config("text-visible", "true")
        view.load_layout(str(gds), True)
        view.load_layer_props(str(LAYERS))
        layers = view.begin_layers()
        while not layers.at_end():
            node = layers.current()
            if (node.source_layer, node.source_datatype) in HIDDEN:
                node.visible = False
            layers.next()
        view.max_hier()
        view.zoom_fit()
        frame = view.active_cellview().cell.dbbox()
        png = DOC / f"{name}_layout.png"
        view.save_image(str(png), 900, max(200, round(900 * frame.height() / frame.width())))
        print(f"{png}: {png.stat().st_size // 1024} kB")


main()
