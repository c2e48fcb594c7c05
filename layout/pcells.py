import os
import sys

import klayout.db as db

# One GDS a device, named as the layout scripts read them.
DEVICES = {
    "npn13G2_nx8": ("npn13G2", {"Nx": 8}),
    "cmim_58u0": ("cmim", {"w": "58u", "l": "58u"}),
    "cmim_56u6": ("cmim", {"w": "56.6u", "l": "56.6u"}),
}

POLYRES = (128, 0)
GATPOLY = (5, 0)
EXTBLOCK = (111, 0)


def load_kit():
    """Register the kit's SG13_dev library; its modules live under $PDK_ROOT."""
    base = os.path.join(os.environ["PDK_ROOT"], "ihp-sg13g2", "libs.tech", "klayout", "python")
    sys.path[:0] = [base, os.path.join(base, "pycell4klayout-api", "source", "python")]
    import sg13g2_pycell_lib  # noqa: F401

    if db.Library.library_by_name("SG13_dev") is None:
        raise SystemExit("the kit's SG13_dev PCell library did not load")


def write_devices(folder):
    load_kit()
    os.makedirs(folder, exist_ok=True)
    for name, (pcell, parameters) in DEVICES.items():
        layout = db.Layout()
        variant = layout.create_cell(pcell, "SG13_dev", parameters)
        if variant is None or variant.bbox().empty():
            raise SystemExit(f"the PCell {pcell} drew nothing for {parameters}")
        top = layout.create_cell(name)
        top.insert(db.CellInstArray(variant.cell_index(), db.Trans()))
        top.flatten(True)
        layout.cleanup()
        layout.write(os.path.join(folder, f"{name}.gds"))


def add_extblock(path):
    """EXTBlock over each rppd body and its heads, grown by 0.18 um as the KLayout PCell draws it."""
    layout = db.Layout()
    layout.read(path)
    polyres, gatpoly, extblock = (layout.layer(*pair) for pair in (POLYRES, GATPOLY, EXTBLOCK))
    grow = int(round(0.18 / layout.dbu))
    count = 0
    for cell in layout.each_cell():
        bodies = db.Region(cell.shapes(polyres)).merged()
        heads = db.Region(cell.shapes(gatpoly))
        for body in bodies.each():
            whole = db.Region(body) + heads.interacting(db.Region(body))
            cell.shapes(extblock).insert(whole.bbox().enlarged(grow, grow))
            count += 1
    if not count:
        raise SystemExit(f"{path} holds no rppd body")
    layout.write(path)


if __name__ == "__main__":
    if len(sys.argv) == 3 and sys.argv[1] == "devices":
        write_devices(sys.argv[2])
    elif len(sys.argv) == 3 and sys.argv[1] == "extblock":
        add_extblock(sys.argv[2])
    else:
        raise SystemExit("usage: pcells.py devices FOLDER | pcells.py extblock FILE.gds")
