# ==============================================================================
# layout_png.py    picture of a drawn cell for the documents
# ==============================================================================

# The picture is a generated file: rerun `make layout-png` after a layout change.

import os
import sys

import klayout.db as db
import klayout.lay as lay


def main(argv):
    if len(argv) != 3:
        sys.exit("usage: layout_png.py LAYOUT.gds PICTURE.png")
    source, picture = argv[1], argv[2]
    if not os.path.isfile(source):
        sys.exit(f"no layout at {source}")
    properties = os.path.join(os.environ.get("PDK_ROOT", "/opt/pdk"),
                              "sky130A/libs.tech/klayout/tech/sky130A.lyp")

    view = lay.LayoutView()
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.set_config("text-visible", "false")
    view.load_layout(source, True)
    if os.path.isfile(properties):
        view.load_layer_props(properties)
    view.max_hier()
    view.zoom_fit()

    # Implants, wells and markers cover the devices, so only wires and
    # devices are shown: diffusion, poly, local interconnect, metals, MIM.
    shown = {(65, 20), (66, 20), (67, 20), (68, 20), (69, 20), (70, 20),
             (71, 20), (89, 44), (64, 18), (64, 20)}
    layer = view.begin_layers()
    while not layer.at_end():
        node = layer.current()
        node.visible = (node.source_layer, node.source_datatype) in shown
        layer.next()

    bbox = view.active_cellview().cell.dbbox()
    scale = 900 / max(bbox.width(), bbox.height())
    width = max(1, int(bbox.width() * scale))
    height = max(1, int(bbox.height() * scale))
    view.save_image_with_options(picture, width, height, 0, 0, 0, bbox, False)
    if os.path.getsize(picture) > 150_000:
        sys.exit(f"{picture} is over 150 kB")


if __name__ == "__main__":
    main(sys.argv)
