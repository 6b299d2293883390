import pya

# Run with -rd nx=N -rd out=FILE, and KLAYOUT_PATH pointing at the kit's klayout tree.
library = pya.Library.library_by_name("SG13_dev")
if library is None:
    raise SystemExit("SG13_dev PCell library not found; set KLAYOUT_PATH")

layout = pya.Layout()
layout.technology_name = "sg13g2"
device = layout.create_cell("npn13G2", "SG13_dev", {"Nx": int(nx)})
if device is None:
    raise SystemExit("npn13G2 PCell could not be created")

static = layout.cell(layout.convert_cell_to_static(device.cell_index()))
layout.delete_cell(device.cell_index())
static.name = "npn13G2_nx%d" % int(nx)
layout.write(out)
