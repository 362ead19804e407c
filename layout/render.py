"""Layout picture"""

import os
import sys
from pathlib import Path

import klayout.lay as lay


def main(argv):
    if len(argv) not in (3, 5):
        print("usage: render.py LAYOUT.gds PICTURE.png [WIDTH HEIGHT]", file=sys.stderr)
        return 2
    gds, png = Path(argv[1]), Path(argv[2])
    width, height = (int(argv[3]), int(argv[4])) if len(argv) == 5 else (1200, 600)
    properties = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "sky130A/libs.tech/klayout/tech/sky130A.lyp"
    for needed in (gds, properties):
        if not needed.is_file():
            print(f"render: {needed} is missing", file=sys.stderr)
            return 1

    # draw every level with the kit's colours
    view = lay.LayoutView()
    view.load_layout(str(gds), True)
    view.max_hier()
    view.load_layer_props(str(properties))
    view.zoom_fit()
    view.save_image(str(png), width, height)
    print(f"render: wrote {png}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
