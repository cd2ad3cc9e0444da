# Runs inside `klayout -zz -r` with spec and out given by -rd. Each variant of the
# spec becomes one static cell of the output GDS, named as the spec names it.
import json

import pya

spec = json.loads(open(spec).read())  # noqa: F821 (set by -rd)
library = pya.Library.library_by_name(spec["library"])
if library is None:
    raise RuntimeError(f"the kit's PCell library {spec['library']} is not loaded")

work = pya.Layout()
work.technology_name = spec["technology"]
result = pya.Layout()
result.dbu = work.dbu

for variant in spec["variants"]:
    declaration = library.layout().pcell_declaration(variant["pcell"])
    if declaration is None:
        raise RuntimeError(f"{spec['library']} has no PCell {variant['pcell']}")
    known = {p.name for p in declaration.get_parameters()}
    unknown = sorted(set(variant["params"]) - known)
    if unknown:
        raise RuntimeError(f"PCell {variant['pcell']} has no parameter {', '.join(unknown)}")
    cell = work.create_cell(variant["pcell"], spec["library"], variant["params"])
    if cell is None or cell.bbox().empty():
        raise RuntimeError(f"PCell {variant['pcell']} drew nothing for {variant['params']}")
    target = result.create_cell(variant["name"])
    target.copy_tree(cell)
    target.flatten(True)

result.write(out)  # noqa: F821 (set by -rd)
