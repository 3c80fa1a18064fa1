import os

import klayout.db as db
import klayout.lay as lay

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
SOURCE = os.path.join(ROOT, "build", "gds", "pixel.gds")
TARGET = os.path.join(ROOT, "doc", "pixel_layout.png")

# layers shown, bottom to top
SHOWN = ["64/20", "65/20", "65/44", "66/20", "67/20", "68/20", "69/20", "70/20", "89/44", "71/20"]


def main():
    view = lay.LayoutView()
    view.load_layout(SOURCE, True)
    view.load_layer_props(os.path.join(os.environ.get("PDK_ROOT", "/opt/pdk"),
                                       "sky130A", "libs.tech", "klayout", "tech", "sky130A.lyp"))
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.max_hier()

    layers = view.begin_layers()
    while not layers.at_end():
        properties = layers.current()
        source = properties.source.split("@")[0]
        properties.visible = source in SHOWN
        view.set_layer_properties(layers, properties)
        layers.next()

    box = view.active_cellview().layout().top_cell().dbbox()
    view.zoom_box(box.enlarged(db.DVector(0.3, 0.3)))
    os.makedirs(os.path.dirname(TARGET), exist_ok=True)
    view.save_image(TARGET, 700, 680)
    print(f"wrote {TARGET}")


if __name__ == "__main__":
    main()
