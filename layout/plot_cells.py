"""PNG views of the drawn cells for the documentation."""

import struct
import sys
import zlib
from pathlib import Path

import klayout.db as db
import klayout.lay as lay

ROOT = Path(__file__).resolve().parent.parent

# layer, colour, dither pattern
STYLE = [
    ((64, 20), 0x6a9a5b, 5),
    ((65, 20), 0x2e8b57, 0),
    ((65, 44), 0x8fbc8f, 0),
    ((66, 20), 0xd04040, 0),
    ((67, 20), 0x9a7fd1, 9),
    ((68, 20), 0x3a6fd8, 2),
    ((69, 20), 0xd8a63a, 3),
    ((70, 20), 0x40b0b0, 4),
    ((71, 20), 0x9050b0, 6),
    ((89, 44), 0x703070, 1),
]


def tag(path, text):
    """Put a tEXt chunk naming its source right after the PNG header chunk."""
    data = path.read_bytes()
    body = b"Software\0" + text.encode()
    chunk = struct.pack(">I", len(body)) + b"tEXt" + body + struct.pack(">I", zlib.crc32(b"tEXt" + body))
    end = 8 + 25  # signature and IHDR
    path.write_bytes(data[:end] + chunk + data[end:])


def plot(name, width=480):
    gds = ROOT / "build" / "gds" / f"{name}.gds"
    if not gds.exists():
        return None
    view = lay.LayoutView()
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.set_config("text-visible", "false")
    index = view.load_layout(str(gds), False)
    layout = view.cellview(index).layout()
    for (layer, datatype), colour, pattern in STYLE:
        if layout.find_layer(layer, datatype) is None:
            continue
        props = lay.LayerPropertiesNode()
        props.source = f"{layer}/{datatype}@1"
        props.fill_color = props.frame_color = colour
        props.dither_pattern = pattern
        view.insert_layer(view.end_layers(), props)
    view.max_hier()
    view.zoom_fit()
    box = layout.top_cell().dbbox()
    height = int(width * box.height() / box.width())
    path = ROOT / "doc" / f"{name}_layout.png"
    view.save_image(str(path), width, height)
    tag(path, f"layout/plot_cells.py from build/gds/{name}.gds")
    print(f"{path.relative_to(ROOT)}: {path.stat().st_size // 1024} kB")
    return path


if __name__ == "__main__":
    if plot("ota_aux") is None:
        sys.exit("build/gds/ota_aux.gds is missing: run layout/draw_otas.py first")
    plot("ota_main")
