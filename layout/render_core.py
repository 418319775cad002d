"""Renders build/layout/lauvref_core.gds to doc/lauvref_core_layout.png."""

import os
import struct
import sys
import zlib

import klayout.lay as lay

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
PDK_ROOT = os.environ.get("PDK_ROOT", "/opt/pdk")
GDS = os.path.join(ROOT, "build/layout/lauvref_core.gds")
PNG = os.path.join(ROOT, "doc/lauvref_core_layout.png")
LYP = os.path.join(PDK_ROOT, "sky130A/libs.tech/klayout/tech/sky130A.lyp")

# drawn layers worth seeing and the boundary; implants and markers would hide the devices
SHOWN = {(64, 20), (65, 20), (65, 44), (66, 20), (79, 20), (67, 20), (68, 20), (69, 20), (70, 20), (71, 20), (235, 4)}


def tag(path, key, text):
    """Adds a tEXt chunk after the PNG header."""
    with open(path, "rb") as handle:
        data = handle.read()
    payload = key.encode() + b"\0" + text.encode()
    chunk = struct.pack(">I", len(payload)) + b"tEXt" + payload
    chunk += struct.pack(">I", zlib.crc32(b"tEXt" + payload))
    header = 8 + 25
    with open(path, "wb") as handle:
        handle.write(data[:header] + chunk + data[header:])


def main():
    size = int(sys.argv[1]) if len(sys.argv) > 1 else 900
    view = lay.LayoutView()
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.set_config("text-visible", "true")
    view.load_layout(GDS, True)
    view.load_layer_props(LYP)
    view.max_hier()
    layout = view.active_cellview().layout()
    for node in view.each_layer():
        info = layout.get_info(node.layer_index()) if node.layer_index() >= 0 else None
        node.visible = info is not None and (info.layer, info.datatype) in SHOWN
        if info is not None and (info.layer, info.datatype) == (235, 4):
            node.dither_pattern = 1
    view.zoom_fit()
    box = view.box()
    height = int(size * box.height() / box.width())
    view.save_image(PNG, size, height)
    tag(PNG, "Software", "layout/render_core.py from build/layout/lauvref_core.gds")
    print(f"wrote {os.path.relpath(PNG, ROOT)}, {os.path.getsize(PNG) // 1024} kB")


if __name__ == "__main__":
    main()
