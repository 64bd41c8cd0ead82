# Kit PCells for the layout scripts

import os
import shutil
import sys
import tempfile
from pathlib import Path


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
