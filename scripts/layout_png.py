"""Layout picture"""

import os
import sys

import klayout.db as db
import klayout.lay as lay


def main():
    source, target = sys.argv[1], sys.argv[2]
    width = int(sys.argv[3]) if len(sys.argv) > 3 else 1200
    print(f"layout_png: drawing {source}")
    view = lay.LayoutView()
    view.load_layout(source)
    layers = os.path.expandvars("$PDK_ROOT/ihp-sg13g2/libs.tech/klayout/tech/sg13g2.lyp")
    view.load_layer_props(layers)
    view.max_hier()
    view.zoom_fit()
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.set_config("text-visible", "false")
    view.save_image(target, width, width)
    print(f"layout_png: wrote {target}")


if __name__ == "__main__":
    main()
