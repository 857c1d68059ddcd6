"""Layout picture."""
import argparse

import klayout.lay as lay


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--gds", default="build/layout/biquad_hq.gds")
    parser.add_argument("--output", default="doc/biquad_hq_layout.png")
    parser.add_argument("--width", type=int, default=900)
    parser.add_argument("--height", type=int, default=960)
    args = parser.parse_args()

    # render every level flat, fitted to the picture
    print(f"rendering {args.gds}")
    view = lay.LayoutView()
    view.load_layout(args.gds, 0)
    view.max_hier()
    view.zoom_fit()
    view.save_image(args.output, args.width, args.height)
    print(f"wrote {args.output}")


if __name__ == "__main__":
    main()
