#!/usr/bin/env python3
"""Closed ptap guard rings around the MOS device groups of a layout.

A MOS finger is GatPoly over Activ, and fingers whose diffusions lie close
together form one device group, such as a pair with its dummies. Each group
of nmos fingers must lie in the hole of a loop of Activ under pSD and
outside NWell, with a loop of Metal1 over it that contacts reach on every
side, at least the ring width wide and at least the Activ space from the
group's diffusions.
"""

import re
import sys
from dataclasses import dataclass
from fractions import Fraction
from pathlib import Path

import klayout.db as db

sys.path.insert(0, str(Path(__file__).resolve().parent))
import layout  # noqa: E402

# In um. A pair's units sit 0.30 um apart, two ringed pairs more than 5 um.
GROUPING_DISTANCE = Fraction(2)

# The kit's Cont size, Activ enclosure of Cont and Activ space
RULE_NAMES = ("Cnt_a", "Cnt_c", "Act_b")

SIDES = ("left", "bottom", "right", "top")

# What a group is called in the report, by the cell that holds it
KINDS = ("pair", "mirror")

# Cells that Magic generates for the kit's MOS devices, as sg13_lv_nmos_5QPYAG
KIT_DEVICE_CELL = re.compile(r"sg13_(lv|hv)_(rf)?[np]mos(_\w+)?")


def um(value):
    return f"{float(value):.3f}"


@dataclass(frozen=True)
class Rules:
    contact: Fraction
    enclosure: Fraction
    space: Fraction

    @property
    def ring_width(self):
        return self.contact + 2 * self.enclosure


def read_rules():
    values = layout.drc_rules(RULE_NAMES)
    return Rules(contact=values["Cnt_a"], enclosure=values["Cnt_c"], space=values["Act_b"])


@dataclass
class Group:
    pieces: db.Region
    gates: db.Region
    box: db.Box
    pmos: int
    name: str = ""


# Layers and shapes

class Layers:
    """Flat drawn shapes of the layers that the ring check reads."""

    def __init__(self, cell):
        self.cell = cell
        self.activ = cell.region("Activ")
        self.poly = cell.region("GatPoly")
        self.psd = cell.region("pSD")
        self.nwell = cell.region("NWell")
        self.metal1 = cell.region("Metal1")
        self.cont = cell.region("Cont")
        self.gates = (self.activ & self.poly).merged()

    def shapes_with_paths(self, name):
        """Each shape of a layer as a polygon in the checked cell, with the
        instance path down to it and the names of the cells on that path."""
        cell = self.cell
        index = cell.layout.find_layer(*cell.table[name])
        if index is None:
            return
        shapes = cell.cell.begin_shapes_rec(index)
        while not shapes.at_end():
            shape = shapes.shape()
            if shape.is_box() or shape.is_polygon() or shape.is_path():
                path = shapes.path()
                keys = tuple((element.inst().parent_cell.cell_index(), element.inst().to_s(),
                              element.ia(), element.ib()) for element in path)
                names = tuple(cell.layout.cell(element.inst().cell_index).name for element in path)
                yield shape.polygon.transformed(shapes.trans()), keys, names
            shapes.next()


# Device groups

def find_groups(layers):
    cell = layers.cell
    pieces = layers.activ.interacting(layers.gates)
    reach = cell.units(GROUPING_DISTANCE) // 2
    groups = []
    for cluster in pieces.sized(reach).merged().each():
        members = pieces.inside(db.Region(cluster))
        gates = layers.gates.interacting(members)
        pmos = gates.interacting(layers.nwell).count()
        groups.append(Group(pieces=members, gates=gates, box=members.bbox(), pmos=pmos))
    groups.sort(key=lambda group: (group.box.left, group.box.bottom))
    return groups


def box_text(cell, box):
    return (f"x {um(cell.microns(box.left))} to {um(cell.microns(box.right))} um, "
            f"y {um(cell.microns(box.bottom))} to {um(cell.microns(box.top))} um")


def name_groups(layers, groups):
    """Name each group by the innermost instance that holds all its fingers,
    leaving out the kit's device cells, else by the checked cell."""
    cell = layers.cell
    shapes = list(layers.shapes_with_paths("GatPoly.drawing")) + list(layers.shapes_with_paths("Activ.drawing"))
    for group in groups:
        common = None
        for polygon, keys, names in shapes:
            if not polygon.bbox().touches(group.box):
                continue
            if db.Region(polygon).overlapping(group.gates).is_empty():
                continue
            if common is None:
                common = list(zip(keys, names))
            else:
                length = 0
                while length < min(len(common), len(keys)) and common[length][0] == keys[length]:
                    length += 1
                common = common[:length]
        names = [name for _, name in common or []]
        while names and KIT_DEVICE_CELL.fullmatch(names[-1]):
            names.pop()
        group.name = names[-1] if names else cell.name

    counts = {}
    for group in groups:
        counts[group.name] = counts.get(group.name, 0) + 1
    for group in groups:
        if counts[group.name] > 1:
            group.name = f"{group.name} at {box_text(cell, group.box)}"


# Rings

