# ---------------------------------------------------------------------------
# picture.py    Small PNG of a drawn leaf for the documents
# ---------------------------------------------------------------------------
"""Usage: picture.py LAYOUT.gds OUT.png [WIDTH]"""

import os
import sys

import klayout.lay as lay

LAYERS = os.path.join(os.environ.get("PDK_ROOT", "/opt/pdk"),
                      "ihp-sg13g2/libs.tech/klayout/tech/sg13g2.lyp")


def main(argv):
    if len(argv) not in (3, 4):
        sys.exit(__doc__)
    layout, picture = argv[1], argv[2]
    width = int(argv[3]) if len(argv) == 4 else 640
    if not os.path.isfile(layout):
        sys.exit(f"picture: no layout {layout}")

    view = lay.LayoutView()
    view.load_layout(layout, True)
    if os.path.isfile(LAYERS):
        view.load_layer_props(LAYERS)
    view.set_config("text-visible", "false")
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.max_hier()
    view.zoom_fit()
    cellview = view.cellview(0)
    box = cellview.layout().top_cells()[0].dbbox()
    height = max(1, int(width * box.height() / box.width()))
    view.resize(width, height)
    view.zoom_fit()
    view.save_image(picture, width, height)


if __name__ == "__main__":
    main(sys.argv)
