# Poly resistors of the comparator slice, drawn by the kit's KLayout PCells.
# Magic's own resistor generator leaves out EXTBlock (and nSD on rhigh), so
# these cells are read into Magic with `gds readonly true`, which keeps the
# PCell's layers in the GDS that Magic writes.
#
#   $PYTHON_EXE layout/resistors.py build/layout/resistors.gds
import os
import shutil
import sys
import tempfile

kit = os.path.join(os.environ["PDK_ROOT"], "ihp-sg13g2/libs.tech/klayout/python")
sys.path += [kit, os.path.join(kit, "pycell4klayout-api/source/python")]

# The PCell library writes preprocessed modules to the temporary folder under
# fixed names: give each run a folder of its own.
scratch = tempfile.mkdtemp(prefix="resistors_")
os.environ["TMPDIR"] = scratch
tempfile.tempdir = None

import pya  # noqa: E402
import sg13g2_pycell_lib  # noqa: E402,F401

# cell name, PCell, w and l in metres (straight bars, b = 0)
RESISTORS = [
    ("preamp_load", "rppd", 0.5e-6, 40e-6),
    ("preamp_bias", "rhigh", 0.5e-6, 36e-6),
    ("ladder_res", "rppd", 5.9e-6, 2e-6),
]

# PCell annotation text (the resistance), not part of the device
DROPPED_LAYERS = [(63, 0)]


def main(path):
    layout = pya.Layout()
    layout.dbu = 0.001
    for name, pcell, width, length in RESISTORS:
        variant = layout.create_cell(pcell, "SG13_dev", {"w": width, "l": length, "b": 0})
        cell = layout.cell(layout.convert_cell_to_static(variant.cell_index()))
        cell.name = name
        layout.delete_cell(variant.cell_index())

    for layer, datatype in DROPPED_LAYERS:
        index = layout.find_layer(layer, datatype)
        if index is not None:
            layout.clear_layer(index)

    layout.write(path)


if __name__ == "__main__":
    try:
        main(sys.argv[1] if len(sys.argv) > 1 else "resistors.gds")
    finally:
        shutil.rmtree(scratch, ignore_errors=True)
