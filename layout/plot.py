"""Plots a GDS to a PNG with the kit's KLayout layer colours.

    $PYTHON_EXE layout/plot.py build/layout/dropout_detector.gds doc/dropout_detector_layout.png [width_px]

Run it with the Python that holds the klayout module ($PYTHON_EXE).
"""
import os
import struct
import sys
import zlib
from pathlib import Path

import klayout.db as db
import klayout.lay as lay


def add_text(png: Path, text: dict[str, str]) -> None:
    """PNG tEXt chunks (keyword, Latin-1 text) put before the file's IEND chunk."""
    data = png.read_bytes()
    end = data.rindex(b"IEND") - 4
    chunks = b""
    for key, value in text.items():
        body = key.encode("latin-1") + b"\0" + value.encode("latin-1")
        chunks += (struct.pack(">I", len(body)) + b"tEXt" + body
                   + struct.pack(">I", zlib.crc32(b"tEXt" + body) & 0xFFFFFFFF))
    png.write_bytes(data[:end] + chunks + data[end:])


def main() -> None:
    if len(sys.argv) not in (3, 4):
        sys.exit(__doc__)
    gds, png = Path(sys.argv[1]), Path(sys.argv[2])
    width = int(sys.argv[3]) if len(sys.argv) == 4 else 900
    if not gds.is_file():
        sys.exit(f"{gds}: no such layout")
    lyp = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "sky130A/libs.tech/klayout/tech/sky130A.lyp"
    view = lay.LayoutView()
    view.load_layout(str(gds), True)
    if lyp.is_file():
        view.load_layer_props(str(lyp))
    view.max_hier()
    view.zoom_fit()
    box = view.active_cellview().cell.dbbox()
    height = max(1, int(width * box.height() / box.width()))
    view.save_image(str(png), width, height)
    add_text(png, {"Software": "layout/plot.py (make layout-png)",
                   "Description": f"{gds.name}: the layout drawn by layout/{gds.stem}.py "
                                  "(make layout), in the kit's KLayout layer colours"})
    print(f"{png}: {width} x {height} px, {box.width():.1f} x {box.height():.1f} um")


if __name__ == "__main__":
    main()
