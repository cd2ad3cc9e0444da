import sys
from fractions import Fraction
from pathlib import Path

import klayout.db as db

from ..kit import Kit
from .gds import read_one_top
from .geometry import ArgumentParser, GeometryError, Result, run

# The kit's rule deck leaves these layers out of its off-grid rule (rule 3.1, offgrid table): markers, texts
# and recognition layers that no mask is made from. The kit's own PCells draw some of them off the grid.
EXEMPT = ("DigiBnd", "DigiSub", "dfpad", "EdgeSeal", "HeatRes", "HeatTrans", "IND", "NoDRC", "NoMetFiller",
          "NoRCX", "RadHard", "Recog", "RES", "Scribe", "SRAM", "TEXT")


def exempt_layers(kit):
    """(layer, datatype) of every purpose of the exempt layers, from the kit's layer table."""
    return {number for key, number in kit.layers.items() if key.split(".")[0] in EXEMPT}


def _points(shape, transform):
    """The vertices of a shape, or a label's position, in the top cell's database units."""
    if shape.is_box() or shape.is_polygon() or shape.is_simple_polygon() or shape.is_path():
        polygon = shape.polygon.transformed(transform)
        points = list(polygon.each_point_hull())
        for hole in range(polygon.holes()):
            points += list(polygon.each_point_hole(hole))
        return points
    if shape.is_text():
        return [transform * db.Point(shape.text.x, shape.text.y)]
    if shape.is_edge():
        edge = shape.edge.transformed(transform)
        return [edge.p1, edge.p2]
    if shape.is_point():
        return [transform * shape.point]
    raise GeometryError(f"a shape of a kind the grid check does not read: {shape}")


def check_grid(path, kit=None):
    """Every vertex and label of a GDS, through its hierarchy, on the kit's manufacturing grid."""
    kit = kit or Kit()
    grid = Fraction(str(kit.rule("grid")))
    layout, top = read_one_top(path, GeometryError)
    dbu = Fraction(str(round(layout.dbu, 12)))
    # a point n database units from the origin lies on the grid where n * dbu / grid is whole
    ratio = dbu / grid
    exempt = exempt_layers(kit)
    checked = skipped = off = 0
    first = None
    for index, info in zip(layout.layer_indexes(), layout.layer_infos()):
        shapes = top.begin_shapes_rec(index)
        if (info.layer, info.datatype) in exempt:
            while not shapes.at_end():
                skipped += 1
                shapes.next()
            continue
        while not shapes.at_end():
            for point in _points(shapes.shape(), shapes.trans()):
                checked += 1
                if (point.x * ratio).denominator != 1 or (point.y * ratio).denominator != 1:
                    off += 1
                    if first is None or (point.x, point.y) < (first[0].x, first[0].y):
                        first = (point, f"{info.layer}/{info.datatype}")
            shapes.next()
    if checked == 0:
        raise GeometryError(f"{path}: no vertex on a layer that the off-grid rule covers")
    name = Path(path).name
    if off:
        point, layer = first
        where = f"({float(point.x * dbu):.4f}, {float(point.y * dbu):.4f})"
        text = f"{name}: {off} of {checked} vertices off the kit's {float(grid):g} um grid, the lowest in x at {where} um on {layer}"
    else:
        where = ""
        text = f"{name}: all {checked} vertices on the kit's {float(grid):g} um grid"
    if skipped:
        text += f"; {skipped} shapes on layers that the kit's off-grid rule leaves out were not read"
    return Result("grid", off == 0, off, 0, where, text)


def main(argv=None):
    parser = ArgumentParser(prog="grid", description="Every vertex of a GDS on the kit's manufacturing grid.")
    parser.add_argument("gds", nargs="+")
    return run(parser, argv, lambda options: [check_grid(path) for path in options.gds])


if __name__ == "__main__":
    sys.exit(main())
