"""Picture of a layout for the docs."""

import os
import sys

import klayout.db as db
import klayout.lay as lay


def main():
    gds, png = sys.argv[1], sys.argv[2]
    width = int(sys.argv[3]) if len(sys.argv) > 3 else 900
    props = os.path.join(os.environ["PDK_ROOT"], "sky130A/libs.tech/klayout/tech/sky130A.lyp")

    view = lay.LayoutView()
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.set_config("text-visible", "false")
    view.load_layout(gds, True)
    view.load_layer_props(props)
    view.max_hier()

    # Hide implants, markers and cut layers so that the picture shows the devices and wiring
    shown = {(64, 20), (65, 20), (66, 20), (67, 20), (68, 20), (69, 20), (70, 20),
             (71, 20), (89, 44), (64, 18)}
    layout = view.cellview(0).layout()
    it = view.begin_layers()
    while not it.at_end():
        node = it.current()
        info = layout.get_info(node.layer_index()) if node.layer_index() >= 0 else None
        node.visible = info is not None and (info.layer, info.datatype) in shown
        view.set_layer_properties(it, node)
        it.next()

    box = layout.top_cell().dbbox().enlarged(2.0, 2.0)
    view.zoom_box(box)
    height = int(width * box.height() / box.width())
    print(f"writing {png} ({width} x {height} px)")
    view.save_image(png, width, height)


if __name__ == "__main__":
    main()
