"""Layout picture"""

import os
import sys

import klayout.lay as lay

WIDTH = 900
HEIGHT = 700


def main(arguments):
    if len(arguments) != 2:
        print("usage: render.py LAYOUT.gds PICTURE.png", file=sys.stderr)
        return 2
    source, picture = arguments
    properties = os.path.join(os.environ["PDK_ROOT"], "sky130A/libs.tech/klayout/tech/sky130A.lyp")
    print(f"drawing {source} into {picture}")

    # Load the layout with the kit's layer colours
    view = lay.LayoutView()
    view.load_layout(source, True)
    view.load_layer_props(properties)
    view.max_hier()
    view.zoom_fit()

    view.save_image(picture, WIDTH, HEIGHT)
    if not os.path.getsize(picture):
        print(f"error: no picture written for {source}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
