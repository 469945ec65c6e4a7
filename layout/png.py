#!/usr/bin/env python3
"""The two layout pictures of the datasheet, drawn by KLayout in plain colours:
docs/islant_bitcell_layout.png (one cell, with its neighbours' shared edges) and
docs/islant_core_layout.png (the whole core). Run with the klayout module's Python ($PYTHON_EXE):

    $PYTHON_EXE layout/png.py build/gds/islant_core.gds docs
"""
import sys
from pathlib import Path

import klayout.db as db
import klayout.lay as lay

# the layers drawn, bottom to top, with plain colours and KLayout's stipple numbers (0 solid,
# 1 hollow, 5 and 9 sparse hatches); labels and pins stay hidden
STYLE = [((31, 0), "NWell", 0xd8d8d8, 9), ((14, 0), "pSD", 0xe8c8e8, 1), ((1, 0), "Activ", 0x2e9e2e, 0),
         ((5, 0), "GatPoly", 0xd03030, 5), ((6, 0), "Cont", 0x000000, 0), ((8, 0), "Metal1", 0x2060e0, 9),
         ((19, 0), "Via1", 0x202080, 0), ((10, 0), "Metal2", 0xe0a000, 5), ((29, 0), "Via2", 0x805000, 0),
         ((30, 0), "Metal3", 0x10b0b0, 9)]


def picture(gds, cell, out, size, box=None):
    view = lay.LayoutView()
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.set_config("text-visible", "false")
    view.load_layout(str(gds), False)
    layout = view.cellview(0).layout()
    for (layer, datatype), name, colour, stipple in STYLE:
        node = lay.LayerPropertiesNode()
        node.source = f"{name} {layer}/{datatype}@1"
        node.fill_color = node.frame_color = colour
        node.dither_pattern = stipple
        view.insert_layer(view.end_layers(), node)
    view.select_cell(layout.cell(cell).cell_index(), 0)
    view.max_hier()
    if box:
        view.zoom_box(db.DBox(*box))
    else:
        view.zoom_fit()
    view.save_image(str(out), *size)
    print(f"wrote {out} ({out.stat().st_size // 1024} kB)")


def main():
    gds, docs = Path(sys.argv[1]), Path(sys.argv[2])
    docs.mkdir(parents=True, exist_ok=True)
    picture(gds, "islant_bitcell", docs / "islant_bitcell_layout.png", (600, 760), (-0.3, -0.3, 3.41, 4.31))
    picture(gds, "islant_core", docs / "islant_core_layout.png", (900, 1180))


if __name__ == "__main__":
    main()
