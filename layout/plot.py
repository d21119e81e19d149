# Ring pair layout picture
import os
import sys

import klayout.lay as lay

LAYER_PROPERTIES = os.path.join(os.environ.get("PDK_ROOT", "/opt/pdk"),
                                "sky130A", "libs.tech", "klayout", "tech", "sky130A.lyp")
WIDTH = 1600


def main(gds, png):
    # load the built layout with the kit's layer colours
    print(f"reading {gds}")
    view = lay.LayoutView()
    view.load_layout(gds, True)
    if os.path.isfile(LAYER_PROPERTIES):
        view.load_layer_props(LAYER_PROPERTIES)
    view.max_hier()
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.set_config("text-visible", "true")

    # frame the cell with a small margin, keeping its aspect
    box = view.active_cellview().cell.dbbox().enlarged(2.0, 2.0)
    height = int(WIDTH * box.height() / box.width())
    view.save_image_with_options(png, WIDTH, height, 0, 0, 0, box, False)
    print(f"wrote {png}, {os.path.getsize(png)} bytes")


if __name__ == "__main__":
    if len(sys.argv) != 3:
        raise SystemExit("usage: plot.py LAYOUT.gds OUT.png")
    main(sys.argv[1], sys.argv[2])
