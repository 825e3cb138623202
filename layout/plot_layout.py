# Writes doc/plots/ring_layout.png, the picture of the drawn ring, from build/layout/ring.gds

import struct
import sys
import zlib

import klayout.db as db
import klayout.lay as lay

# GDS layer, datatype: colour, stipple (0 is solid, 1 is hollow), frame width
STYLE = {
    (64, 20): (0x8fc98f, 1, 1),   # nwell
    (65, 20): (0x2e9e2e, 0, 0),   # diff
    (66, 20): (0xd33f3f, 0, 0),   # poly
    (67, 20): (0x9aa7ff, 0, 0),   # li
    (68, 20): (0x2f55e0, 0, 0),   # met1
    (69, 20): (0xc400c4, 0, 0),   # met2
    (70, 20): (0x20b8b8, 1, 1),   # met3
    (89, 44): (0x9a6a1a, 1, 2),   # capm
    (71, 20): (0xf08c00, 1, 1),   # met4
}
PIXELS = (1100, 1000)


def plot(gds, png):
    print(f"plot_layout: reading {gds}")
    view = lay.LayoutView()
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.set_config("text-visible", "true")
    view.set_config("text-color", "#000000")
    view.load_layout(gds, True)
    view.max_hier()

    # Show only the styled layers
    layer = view.begin_layers()
    while not layer.at_end():
        properties = layer.current()
        key = (properties.source_layer, properties.source_datatype)
        properties.visible = key in STYLE
        if key in STYLE:
            colour, stipple, frame = STYLE[key]
            properties.fill_color = colour
            properties.frame_color = colour
            properties.dither_pattern = stipple
            properties.width = frame
        view.set_layer_properties(layer, properties)
        layer.next()

    view.zoom_fit()
    view.save_image(png, *PIXELS)
    mark(png, f"Written by layout/plot_layout.py from {gds}")
    print(f"plot_layout: wrote {png}")


def mark(png, text):
    """Put a text chunk with the generator's name after the PNG header."""
    with open(png, "rb") as file:
        data = file.read()
    if data[:8] != b"\x89PNG\r\n\x1a\n":
        raise SystemExit(f"plot_layout: {png} is not a PNG")
    end = 8 + 8 + struct.unpack(">I", data[8:12])[0] + 4
    body = b"Comment\x00" + text.encode("latin-1")
    chunk = struct.pack(">I", len(body)) + b"tEXt" + body + struct.pack(">I", zlib.crc32(b"tEXt" + body))
    with open(png, "wb") as file:
        file.write(data[:end] + chunk + data[end:])


if __name__ == "__main__":
    if len(sys.argv) != 3:
        raise SystemExit("usage: plot_layout.py LAYOUT.gds PICTURE.png")
    plot(sys.argv[1], sys.argv[2])
