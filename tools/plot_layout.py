# ==============================================================================
# plot_layout.py : PNG of a drawn GDS for the datasheet
# ==============================================================================
import argparse
import os

import klayout.db as db
import klayout.lay as lay


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("gds")
    parser.add_argument("png")
    parser.add_argument("--width", type=int, default=900)
    args = parser.parse_args()

    view = lay.LayoutView()
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.set_config("text-visible", "false")
    view.load_layout(args.gds, False)
    view.max_hier()

    # layer, datatype, colour, dither pattern
    layers = [
        (64, 20, 0xd8d0a0, 1),
        (65, 20, 0x30a030, 1),
        (66, 20, 0xd03030, 1),
        (68, 20, 0x3050d0, 5),
        (69, 20, 0xc040c0, 9),
        (70, 20, 0x20b0b0, 5),
        (71, 20, 0xe08020, 9),
        (89, 44, 0x806040, 2),
    ]
    view.clear_layers()
    for layer, datatype, colour, dither in layers:
        node = lay.LayerProperties()
        node.source = f"{layer}/{datatype}@1"
        node.fill_color = colour
        node.frame_color = colour
        node.dither_pattern = dither
        view.insert_layer(view.end_layers(), node)

    view.zoom_fit()
    box = view.box()
    height = int(args.width * box.height() / box.width())
    os.makedirs(os.path.dirname(os.path.abspath(args.png)), exist_ok=True)
    view.save_image_with_options(args.png, args.width, height, 0, 0, 0, db.DBox(), False)


if __name__ == "__main__":
    main()
