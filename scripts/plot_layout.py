"""Layout picture."""
import argparse

import klayout.lay as lay


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--gds", default="build/layout/biquad_hq.gds")
    parser.add_argument("--output", default="doc/biquad_hq_layout.png")
    parser.add_argument("--width", type=int, default=560, help="pixels; the height follows the layout")
    args = parser.parse_args()

    # load every level, fitted to the picture
    print(f"rendering {args.gds}")
    view = lay.LayoutView()
    view.load_layout(args.gds, 0)
    view.max_hier()
    view.zoom_fit()

    # keep the layout's aspect ratio, with a little room for the labels
    box = view.cellview(0).layout().top_cell().dbbox()
    height = int(args.width * box.height() / box.width() * 1.04)
    view.save_image(args.output, args.width, height)
    print(f"wrote {args.output}, {args.width} x {height} pixels, layout {box.width():.1f} x {box.height():.1f} um")


if __name__ == "__main__":
    main()
