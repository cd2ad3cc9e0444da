import argparse
import sys
from pathlib import Path

from lucprim import CellError, Kit, KitError, Mirror, Npn, PCellError, Res
from lucprim.layout import METALS, Block
from lucprim.prims.res import read_network

HERE = Path(__file__).resolve().parent
GRID = 0.005
EXIT_WIDTH = 0.3  # a gate strap's way out on Metal2, below the 0.39 um at which the wide-metal rules start
EDGE_PIN = 1.0  # length of a port's pin at the cell's edge
STACK_PAD = (0.3, 0.5)  # a metal between two vias of a stack, since a via pad alone is below the minimum area


def npn(kit):
    array = Npn(ratio="1:8", centroid=True, units=25, tie=True, kit=kit)
    names = {"C1": "VX1", "E1": "VSS_Q1", "C2": "VX2", "E2": "VE2", "VSS": "VSS"}
    return array, names, {pin: ("bottom", None) for pin in ("C1", "E1", "C2", "E2")}


def res(kit):
    bank = Res(name="bandgap_res_bank", kit=kit, **read_network(HERE / "bandgap_res.toml"))
    # the bank's Metal2 tracks are packed, so a port leaves it on Metal3, up from a track above the units
    # and down from a track or a gate strap below them
    middle = bank.length / 2
    exits = {pin.name: ("top" if (pin.box[1] + pin.box[3]) / 2 > middle else "bottom", "Metal3")
             for pin in bank.pins if pin.name != "VSS"}
    return bank, {pin.name: pin.name for pin in bank.pins}, exits


def src(kit):
    row = Mirror(dev="sg13_lv_pmos", w=3.3, l=6.6, ratio="1:1:1:1:1:1", sources="bulk", kit=kit)
    drains = ["VX1", "VX2", "VREF", "IPTAT", "NB", "DET"]
    names = {**{f"D{index}": net for index, net in enumerate(drains)}, "G": "VBP", "VDD": "VDD"}
    return row, names, {**{f"D{index}": ("left", None) for index in range(len(drains))}, "G": ("top", None)}


def copy(kit):
    row = Mirror(dev="sg13_lv_pmos", w=6.6, l=6.6, ratio="4:4", sources="separate", kit=kit)
    names = {"D0": "VR4", "D1": "VREF", "G": "VBP4", "S0": "VS4", "S1": "VS5", "VDD": "VDD"}
    exits = {"D0": "left", "D1": "left", "S0": "right", "S1": "right", "G": "top"}
    return row, names, {pin: (side, None) for pin, side in exits.items()}


GROUPS = {"bandgap_npn": npn, "bandgap_res": res, "bandgap_src": src, "bandgap_copy": copy}


def schematic_ports(name):
    """The port order of the group's schematic subcircuit."""
    path = HERE / f"{name}.spice"
    for line in path.read_text().splitlines():
        words = line.split()
        if len(words) > 1 and words[0].lower() == ".subckt" and words[1] == name:
            return words[2:]
    raise CellError(f"{path} holds no .subckt {name}")


def snap(value):
    return round(round(value / GRID) * GRID, 3)


def exit_to_edge(block, pin, side, layer, edge):
    """A wire from a pin to the side of the cell on layer, and the pin's piece at the edge.

    Where layer is not the pin's, the wire starts from vias at the pin's middle. With layer None a pin
    leaves on its own metal, and a Metal1 pin on Metal2, since the tap ring's Metal1 lies in the way."""
    draw = block.draw
    x1, y1, x2, y2 = pin.box
    layer = layer or ("Metal2" if pin.layer == "Metal1" else pin.layer)
    if layer != pin.layer:
        x, y = snap((x1 + x2) / 2), snap((y1 + y2) / 2)
        draw.stack(pin.layer, layer, x, y)
        for between in METALS[METALS.index(pin.layer) + 1:METALS.index(layer)]:
            draw.rect(between, snap(x - STACK_PAD[0] / 2), snap(y - STACK_PAD[1] / 2), snap(x + STACK_PAD[0] / 2), snap(y + STACK_PAD[1] / 2))
        half = EXIT_WIDTH / 2
        x1, y1, x2, y2 = snap(x - half), snap(y - half), snap(x + half), snap(y + half)
    left, bottom, right, top = edge
    box = {"left": (left, y1, x2, y2), "right": (x1, y1, right, y2),
           "bottom": (x1, bottom, x2, y2), "top": (x1, y1, x2, top)}[side]
    draw.rect(layer, *box)
    at_edge = {"left": (left, y1, left + EDGE_PIN, y2), "right": (right - EDGE_PIN, y1, right, y2),
               "bottom": (x1, bottom, x2, bottom + EDGE_PIN), "top": (x1, top - EDGE_PIN, x2, top)}[side]
    return layer, at_edge


def build(name, kit):
    """The group as a block holding its primitive, with the primitive's pins renamed to the bandgap's nets and
    brought out to the cell's edge."""
    piece, names, exits = GROUPS[name](kit)
    # a port with no pin is left to LVS, which names it
    ports = schematic_ports(name)
    block = Block(name, kit)
    placed = block.place(piece, 0, 0)
    edge = placed.box
    pins = {}
    for pin in piece.pins:
        if pin.name not in names:
            raise CellError(f"{name}: pin {pin.name} of {piece.name} has no net in the group")
        net = names[pin.name]
        for item in placed.pins(pin.name):
            layer, box = item.layer, item.box
            if pin.name in exits:
                layer, box = exit_to_edge(block, item, *exits[pin.name], edge)
            pins.setdefault(net, []).append(block.port(layer, net, box, item.direction))
    order = {net: index for index, net in enumerate(ports)}
    drawn = [pin for net in sorted(pins, key=order.get) for pin in pins[net]]
    primitive_ports = piece.spice.split(f".subckt {piece.name} ", 1)[1].split("\n", 1)[0].split()
    instance = " ".join(names[port] for port in primitive_ports)
    spice = piece.spice + f".subckt {name} {' '.join(ports)}\nX{piece.name} {instance} {piece.name}\n.ends {name}\n"
    return block.cell(spice, drawn)


def main(argv=None):
    parser = argparse.ArgumentParser(description="draw the bandgap's layout groups")
    parser.add_argument("cells", nargs="*", default=list(GROUPS), help="groups to draw (default: all)")
    parser.add_argument("--out", default="build", help="output folder (default build)")
    arguments = parser.parse_args(argv)
    try:
        kit = Kit()
        for name in arguments.cells:
            if name not in GROUPS:
                raise CellError(f"unknown group {name}: use {', '.join(GROUPS)}")
            cell = build(name, kit)
            print(" ".join(str(path) for path in cell.write(arguments.out)))
    except (CellError, KitError, PCellError) as error:
        print(f"groups.py: error: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
