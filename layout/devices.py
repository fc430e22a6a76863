# ------------------------------------------------------------------------------
# devices.py   kit PCells of one drawn block, one cell each
# ------------------------------------------------------------------------------
# Runs inside KLayout, which holds the kit's PCell library:
#   KLAYOUT_PATH=$PDK_ROOT/ihp-sg13g2/libs.tech/klayout \
#     klayout -zz -rd block=core -rd out=build/layout/core_devices.gds -r layout/devices.py

import importlib
import os
import sys

import pya

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))


def main(block, out):
    script = importlib.import_module(block)
    layout = pya.Layout()
    layout.technology_name = "sg13g2"
    library = pya.Library.library_by_name("SG13_dev")
    if library is None:
        raise SystemExit("devices: the kit's PCell library SG13_dev is not loaded")

    # one PCell at a time, each flattened into a plain cell
    for name, pcell, params in script.pcell_list():
        variant = layout.create_cell(pcell, "SG13_dev", params)
        if variant is None:
            raise SystemExit(f"devices: PCell {pcell} {params} gave no cell")
        cell = layout.create_cell(name)
        cell.copy_tree(variant)
        cell.flatten(True)

    # only the named cells go out
    options = pya.SaveLayoutOptions()
    options.clear_cells()
    for name, _, _ in script.pcell_list():
        options.add_cell(layout.cell(name).cell_index())
    os.makedirs(os.path.dirname(out) or ".", exist_ok=True)
    layout.write(out, options)


main(block, out)  # noqa: F821 (set by klayout -rd)
