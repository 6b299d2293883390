import pya

# Magic writes rppd without EXTBlock (111/0), which the kit's PCell draws 0.2 um
# around the resistor poly and its heads; gaps under the 0.31 um space rule are filled. Run with -rd gds=FILE; the file is rewritten.
layout = pya.Layout()
layout.read(gds)
top = layout.top_cell()

gate_poly = layout.layer(5, 0)
poly_res = layout.layer(128, 0)
ext_block = layout.layer(111, 0)

bodies = pya.Region(top.begin_shapes_rec(poly_res))
heads = pya.Region(top.begin_shapes_rec(gate_poly)).interacting(bodies)
resistors = (bodies + heads).merged().sized(200).sized(160).sized(-160)
top.shapes(ext_block).insert(resistors)

layout.write(gds)
