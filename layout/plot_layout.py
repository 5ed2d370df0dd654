# Generates doc/cyc_mdac_layout.png from build/layout/cyc_mdac.gds
import sys
from pathlib import Path

import klayout.db as db
import klayout.lay as lay

ROOT = Path(__file__).resolve().parent.parent
SOURCE = ROOT / "build" / "layout" / "cyc_mdac.gds"
PICTURE = ROOT / "doc" / "cyc_mdac_layout.png"

# layer, colour, dither pattern, name
LAYERS = [
    ((31, 0), 0xc0c0ff, 2, "NWell"),
    ((1, 0), 0x00c000, 0, "Activ"),
    ((14, 0), 0xffa000, 3, "pSD"),
    ((5, 0), 0xff0000, 0, "GatPoly"),
    ((8, 0), 0x0060ff, 0, "Metal1"),
    ((10, 0), 0xc000c0, 0, "Metal2"),
    ((30, 0), 0x00b0b0, 0, "Metal3"),
    ((50, 0), 0xb08000, 0, "Metal4"),
    ((67, 0), 0x808080, 1, "Metal5"),
    ((36, 0), 0xff6060, 2, "MIM"),
    ((126, 0), 0x404040, 5, "TopMetal1"),
]


def main(width=1800):
    view = lay.LayoutView()
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.set_config("text-visible", "false")
    index = view.load_layout(str(SOURCE), True)
    view.max_hier()
    view.clear_layers()
    for (layer, datatype), colour, pattern, name in LAYERS:
        properties = lay.LayerPropertiesNode()
        properties.source = f"{layer}/{datatype}@{index + 1}"
        properties.name = name
        properties.fill_color = colour
        properties.frame_color = colour
        properties.dither_pattern = pattern
        properties.transparent = True
        view.insert_layer(view.end_layers(), properties)
    view.zoom_fit()
    box = view.active_cellview().cell.dbbox()
    height = int(width * box.height() / box.width())
    PICTURE.parent.mkdir(parents=True, exist_ok=True)
    view.save_image(str(PICTURE), width, height)
    print(f"{PICTURE.relative_to(ROOT)}: {PICTURE.stat().st_size // 1024} kB")


if __name__ == "__main__":
    main(*map(int, sys.argv[1:]))
