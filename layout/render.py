import argparse
import os
import sys

import klayout.lay as lay


def main():
    parser = argparse.ArgumentParser(description="render a layout to a PNG in the kit's layer colours")
    parser.add_argument("gds", help="layout to render")
    parser.add_argument("png", help="picture to write")
    parser.add_argument("--width", type=int, default=900, help="picture width in pixels")
    args = parser.parse_args()
    if not os.path.exists(args.gds):
        sys.exit(f"no layout at {args.gds}")

    view = lay.LayoutView()
    view.load_layout(args.gds, True)
    view.load_layer_props(os.path.join(os.environ.get("PDK_ROOT", "/opt/pdk"),
                                       "sky130A/libs.tech/klayout/tech/sky130A.lyp"))
    # Magic writes a low tap density marker (81/14) into large top cells; it is no drawn layer.
    layers = view.begin_layers()
    while not layers.at_end():
        if layers.current().source_layer == 81 and layers.current().source_datatype == 14:
            node = layers.current().dup()
            node.visible = False
            view.set_layer_properties(layers, node)
        layers.next()
    view.max_hier()
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.set_config("text-visible", "true")
    box = view.active_cellview().cell.dbbox()
    view.zoom_box(box.enlarged(box.width() * 0.01, box.height() * 0.01))
    height = int(args.width * box.height() / box.width())
    view.save_image(args.png, args.width, height)


if __name__ == "__main__":
    main()
