import os
import sys

pdk = os.path.join(os.environ.get("PDK_ROOT", "/opt/pdk"), "ihp-sg13g2", "libs.tech", "klayout", "python")
sys.path[:0] = [pdk, os.path.join(pdk, "pycell4klayout-api", "source", "python")]

import pya
import sg13g2_pycell_lib  # noqa: F401

# Straight rppd segments, joined in series in ota.tcl. Magic extracts its own bent rppd with both
# ends on one net, and its rppd lacks EXTBlock, so the long resistors are built from these.
SEGMENTS = {
    "ota_rppd_11p5": "11.5u",
    "ota_rppd_17p5": "17.5u",
    "ota_rppd_2p5": "2.5u",
}

layout = pya.Layout()
layout.dbu = 0.001
for name, length in SEGMENTS.items():
    variant = layout.create_cell("rppd", "SG13_dev", {"w": "0.5u", "l": length, "b": 0})
    cell = layout.cell(layout.convert_cell_to_static(variant.cell_index()))
    cell.name = name

top = layout.create_cell("ota_pcells")
for index, name in enumerate(SEGMENTS):
    top.insert(pya.CellInstArray(layout.cell(name).cell_index(), pya.Trans(pya.Point(index * 5000, 0))))

os.makedirs("build/layout", exist_ok=True)
layout.write("build/layout/ota_pcells.gds")
