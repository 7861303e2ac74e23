"""rolux datasheet plots: the drawn first-integrator core (the curves are tools/curves.py's).

    $PYTHON_EXE tools/plots.py layout [OUT.png]     (default doc/plots/layout.png)
"""

import os
import struct
import sys
import zlib

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
GDS = [os.path.join(ROOT, "build", "layout", c + ".gds") for c in ("ota1", "int1_sc")]
OUT = os.path.join(ROOT, "doc", "plots", "layout.png")
CAPTION = "Made by tools/plots.py from build/layout/ota1.gds and int1_sc.gds (make gds)"

# (GDS layer, datatype, legend name, colour, KLayout dither pattern: 0 solid, 1 hollow, 2 dots,
# 4/8 hatches, 5/9 light hatches); the rest of the layers is not shown
LAYERS = [
    (64, 20, "nwell", 0xC8B860, 1),
    (65, 20, "diff", 0x2CA02C, 0),
    (66, 20, "poly", 0xD62728, 8),
    (67, 20, "li1", 0x9467BD, 1),
    (68, 20, "met1", 0x1F77B4, 4),
    (69, 20, "met2", 0xE377C2, 9),
    (70, 20, "met3", 0xFF9F1C, 5),
    (89, 44, "capm (MIM)", 0x8C564B, 9),
    (71, 20, "met4", 0x17BECF, 1),
]
INK = (1000, 0)                 # labels, legend, scale bar, caption


def png_text(path, key, text):
    """Insert a tEXt chunk after the PNG's header chunk."""
    with open(path, "rb") as f:
        data = f.read()
    if data[:8] != b"\x89PNG\r\n\x1a\n":
        raise SystemExit(f"{path}: not a PNG")
    cut = 8 + 12 + struct.unpack(">I", data[8:12])[0]
    body = key.encode("latin-1") + b"\0" + text.encode("latin-1")
    chunk = struct.pack(">I", len(body)) + b"tEXt" + body
    chunk += struct.pack(">I", zlib.crc32(b"tEXt" + body) & 0xFFFFFFFF)
    with open(path, "wb") as f:
        f.write(data[:cut] + chunk + data[cut:])


def layout(gds_files=GDS, out=OUT, width_px=1400):
    """The drawn first-integrator core as a PNG, from the cells' GDS files (make gds; a missing or
    empty one fails), read with KLayout's Python module: both cells side by side with their main
    layers coloured, a legend, a scale bar, the cell names and the caption, all drawn as shapes; the
    caption is also written into the PNG's tEXt chunk."""
    import klayout.db as db
    import klayout.lay as lay

    ly = db.Layout()
    ly.dbu = 0.001
    top = ly.create_cell("int1_core_plot")
    ink = ly.layer(*INK)
    gen = db.TextGenerator.default_generator()

    def write(text, x, y, h):
        top.shapes(ink).insert(gen.text(text, ly.dbu, h).moved(round(x / ly.dbu), round(y / ly.dbu)))

    x = 0.0
    for path in gds_files:
        if not os.path.isfile(path) or os.path.getsize(path) == 0:
            raise SystemExit(f"missing or empty GDS: {path} (make gds)")
        part = db.Layout()
        part.read(path)
        src = part.top_cell()
        cell = ly.create_cell(src.name)
        cell.copy_tree(src)
        box = cell.dbbox()
        top.insert(db.DCellInstArray(cell.cell_index(), db.DTrans(x - box.left, -box.bottom)))
        write(f"{src.name}  {box.width():.0f} x {box.height():.0f} um", x, box.height() + 12, 16)
        x += box.width() + 60
    span = x - 60

    # legend along the top right, scale bar and caption below
    lx, ly_ = span + 30, 0.0
    for layer, dt, name, _, _ in reversed(LAYERS):
        top.shapes(ly.layer(layer, dt)).insert(db.DBox(lx, ly_, lx + 18, ly_ + 12))
        write(name, lx + 26, ly_, 12)
        ly_ += 22
    top.shapes(ink).insert(db.DBox(0, -40, 100, -34))
    write("100 um", 0, -62, 14)
    write(CAPTION, 140, -62, 14)

    tmp = out + ".tmp.gds"
    os.makedirs(os.path.dirname(out) or ".", exist_ok=True)
    ly.write(tmp)
    view = lay.LayoutView()
    try:
        view.load_layout(tmp, False)
        view.clear_layers()
        for layer, dt, _, colour, pattern in LAYERS + [INK + (None, 0x000000, 0)]:
            node = lay.LayerPropertiesNode()
            node.source = f"{layer}/{dt}@1"
            node.fill_color = colour
            node.frame_color = colour
            node.dither_pattern = pattern
            view.insert_layer(view.end_layers(), node)
        view.set_config("background-color", "#ffffff")
        view.set_config("grid-visible", "false")
        view.set_config("text-visible", "false")
        view.max_hier()
        view.zoom_fit()
        view.save_image(out, width_px, int(width_px * 0.5))
    finally:
        os.remove(tmp)
    png_text(out, "Comment", CAPTION)
    print(f"wrote {out} ({os.path.getsize(out)} bytes)")
    return out


def main(argv):
    if len(argv) < 2 or argv[1] not in ("layout",):
        raise SystemExit("usage: plots.py layout [OUT.png]")
    layout(out=argv[2] if len(argv) > 2 else OUT)
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
