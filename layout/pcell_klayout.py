# Run by klayout -zz: writes one SG13_dev PCell to a GDS file.
# Arguments (-rd): device, params (JSON object of strings), cell, out.
import json

import pya

library = pya.Library.library_by_name("SG13_dev")
if library is None:
    raise SystemExit("SG13_dev PCell library not found; set KLAYOUT_PATH to the kit's klayout folder")

layout = pya.Layout()
layout.technology_name = "sg13g2"
declaration = library.layout().pcell_declaration(device)
if declaration is None:
    raise SystemExit(f"no PCell named {device} in SG13_dev")

values = json.loads(params)
known = {p.name for p in declaration.get_parameters()}
unknown = set(values) - known
if unknown:
    raise SystemExit(f"unknown parameters for {device}: {sorted(unknown)}")

variant = layout.create_cell(device, "SG13_dev", values)
top = layout.create_cell(cell)
top.insert(pya.CellInstArray(variant.cell_index(), pya.Trans()))
top.flatten(True)
layout.write(out)
