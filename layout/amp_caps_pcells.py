import os
import sys

tech = os.path.join(os.environ.get("PDK_ROOT", "/opt/pdk"), "ihp-sg13g2/libs.tech/klayout")
sys.path.insert(0, os.path.join(tech, "python"))
sys.path.insert(0, os.path.join(tech, "python/pycell4klayout-api/source/python"))

import pya
import sg13g2_pycell_lib  # noqa: F401  (registers the SG13_dev library)

SIZE = "1.15u"  # smallest square that meets MIM.f
TARGET = "build/layout/amp_caps_trim_unit.gds"

layout = pya.Layout()
layout.dbu = 0.001
pcell = layout.create_cell("cmim", "SG13_dev", {"w": SIZE, "l": SIZE})
unit = layout.create_cell("amp_caps_trim_unit")
unit.insert(pya.CellInstArray(pcell.cell_index(), pya.Trans()))
unit.flatten(True)
layout.cleanup()

os.makedirs(os.path.dirname(TARGET), exist_ok=True)
layout.write(TARGET)
