"""Draws built blocks side by side into one PNG, in the kit's layer colours."""

import os
import sys

import klayout.db as db
import klayout.lay as lay

from layout.core import BLOCKS, LEAVES

GAP = 10.0
HIDDEN = {(235, 4), (81, 4)}


def main(argv):
    if not argv:
        raise SystemExit("usage: python3 -m layout.render OUT.png [BLOCK ...]")
    out = argv[0]
    names = argv[1:] or LEAVES
    for name in names:
        if name not in BLOCKS:
            raise SystemExit(f"render: no block '{name}'; the drawn blocks are: {' '.join(BLOCKS)}")
    combined = db.Layout()
    combined.dbu = 0.001
    top = combined.create_cell("alyinject_blocks")
    x = 0.0
    for name in names:
        path = f"build/layout/{name}.gds"
        if not os.path.exists(path):
            raise SystemExit(f"render: {path} is missing; run make layout first")
        block = db.Layout()
        block.read(path)
        source = block.cell(name)
        target = combined.create_cell(name)
        target.copy_tree(source)
        box = target.dbbox()
        top.insert(db.DCellInstArray(target.cell_index(), db.DTrans(x - box.left, -box.bottom)))
        x += box.width() + GAP

    view = lay.LayoutView()
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.set_config("text-visible", "false")
    index = view.show_layout(combined, False)
    view.active_cellview_index = index
    lyp = os.path.join(os.environ.get("PDK_ROOT", "/opt/pdk"), "sky130A/libs.tech/klayout/tech/sky130A.lyp")
    if os.path.exists(lyp):
        view.load_layer_props(lyp)
    else:
        view.add_missing_layers()
    iterator = view.begin_layers()
    while not iterator.at_end():
        props = iterator.current()
        if (props.source_layer, props.source_datatype) in HIDDEN:
            props.visible = False
            view.set_layer_properties(iterator, props)
        iterator.next()
    view.max_hier()
    view.zoom_fit()
    outline = top.dbbox()
    width = min(1600, int(8 * outline.width()))
    height = max(200, int(width * outline.height() / outline.width() * 1.1))
    view.save_image(out, width, height)
    print(f"render: wrote {out}")


if __name__ == "__main__":
    main(sys.argv[1:])
