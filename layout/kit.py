# Layout primitives and the kit's PCells

import os
import shutil
import sys
import tempfile
from pathlib import Path

GRID = 0.005

LAYERS = {
    "Activ": (1, 0), "GatPoly": (5, 0), "Cont": (6, 0), "pSD": (14, 0), "Substrate": (40, 0),
    "Metal1": (8, 0), "Via1": (19, 0), "Metal2": (10, 0), "Via2": (29, 0), "Metal3": (30, 0),
    "Via3": (49, 0), "Metal4": (50, 0), "Via4": (66, 0), "Metal5": (67, 0),
    "TopVia1": (125, 0), "TopMetal1": (126, 0), "NoMetFiller": (160, 0), "NWell": (31, 0),
}


def snap(value):
    return round(value / GRID) * GRID


def via_grid(x0, y0, x1, y1, size=0.19, space=0.29, margin=0.05):
    # columns, rows and the lower left via of an array centred in a box
    x0, x1 = sorted((x0, x1))
    y0, y1 = sorted((y0, y1))
    columns = int((x1 - x0 - 2 * margin + space) // (size + space) + 1e-9)
    rows = int((y1 - y0 - 2 * margin + space) // (size + space) + 1e-9)
    left = snap((x0 + x1) / 2 - (columns * (size + space) - space) / 2)
    bottom = snap((y0 + y1) / 2 - (rows * (size + space) - space) / 2)
    return columns, rows, left, bottom


class Drawing:
    """Boxes, via arrays, labels and placed cells in one flat top cell."""

    def __init__(self, name):
        import gdstk
        self.gdstk = gdstk
        self.library = gdstk.Library(unit=1e-6, precision=1e-9)
        self.top = self.library.new_cell(name)

    def box(self, layer, x0, y0, x1, y1, datatype=None):
        number, purpose = LAYERS[layer]
        x0, x1 = sorted((snap(x0), snap(x1)))
        y0, y1 = sorted((snap(y0), snap(y1)))
        self.top.add(self.gdstk.rectangle((x0, y0), (x1, y1), layer=number,
                                          datatype=purpose if datatype is None else datatype))

    def vias(self, layer, x0, y0, x1, y1, size=0.19, space=0.29, margin=0.05):
        columns, rows, left, bottom = via_grid(x0, y0, x1, y1, size, space, margin)
        if columns < 1 or rows < 1:
            raise ValueError(f"no room for {layer} in ({x0:.3f}, {y0:.3f}; {x1:.3f}, {y1:.3f})")
        for column in range(columns):
            for row in range(rows):
                x, y = left + column * (size + space), bottom + row * (size + space)
                self.box(layer, x, y, x + size, y + size)

    def label(self, layer, text, x0, y0, x1, y1):
        number, _ = LAYERS[layer]
        self.box(layer, x0, y0, x1, y1)
        self.box(layer, x0, y0, x1, y1, datatype=2)
        centre = (snap((x0 + x1) / 2), snap((y0 + y1) / 2))
        for texttype in (25, 2):
            self.top.add(self.gdstk.Label(text, centre, layer=number, texttype=texttype))

    def place(self, cell, origin, rotation=0.0):
        self.top.add(self.gdstk.Reference(cell, (snap(origin[0]), snap(origin[1])), rotation=rotation))

    def ptap(self, x0, y0, x1, y1):
        for layer in ("Activ", "Substrate", "Metal1"):
            self.box(layer, x0, y0, x1, y1)
        self.box("pSD", x0 - 0.1, y0 - 0.1, x1 + 0.1, y1 + 0.1)
        self.vias("Cont", x0, y0, x1, y1, size=0.16, space=0.20, margin=0.12)

    def write(self, path):
        self.top.flatten()
        path.parent.mkdir(parents=True, exist_ok=True)
        self.library.write_gds(str(path))




def kit_cells(block, requests):
    """Draw each requested device with the kit's own PCell code, one at a time, as a flat gdstk
    cell named after the block, with the PCell's texts removed."""
    import gdstk
    pdk = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2" / "libs.tech" / "klayout" / "python"
    sys.path[:0] = [str(pdk), str(pdk / "pycell4klayout-api" / "source" / "python")]
    import pya

    # The kit's library writes its preprocessed modules under one fixed name in the temporary
    # folder and deletes them, so two builds at once break each other. Give each its own folder,
    # and remove it whole, because Python may leave __pycache__ in it.
    private = tempfile.mkdtemp(prefix=f"{block}_pycell_")
    shared = tempfile.tempdir
    tempfile.tempdir = private
    try:
        import sg13g2_pycell_lib  # noqa: F401  registers SG13_dev
        cells = {}
        with tempfile.TemporaryDirectory() as folder:
            for name, (pcell, parameters) in requests.items():
                print(f"{block}: PCell {pcell} {parameters}", flush=True)
                layout = pya.Layout()
                cell = layout.create_cell(pcell, "SG13_dev", parameters)
                if cell is None or cell.bbox().empty():
                    raise RuntimeError(f"the kit drew nothing for {pcell} {parameters}")
                path = Path(folder) / f"{name}.gds"
                layout.write(str(path))
                found = gdstk.read_gds(str(path)).top_level()
                if len(found) != 1:
                    raise RuntimeError(f"{pcell} gave {len(found)} top cells")

                # Drop the PCell's texts, so that no device name becomes a net name.
                device = found[0].copy(f"{block}_{name}", deep_copy=True)
                device.flatten()
                device.remove(*device.labels)
                cells[name] = device
    finally:
        tempfile.tempdir = shared
        shutil.rmtree(private)
    return cells
