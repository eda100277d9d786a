import argparse
import sys

import odb

SUPPLY = ("POWER", "GROUND")


# GRID REACH
def corners(box):
    return box.xMin(), box.yMin(), box.xMax(), box.yMax()


def overlap(first, second):
    return first[0] <= second[2] and second[0] <= first[2] and first[1] <= second[3] and second[1] <= first[3]


def touches(box, layer, shape):
    """A special wire or via of the net lands on the pin shape."""
    if box.isVia():
        via = box.getTechVia() or box.getBlockVia()
        layers = (via.getBottomLayer().getName(), via.getTopLayer().getName())
    else:
        layers = (box.getTechLayer().getName(),)
    return layer in layers and overlap(corners(box), shape)


def shapes(iterm):
    return [(layer.getName(), corners(rect)) for layer, rect in iterm.getGeometries()]


def grid_boxes(net):
    return [box for wire in net.getSWires() for box in wire.getWires()]


# COUNT
def open_pins(instance):
    """Each pin of the macro with no net, a net with nothing else on it, or a supply strap that the grid misses."""
    found = []
    for iterm in instance.getITerms():
        name = iterm.getMTerm().getName()
        net = iterm.getNet()
        if net is None:
            found.append((name, "no net"))
        elif net.getSigType() in SUPPLY:
            boxes = grid_boxes(net)
            missed = [rect for layer, rect in shapes(iterm)
                      if not any(touches(box, layer, rect) for box in boxes)]
            if missed:
                found.append((name, f"{len(missed)} shapes not reached by the {net.getName()} grid"))
        elif len(net.getITerms()) + len(net.getBTerms()) < 2:
            found.append((name, f"net {net.getName()} has nothing else on it"))
    return found


# SELF-CHECK DAMAGE
def cut_strap(instance, name):
    """Removes the grid's wires and vias on the first shape of supply pin NAME."""
    iterm = instance.findITerm(name)
    layer, rect = shapes(iterm)[0]
    for box in grid_boxes(iterm.getNet()):
        if touches(box, layer, rect):
            odb.dbSBox.destroy(box)


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("odb")
    parser.add_argument("--instance", required=True)
    parser.add_argument("--open", metavar="PIN", help="disconnect this pin in memory first")
    parser.add_argument("--cut", metavar="PIN", help="remove the grid from one strap of this supply pin first")
    arguments = parser.parse_args()

    database = odb.dbDatabase.create()
    if odb.read_db(database, arguments.odb) is None:
        sys.exit(f"open_pins: cannot read {arguments.odb}")
    block = database.getChip().getBlock()
    instance = block.findInst(arguments.instance)
    if instance is None:
        sys.exit(f"open_pins: no instance {arguments.instance} in {arguments.odb}")

    if arguments.open:
        instance.findITerm(arguments.open).disconnect()
    if arguments.cut:
        cut_strap(instance, arguments.cut)

    found = open_pins(instance)
    for name, reason in found:
        print(f"open: {name}, {reason}")
    print(f"open_pins = {len(found)}")


if __name__ == "__main__":
    main()
