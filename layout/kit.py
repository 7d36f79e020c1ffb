"""Kit cells and drawing helpers shared by the layout scripts"""

import math
import os
import sys
import tempfile

import gdstk

# layers
ACTIV, GATPOLY, CONT, NSD, EXTBLOCK = (1, 0), (5, 0), (6, 0), (7, 0), (111, 0)
NWELL = (31, 0)
METAL1, METAL2, METAL3, METAL4, METAL5 = (8, 0), (10, 0), (30, 0), (50, 0), (67, 0)
VIA1, VIA2, VIA3, VIA4 = (19, 0), (29, 0), (49, 0), (66, 0)
VMIM = (129, 0)
TOPVIA1, TOPMETAL1, TOPVIA2, TOPMETAL2 = (125, 0), (126, 0), (133, 0), (134, 0)
METALS = [METAL1, METAL2, METAL3, METAL4, METAL5, TOPMETAL1, TOPMETAL2]
VIAS = {  # cut, size, space, enclosure
    METAL1: (VIA1, 0.19, 0.30, 0.06),
    METAL2: (VIA2, 0.19, 0.30, 0.06),
    METAL3: (VIA3, 0.19, 0.30, 0.06),
    METAL4: (VIA4, 0.19, 0.30, 0.06),
    METAL5: (TOPVIA1, 0.42, 0.42, 0.42),
    TOPMETAL1: (TOPVIA2, 0.9, 1.06, 0.5),
}


def kit_library():
    """KLayout's database with the kit's SG13_dev PCells registered."""
    pdk = os.environ.get("PDK_ROOT", "/opt/pdk")
    base = f"{pdk}/ihp-sg13g2/libs.tech/klayout/python"
    sys.path[:0] = [base, f"{base}/pycell4klayout-api/source/python"]
    import klayout.db as db

    # load the PCells with a temporary folder of this process's own
    # The kit writes each module it preprocesses under a fixed name in the temporary folder and
    # removes it after, so two scripts that load the kit at once remove each other's files.
    saved = tempfile.tempdir
    with tempfile.TemporaryDirectory(prefix="kit-") as folder:
        tempfile.tempdir = folder
        try:
            import sg13g2_pycell_lib  # noqa: F401
        finally:
            tempfile.tempdir = saved
    return db


def kit_cell(db, library, name, params, cell_name):
    """One of the kit's PCells, made by KLayout and read back as a plain cell."""
    # make one PCell at a time
    layout = db.Layout()
    layout.dbu = 0.001
    pcell = layout.create_cell(name, "SG13_dev", params)
    top = layout.create_cell(cell_name)
    top.insert(db.CellInstArray(pcell.cell_index(), db.Trans()))
    top.flatten(True)

    # hand it over through a GDS file
    with tempfile.TemporaryDirectory() as folder:
        path = os.path.join(folder, "cell.gds")
        options = db.SaveLayoutOptions()
        options.add_cell(top.cell_index())
        layout.write(path, options)
        cell = gdstk.read_gds(path).cells
    cell = next(c for c in cell if c.name == cell_name)
    library.add(cell)
    return cell


def boxes(cell, layer):
    """Bounding boxes of one layer's shapes, left to right."""
    found = [p.bounding_box() for p in cell.polygons if (p.layer, p.datatype) == layer]
    return sorted(found, key=lambda b: (b[0][0], b[0][1]))


class Drawing:
    """Rectangles of one half, x mirrored by side (-1 for p, +1 for n)."""

    def __init__(self, cell, side=1):
        self.cell, self.side = cell, side

    def rect(self, layer, x0, y0, x1, y1):
        x0, x1 = sorted((self.side * x0, self.side * x1))
        self.cell.add(gdstk.rectangle((x0, y0), (x1, y1), layer=layer[0], datatype=layer[1]))

    def vias(self, lower, x0, y0, x1, y1):
        """Fill a box with the cuts from one metal to the next."""
        cut, size, space, enclosure = VIAS[lower]
        x0, x1, y0, y1 = x0 + enclosure, x1 - enclosure, y0 + enclosure, y1 - enclosure
        columns = max(1, int((x1 - x0 + space) // (size + space)))
        rows = max(1, int((y1 - y0 + space) // (size + space)))
        left = (x0 + x1 - columns * size - (columns - 1) * space) / 2
        bottom = (y0 + y1 - rows * size - (rows - 1) * space) / 2
        for i in range(columns):
            for j in range(rows):
                x = left + i * (size + space)
                y = bottom + j * (size + space)
                self.rect(cut, x, y, x + size, y + size)

    def stack(self, lower, upper, x0, y0, x1, y1):
        """Metal on every level from lower to upper over one box, with cuts between."""
        first, last = METALS.index(lower), METALS.index(upper)
        for level in range(first, last + 1):
            self.rect(METALS[level], x0, y0, x1, y1)
            if level < last:
                self.vias(METALS[level], x0, y0, x1, y1)


def label(top, name, layer, x, y, half=0.2):
    """A port: text and pin shape on one metal of the top cell."""
    top.add(gdstk.rectangle((x - half, y - half), (x + half, y + half), layer=layer[0], datatype=2))
    top.add(gdstk.Label(name, (x, y), layer=layer[0], texttype=25))


def net_name(top, name, layer, x, y):
    """A net name on one metal of the top cell, with no pin, so it adds no port."""
    top.add(gdstk.Label(name, (x, y), layer=layer[0], texttype=25))


def place(top, cell, origin, side, rotation=0.0):
    """Place a kit cell, mirrored in x on the n side."""
    x, y = origin
    if side > 0:
        top.add(gdstk.Reference(cell, (-x, y), rotation=math.pi - rotation, x_reflection=True))
    else:
        top.add(gdstk.Reference(cell, (x, y), rotation=rotation))


def check_resistor(cell, layers=(EXTBLOCK, NSD)):
    """Stop if a kit resistor lacks the layers that Magic needs to see it: EXTBlock and nSD on rhigh,
    EXTBlock on rppd."""
    for layer in layers:
        if not boxes(cell, layer):
            raise SystemExit(f"layout: {cell.name} has no shape on {layer[0]}/{layer[1]}")
