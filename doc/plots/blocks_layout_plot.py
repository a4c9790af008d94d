"""Picture of the four drawn leaf blocks side by side, each with its name and size.

Run by $PYTHON_EXE, which has the klayout module:
    $PYTHON_EXE doc/plots/blocks_layout_plot.py build/layout build/blocks_layout.png
"""

import os
import sys

import klayout.db as db
import klayout.lay as lay

BLOCKS = ["sampler", "beta_ref", "bias_gen", "wake_osc"]
GAP = 15.0


def main(folder, target):
    # gather the blocks into one layout, left to right on a common baseline
    layout = db.Layout()
    layout.dbu = 0.001
    top = layout.create_cell("blocks")
    text_layer = layout.layer(67, 5)
    x = 0.0
    for name in BLOCKS:
        source = db.Layout()
        source.read(os.path.join(folder, f"{name}.gds"))
        block = layout.create_cell(name)
        block.copy_tree(source.top_cell())
        box = block.dbbox()
        top.insert(db.DCellInstArray(block.cell_index(), db.DTrans(x - box.left, -box.bottom)))
        label = f"{name} {box.width():.1f} x {box.height():.1f} um"
        top.shapes(text_layer).insert(db.DText(label, db.DTrans(x, -8.0)))
        print(f"blocks_layout: {label}, {box.width() * box.height():.0f} um2")
        x += box.width() + GAP

    # draw with the kit's layer colours
    view = lay.LayoutView()
    index = view.create_layout(True)
    view.cellview(index).layout().assign(layout)
    view.cellview(index).cell = view.cellview(index).layout().cell("blocks")
    view.load_layer_props(os.path.join(os.environ["PDK_ROOT"], "sky130A/libs.tech/klayout/tech/sky130A.lyp"))
    view.max_hier()
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.set_config("text-font", "1")
    view.set_config("default-text-size", "3")
    box = top.dbbox()
    view.zoom_box(db.DBox(box.left - 5, box.bottom - 12, box.right + 40, box.top + 5))
    view.save_image(target, 1600, 420)


if __name__ == "__main__":
    main(sys.argv[1], sys.argv[2])
