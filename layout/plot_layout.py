import os
import sys

import klayout.db as db
import klayout.lay as lay

LAYER_PROPERTIES = os.path.join(os.environ.get("PDK_ROOT", "/opt/pdk"), "sky130A", "libs.tech", "klayout", "tech",
                                "sky130A.lyp")

# Implants, outlines and pin markers only clutter a small picture
HIDDEN = {(93, 44), (94, 20), (95, 20), (86, 20), (66, 13), (235, 4), (64, 16), (68, 16), (69, 16), (70, 16),
          (71, 16), (67, 16), (81, 4), (64, 5), (67, 5), (68, 5), (69, 5), (70, 5), (71, 5)}


def plot(gds, png, width=640):
    view = lay.LayoutView()
    view.load_layout(gds)
    view.load_layer_props(LAYER_PROPERTIES)
    view.max_hier()
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.set_config("text-visible", "false")

    iterator = view.begin_layers()
    while not iterator.at_end():
        properties = iterator.current()
        if (properties.source_layer, properties.source_datatype) in HIDDEN:
            properties.visible = False
        else:
            # Outlines for the metals and plain fills below them keep the picture small and readable
            metal = properties.source_layer in (67, 68, 69, 70, 71, 89)
            properties.dither_pattern = 1 if metal else 0
        view.set_layer_properties(iterator, properties)
        iterator.next()

    box = view.active_cellview().cell.dbbox()
    view.zoom_box(box.enlarged(db.DVector(box.width() * 0.02, box.height() * 0.02)))
    height = int(width * box.height() / box.width()) + 1
    view.save_image(png, width, height)


if __name__ == "__main__":
    plot(sys.argv[1], sys.argv[2])
