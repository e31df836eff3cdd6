"""The kit's PCells named in a JSON list, one flat cell each in one GDS (under klayout's Python)."""
import json
import os
import sys

kit = os.environ.get("PDK_ROOT", "/opt/pdk") + "/ihp-sg13g2/libs.tech/klayout"
sys.path += [kit + "/python", kit + "/python/pycell4klayout-api/source/python"]
import pya  # noqa: E402
import sg13g2_pycell_lib  # noqa: E402,F401

requests, out = json.load(open(sys.argv[1])), sys.argv[2]
layout = pya.Layout()
for name, pcell, params in requests:
    device = layout.create_cell(pcell, "SG13_dev", params)
    if device is None:
        sys.exit(f"kit_cells: no pcell {pcell}")
    cell = layout.create_cell(name)
    cell.insert(pya.CellInstArray(device.cell_index(), pya.Trans()))
    cell.flatten(True)

# pcell variants are left as orphans once flattened
for index in [c.cell_index() for c in layout.each_cell() if c.name not in {r[0] for r in requests}]:
    layout.delete_cell(index)
options = pya.SaveLayoutOptions()
options.write_context_info = False
layout.write(out, options)
