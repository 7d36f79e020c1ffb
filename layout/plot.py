"""Layout picture of a drawn block"""

import argparse
import os

import klayout.lay as lay

# layers worth seeing at this scale, as (layer, datatype)
SHOWN = {(1, 0), (5, 0), (8, 0), (10, 0), (30, 0), (50, 0), (67, 0), (36, 0), (126, 0), (134, 0), (128, 0)}


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("gds")
    parser.add_argument("png")
    parser.add_argument("--width", type=int, default=520)
    args = parser.parse_args()
    print(f"plot: reading {args.gds}")

    # load with the kit's colours
    view = lay.LayoutView()
    pdk = os.environ.get("PDK_ROOT", "/opt/pdk")
    view.load_layout(args.gds, True)
    view.load_layer_props(f"{pdk}/ihp-sg13g2/libs.tech/klayout/tech/sg13g2.lyp")
    view.max_hier()

    # hide what clutters the picture
    for layer in view.each_layer():
        layer.visible = (layer.source_layer, layer.source_datatype) in SHOWN
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.set_config("text-visible", "true")
    view.zoom_fit()

    # keep the picture's aspect that of the cell
    box = view.active_cellview().cell.dbbox()
    height = int(args.width * box.height() / box.width())
    view.zoom_box(box.enlarged(2.0, 2.0))
    view.save_image(args.png, args.width, height)
    print(f"plot: wrote {args.png} ({os.path.getsize(args.png) // 1024} kB)")


if __name__ == "__main__":
    main()
