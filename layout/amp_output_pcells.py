import os
import sys

tech = os.path.join(os.environ["PDK_ROOT"], "ihp-sg13g2/libs.tech/klayout/python")
sys.path[:0] = [tech, os.path.join(tech, "pycell4klayout-api/source/python")]

import pya  # noqa: E402
import sg13g2_pycell_lib  # noqa: E402,F401

# Usage: amp_output_pcells.py OUT.gds OUT.tcl NAME LENGTH BENDS [NAME LENGTH BENDS ...]
gds_path, tcl_path, *specs = sys.argv[1:]

layout = pya.Layout()
layout.dbu = 0.001
metal1 = layout.layer(8, 0)
pads = []

for name, length, bends in zip(specs[0::3], specs[1::3], specs[2::3]):
    if int(bends) % 2 == 0:
        sys.exit(f"{name}: an even number of bends puts the ends on opposite sides")
    variant = layout.create_cell("rppd", "SG13_dev", {"w": "0.5u", "l": f"{length}u", "b": int(bends), "ps": "0.18u"})
    cell = layout.cell(layout.convert_cell_to_static(variant.cell_index()))
    cell.name = name

    # The contact pads sit below the first and last stripe. The Tcl side puts its vias on their centres.
    centres = sorted((box.center().x * layout.dbu, box.center().y * layout.dbu)
                     for box in (shape.bbox() for shape in cell.shapes(metal1).each()))
    pads.append(f"set pcell_pads({name}) {{{' '.join(f'{value:.3f}' for centre in centres for value in centre)}}}")

for cell in list(layout.each_cell()):
    if cell.name.startswith("rppd"):
        cell.delete()
layout.write(gds_path)
with open(tcl_path, "w") as handle:
    handle.write("\n".join(pads) + "\n")
