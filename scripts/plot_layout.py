"""PNG pictures of the drawn cells (build/gds/CELL.gds) for the datasheet.

    python3 scripts/plot_layout.py OUTDIR CELL [CELL ...]
"""
import sys
from pathlib import Path

import klayout.db as db
import klayout.lay as lay

COLOURS = {(64, 20): 0x9fc5e8, (65, 20): 0x38761d, (65, 44): 0x6aa84f, (66, 20): 0xcc0000,
           (67, 20): 0x8e7cc3, (68, 20): 0x3d85c6, (69, 20): 0xe69138, (70, 20): 0x6fa8dc,
           (71, 20): 0xc27ba0, (72, 20): 0xf1c232, (89, 44): 0x999999}


def render(gds, png, width=600):
    view = lay.LayoutView()
    view.load_layout(str(gds), True)
    layout = view.cellview(0).layout()
    for info_index in layout.layer_indexes():
        info = layout.get_info(info_index)
        colour = COLOURS.get((info.layer, info.datatype))
        if colour is None:
            continue
        props = lay.LayerPropertiesNode()
        props.source = f"{info.layer}/{info.datatype}@1"
        props.fill_color = props.frame_color = colour
        props.dither_pattern = 5
        view.insert_layer(view.end_layers(), props)
    view.max_hier()
    view.zoom_fit()
    box = view.box()
    height = int(width * box.height() / max(box.width(), 1e-9))
    view.save_image(str(png), width, max(height, 100))


def main(argv):
    out = Path(argv[1])
    out.mkdir(parents=True, exist_ok=True)
    for cell in argv[2:]:
        render(Path("build/gds") / f"{cell}.gds", out / f"layout_{cell}.png")
        print(f"wrote {out / ('layout_' + cell + '.png')}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
