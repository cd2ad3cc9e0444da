# Runs inside `klayout -zz -r`: the kit's PCells of the 16-unit npn array placed with no routing,
# as the baseline of `make bench`.
import pya

layout = pya.Layout()
layout.technology_name = "sg13g2"
top = layout.create_cell("bare")
unit = layout.create_cell("npn13G2", "SG13_dev", {"Nx": 1, "le": "0.9u", "we": "0.07u"})
tap = layout.create_cell("ptap1", "SG13_dev", {"w": "1.0u", "l": "1.0u"})
for row in range(14):
    for column in range(14):
        top.insert(pya.DCellInstArray(unit.cell_index(), pya.DTrans(column * 5.8, row * 6.21)))
for index in range(4 * 80):
    top.insert(pya.DCellInstArray(tap.cell_index(), pya.DTrans(index * 1.1, -10.0)))
layout.write(out)  # noqa: F821 (set by -rd)
