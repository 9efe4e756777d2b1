"""Layout picture"""
import os
import sys

import klayout.db as db
import klayout.lay as lay


def plot(gds, png, width=900):
    view = lay.LayoutView()
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    props = os.path.join(os.environ.get("PDK_ROOT", "/opt/pdk"),
                         "ihp-sg13g2/libs.tech/klayout/tech/sg13g2.lyp")
    view.load_layout(gds, True)
    if os.path.exists(props):
        view.load_layer_props(props)
    view.max_hier()
    view.zoom_fit()
    box = view.active_cellview().cell.dbbox()
    height = max(200, int(width * box.height() / max(box.width(), 1e-3)))
    view.save_image(png, width, min(height, 1600))
    print(f"plot_layout: {png} from {gds}")


if __name__ == "__main__":
    if len(sys.argv) not in (3, 4):
        sys.exit("usage: plot_layout.py IN.gds OUT.png [WIDTH]")
    plot(sys.argv[1], sys.argv[2], *(int(width) for width in sys.argv[3:]))
