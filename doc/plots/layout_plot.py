"""Picture of a drawn cell, with rulers across its width and height.

Run by $PYTHON_EXE, which has the klayout module:
    $PYTHON_EXE doc/plots/layout_plot.py build/layout/ota.gds build/ota_layout.png
Layer colours come from the kit's KLayout layer properties. The cell's box and area are
printed, so that the caption can quote them.
"""

import os
import sys

import klayout.db as db
import klayout.lay as lay


def main(source, target):
    view = lay.LayoutView()
    view.load_layout(source)
    view.load_layer_props(os.path.join(os.environ["PDK_ROOT"], "sky130A/libs.tech/klayout/tech/sky130A.lyp"))
    view.max_hier()
    top = view.cellview(0).layout().top_cell()
    box = top.dbbox()

    # one ruler along the bottom edge, one along the left edge
    margin = 0.06 * box.width()
    for p1, p2 in ((db.DPoint(box.left, box.bottom - margin / 2), db.DPoint(box.right, box.bottom - margin / 2)),
                   (db.DPoint(box.left - margin / 2, box.bottom), db.DPoint(box.left - margin / 2, box.top))):
        ruler = lay.Annotation()
        ruler.p1, ruler.p2 = p1, p2
        ruler.style = lay.Annotation.StyleArrowBoth
        ruler.fmt = "$D um"
        view.insert_annotation(ruler)

    view.zoom_box(db.DBox(box.left - 3 * margin, box.bottom - margin, box.right + margin, box.top + margin))
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.save_image(target, 1600, 700)
    print(f"{os.path.basename(target)}: {top.name} {box.width():.2f} x {box.height():.2f} um, "
          f"{box.width() * box.height():.0f} um2")


if __name__ == "__main__":
    main(sys.argv[1], sys.argv[2])
