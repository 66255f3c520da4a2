# Ring layout picture

import argparse
import os
import pathlib

import klayout.lay as lay


def main():
    parser = argparse.ArgumentParser(description="Draw the ring's GDS as a PNG with the kit's layer colours.")
    parser.add_argument("--gds", default="build/layout/ring.gds")
    parser.add_argument("--out", default="doc/ring_layout.png")
    args = parser.parse_args()

    # Load the layout with the kit's layer properties
    gds = pathlib.Path(args.gds)
    if not gds.is_file():
        raise SystemExit(f"layout plot: {gds} is missing; run make layout first")
    properties = pathlib.Path(os.environ["PDK_ROOT"]) / "sky130A/libs.tech/klayout/tech/sky130A.lyp"
    view = lay.LayoutView()
    view.load_layout(str(gds), True)
    if properties.is_file():
        view.load_layer_props(str(properties))
    view.max_hier()
    view.zoom_fit()

    # Write a small picture
    view.save_image(args.out, 1400, 260)
    print(f"layout plot: wrote {args.out}")


if __name__ == "__main__":
    main()
