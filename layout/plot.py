import os

import klayout.db as db
import klayout.lay as lay

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
GDS = os.path.join(ROOT, "build", "gds")
DOC = os.path.join(ROOT, "doc")

# layers shown, bottom to top
PIXEL_LAYERS = ["64/20", "65/20", "65/44", "66/20", "67/20", "68/20", "69/20", "70/20", "89/44", "71/20"]
# the array's lines alone, so that their run through abutment shows
ARRAY_LAYERS = ["68/20", "69/20", "70/20", "71/20", "72/20", "235/4"]


def render(source, target, shown, width, height):
    view = lay.LayoutView()
    view.load_layout(source, True)
    view.load_layer_props(os.path.join(os.environ.get("PDK_ROOT", "/opt/pdk"),
                                       "sky130A", "libs.tech", "klayout", "tech", "sky130A.lyp"))
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.max_hier()

    layers = view.begin_layers()
    while not layers.at_end():
        properties = layers.current()
        source_layer = properties.source.split("@")[0]
        properties.visible = source_layer in shown
        view.set_layer_properties(layers, properties)
        layers.next()

    box = view.active_cellview().layout().top_cell().dbbox()
    view.zoom_box(box.enlarged(db.DVector(0.3, 0.3)))
    os.makedirs(os.path.dirname(target), exist_ok=True)
    view.save_image(target, width, height)
    print(f"wrote {target}")


def main():
    render(os.path.join(GDS, "pixel.gds"), os.path.join(DOC, "pixel_layout.png"), PIXEL_LAYERS, 700, 680)
    render(os.path.join(GDS, "array.gds"), os.path.join(DOC, "array_layout.png"), ARRAY_LAYERS, 700, 680)


if __name__ == "__main__":
    main()
