import os
import sys

pdk = os.path.join(os.environ["PDK_ROOT"], "ihp-sg13g2")
tech = os.path.join(pdk, "libs.tech/klayout/python")
sys.path[:0] = [tech, os.path.join(tech, "pycell4klayout-api/source/python")]

import pya  # noqa: E402
import sg13g2_pycell_lib  # noqa: E402,F401

# Usage: sensor_pcells.py OUT.gds OUT.tcl LENGTH BENDS
gds_path, tcl_path, length, bends = sys.argv[1:]
if int(bends) % 2 == 0:
    sys.exit("sensor_pcells: an even number of bends puts the ends of Rx on opposite sides")

layout = pya.Layout()
layout.dbu = 0.001
metal1 = layout.layer(8, 0)
lines = []

# RX AND ITS DUMMY STRIP
for name, count in (("sensor_rx", int(bends)), ("sensor_rx_dummy", 0)):
    variant = layout.create_cell("rppd", "SG13_dev", {"w": "0.5u", "l": f"{length}u", "b": count, "ps": "0.18u"})
    cell = layout.cell(layout.convert_cell_to_static(variant.cell_index()))
    cell.name = name
    centres = sorted((box.center().x * layout.dbu, box.center().y * layout.dbu)
                     for box in (shape.bbox() for shape in cell.shapes(metal1).each()))
    lines.append(f"set pcell_pads({name}) {{{' '.join(f'{value:.3f}' for centre in centres for value in centre)}}}")
    box = cell.bbox()
    lines.append(f"set pcell_bbox({name}) {{{box.left * 0.001:.3f} {box.bottom * 0.001:.3f} "
                 f"{box.right * 0.001:.3f} {box.top * 0.001:.3f}}}")

for cell in list(layout.each_cell()):
    if cell.name.startswith("rppd"):
        cell.delete()

# KIT NPN
# The library cell is copied as it stands, with its base sub-cell.
library = pya.Layout()
library.read(os.path.join(pdk, "libs.ref/sg13g2_pr/gds/sg13g2_pr.gds"))
npn = layout.create_cell("npn13G2")
npn.copy_tree(library.cell("npn13G2"))

layout.write(gds_path)
with open(tcl_path, "w") as handle:
    handle.write("\n".join(lines) + "\n")
