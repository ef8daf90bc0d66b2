# schtill layout pictures

import os

import pya

CELLS = ["schtill_comp", "schtill_ccfb", "schtill_pass", "schtill_ea"]
TECH = os.path.join(os.environ.get("PDK_ROOT", "/opt/pdk"), "ihp-sg13g2", "libs.tech", "klayout", "tech", "sg13g2.lyp")


def main():
    source = os.environ.get("GDS_DIR", "build/gds")
    target = os.environ.get("IMG_DIR", "doc/img")
    os.makedirs(target, exist_ok=True)
    for name in os.environ.get("CELLS", " ".join(CELLS)).split():
        path = os.path.join(source, f"{name}.gds")
        if not os.path.exists(path):
            raise RuntimeError(f"{path} is missing, run make gds first")

        # Load the cell with the kit's layer colours
        view = pya.LayoutView()
        view.load_layout(path, True)
        view.load_layer_props(TECH)
        view.set_config("background-color", "#ffffff")
        view.set_config("grid-visible", "false")
        view.set_config("text-visible", "true")
        view.max_hier()
        view.zoom_fit()

        # Keep the long side near 1200 pixels
        box = view.cellview(0).cell.dbbox()
        scale = 1200 / max(box.width(), box.height())
        width, height = int(box.width() * scale) + 40, int(box.height() * scale) + 40
        picture = os.path.join(target, f"layout_{name.removeprefix('schtill_')}.png")
        view.save_image(picture, width, height)
        print(f"wrote {picture}, {os.path.getsize(picture) // 1024} kB", flush=True)


main()