def holes_around(polygons, region):
    """The holes of the polygons that hold the whole region, smallest first."""
    found = []
    for polygon in polygons:
        for index in range(polygon.holes()):
            hole = db.Polygon(list(polygon.each_point_hole(index)))
            if region.bbox().inside(polygon.bbox()) and (region - db.Region(hole)).is_empty():
                found.append((hole.area(), polygon, hole))
    found.sort(key=lambda entry: entry[0])
    return [(polygon, hole) for _, polygon, hole in found]


def least_width(region, probe):
    pairs = region.width_check(probe)
    return min((pair.distance() for pair in pairs.each()), default=None)


def least_separation(region, other, probe):
    pairs = region.separation_check(other, probe)
    return min((pair.distance() for pair in pairs.each()), default=None)


def missing_sides(cuts, box):
    """Sides of the devices' box beside which no cut lies."""
    found = set()
    for cut in cuts.each():
        centre = cut.bbox().center()
        across_x = box.bottom <= centre.y <= box.top
        across_y = box.left <= centre.x <= box.right
        if across_x and cut.bbox().right <= box.left:
            found.add("left")
        if across_x and cut.bbox().left >= box.right:
            found.add("right")
        if across_y and cut.bbox().top <= box.bottom:
            found.add("bottom")
        if across_y and cut.bbox().bottom >= box.top:
            found.add("top")
    return [side for side in SIDES if side not in found]


def ring_faults(layers, rules, group, polygon, hole):
    """Reasons why one loop of Activ is not a good ring for the group, and
    its least width and distance from the group's diffusions in um."""
    cell = layers.cell
    ring = db.Region(polygon)
    reasons = []

    if not (ring & layers.nwell).is_empty():
        reasons.append("its ring lies partly in NWell")
    uncovered = ring - layers.psd
    if not uncovered.is_empty():
        area = uncovered.area() * cell.dbu ** 2
        reasons.append(f"its ring's Activ is not wholly under pSD, {float(area):.3f} um2 of it uncovered")

    box = polygon.bbox()
    width = least_width(ring, min(box.width(), box.height()))
    rule = cell.units(rules.ring_width)
    if not ring.width_check(rule).is_empty():
        reasons.append(f"its ring is {um(cell.microns(width))} um wide at the narrowest, "
                       f"under the ring width of {um(rules.ring_width)} um")

    metal = (layers.metal1 & ring).merged()
    loops = holes_around(metal.each(), group.pieces)
    if not loops:
        reasons.append("no closed loop of Metal1 lies over its ring")
    else:
        cuts = layers.cont.inside(db.Region(loops[0][0]))
        sides = missing_sides(cuts, group.box)
        if len(sides) == len(SIDES):
            reasons.append("no Cont joins its ring to the Metal1 over it")
        elif sides:
            reasons.append(f"no Cont joins its ring to the Metal1 over it on the {' and '.join(sides)} "
                           f"side{'s' if len(sides) > 1 else ''}")

    hole_box = hole.bbox()
    distance = least_separation(ring, group.pieces, max(hole_box.width(), hole_box.height()))
    if not ring.separation_check(group.pieces, cell.units(rules.space)).is_empty():
        reasons.append(f"its devices come {um(cell.microns(distance))} um from the ring's inner edge, "
                       f"under the Activ space of {um(rules.space)} um")

    figures = (cell.microns(width) if width is not None else None,
               cell.microns(distance) if distance is not None else None)
    return reasons, figures


def judge(layers, rules, group, loops):
    """None and the figures for a group in a good ring, else the reasons."""
    if group.pmos:
        return f"{group.pmos} of its fingers are pmos in NWell, and only nmos groups in a ptap ring are judged", None
    around = holes_around(loops, group.pieces)
    if not around:
        return "no closed loop of Activ encloses it", None

    first = None
    for polygon, hole in around:
        reasons, figures = ring_faults(layers, rules, group, polygon, hole)
        if not reasons:
            return None, figures
        first = first or reasons
    return "; ".join(first), None


def check(path, cell_name, kind="pair"):
    cell = layout.Cell(path, cell_name)
    rules = read_rules()
    layers = Layers(cell)
    if layers.gates.is_empty():
        raise layout.LayoutError(f"{cell.where()}: no MOS finger (no GatPoly over Activ)")

    groups = find_groups(layers)
    name_groups(layers, groups)
    loops = list(layers.activ.not_interacting(layers.gates).each())

    failed = 0
    for group in groups:
        reason, figures = judge(layers, rules, group, loops)
        if reason:
            failed += 1
            print(f"FAIL {kind} {group.name}: {reason}")
        else:
            width, distance = figures
            print(f"PASS {kind} {group.name}: ring {um(width)} um wide, {um(distance)} um from the devices")

    where = f"cell {cell.name} of {path}"
    if failed:
        print(f"FAIL {where}: {failed} of {len(groups)} groups fail")
        return 1
    print(f"PASS {where}: {len(groups)} of {len(groups)} groups pass")
    return 0


def main():
    parser = layout.Arguments("rings", description="Prove that a closed ptap ring encloses each MOS device group in a GDS file.")
    parser.add_argument("gds")
    parser.add_argument("--cell", metavar="NAME")
    parser.add_argument("--kind", choices=KINDS, default="pair")
    arguments = parser.parse_args()

    return layout.run_check(arguments.gds, check, arguments.cell, arguments.kind)


if __name__ == "__main__":
    sys.exit(main())
