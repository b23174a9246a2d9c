import argparse
import os

import klayout.db as db
import klayout.lay as lay

LAYER_PROPERTIES = os.path.join(os.environ.get("PDK_ROOT", "/opt/pdk"),
                                "ihp-sg13g2/libs.tech/klayout/tech/sg13g2.lyp")


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("gds")
    parser.add_argument("png")
    parser.add_argument("--size", type=int, default=600, help="width and height in pixels")
    arguments = parser.parse_args()
    if not os.path.exists(arguments.gds):
        raise SystemExit(f"flow_png: {arguments.gds} is missing, so run make flow first")

    # pin names overlap at this size
    view = lay.LayoutView()
    view.set_config("text-visible", "false")
    view.load_layout(arguments.gds)
    view.load_layer_props(LAYER_PROPERTIES)
    view.max_hier()
    view.zoom_fit()
    view.save_image_with_options(arguments.png, arguments.size, arguments.size, 0, 0, 0, db.DBox(), False)


if __name__ == "__main__":
    main()
