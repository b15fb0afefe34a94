#!/usr/bin/env python3
# Core layout picture for the documentation

import os
import struct
import sys
import zlib
from pathlib import Path

import klayout.lay as lay

ROOT = Path(__file__).resolve().parent.parent
GDS = ROOT / "build" / "layout" / "idac8_core.gds"
PNG = ROOT / "doc" / "core_layout.png"
LAYERS = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2" / "libs.tech" / "klayout" / "tech" / "sg13g2.lyp"
HEIGHT = 900


# Name the generator in a tEXt chunk right after the header
def tag(path, text):
    data = path.read_bytes()
    body = b"Software\0" + text.encode()
    chunk = struct.pack(">I", len(body)) + b"tEXt" + body + struct.pack(">I", zlib.crc32(b"tEXt" + body))
    end_of_header = 8 + 25
    path.write_bytes(data[:end_of_header] + chunk + data[end_of_header:])


def main():
    if not GDS.exists():
        sys.exit(f"plot_core_layout: {GDS} is missing, run make layout first")

    # Load the stream file with the kit's layer colours, all levels shown
    view = lay.LayoutView()
    view.load_layout(str(GDS), True)
    if LAYERS.exists():
        view.load_layer_props(str(LAYERS))
    view.max_hier()
    view.zoom_fit()

    # Size the picture to the cell's aspect ratio
    box = view.active_cellview().cell.dbbox()
    width = int(HEIGHT * box.width() / box.height())
    view.save_image_with_options(str(PNG), width, HEIGHT, 0, 0, 0, box, False)
    tag(PNG, "scripts/plot_core_layout.py from build/layout/idac8_core.gds (make layout)")
    print(f"plot_core_layout: wrote {PNG} ({width} x {HEIGHT}, {PNG.stat().st_size // 1024} kB)")


if __name__ == "__main__":
    main()
