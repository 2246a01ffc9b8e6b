#!/usr/bin/env python3
"""Inductance of a drawn symmetric octagonal spiral by the Greenhouse method.

The metal inside the IND marker is cut into straight segments by pairing
each edge with the antiparallel edge across the track, and the inductance
is the sum of the segments' partial self inductances and the signed partial
mutual inductances of every pair, with the radial leads left out. Each
segment's current runs counter-clockwise, or, with the trace, in the order
of the conductor from LA to LB, and metal off that path carries none. The
same sum between the spiral and a copy moved sideways gives their mutual
inductance.
"""

import math
import sys
from dataclasses import dataclass, replace
from pathlib import Path

import klayout.db as db

sys.path.insert(0, str(Path(__file__).resolve().parent))
import conductor  # noqa: E402
import layout  # noqa: E402

CHECK = "greenhouse"

# Layers of the tracks, TopMetal2 first, since the current is counted on it
# where both lie over each other with vias between them
METALS = ("TopMetal2", "TopMetal1")

# mu0 / 4 pi in nH per um
MU0_4PI = 1e-4

# Greenhouse's constant of the self inductance of a bar
SELF_CONSTANT = 0.50049

# Edges within this angle of antiparallel are paired, in degrees
PAIR_ANGLE = 5
# A pair's width must lie within this factor of the layer's track width
WIDTH_SPREAD = 1.5
# Segments within this angle are parallel; sine of 0.06 degrees
PARALLEL_SINE = 1e-3
# Segments within this angle are collinear pieces of one track, in degrees
COLLINEAR_ANGLE = 0.5
# A segment runs radially when it lies within 30 degrees of the radius
# through its middle, that is when the sine of that angle is under a half;
# the 45-degree bands of a crossover lie 45 degrees from it
RADIAL_SINE = 0.5
# A turn is a track radius whose segments cover at least half the
# perimeter of the regular octagon at that radius
TURN_COVERAGE = 0.5
OCTAGON_PERIMETER = 16 * math.tan(math.pi / 8)

# Quadrature: points per panel, and the ratio of one panel to the next
POINTS = 8
GRADING = 4


def gauss_legendre(count):
    """Nodes and weights of the Gauss-Legendre rule on [0, 1]."""
    nodes = []
    for index in range(1, count + 1):
        x = math.cos(math.pi * (index - 0.25) / (count + 0.5))
        for _ in range(100):
            p0, p1 = 1.0, x
            for order in range(2, count + 1):
                p0, p1 = p1, ((2 * order - 1) * x * p1 - (order - 1) * p0) / order
            slope = count * (x * p1 - p0) / (x * x - 1)
            step = p1 / slope
            x -= step
            if abs(step) < 1e-15:
                break
        nodes.append(((1 - x) / 2, 1 / ((1 - x * x) * slope * slope)))
    return nodes


RULE = gauss_legendre(POINTS)


# The kit's stack

def thicknesses():
    """Thickness in um of each metal of the spiral, from the kit's ITF stack."""
    stack = conductor.read_stack(METALS)
    return {name: stack[name]["thickness"] for name in METALS}


# Segments

@dataclass(frozen=True)
class Segment:
    """A straight piece of track: its centre line from a to b in um, its
    width and the thickness of its layer."""
    layer: str
    ax: float
    ay: float
    bx: float
    by: float
    width: float
    thickness: float

    @property
    def length(self):
        return math.hypot(self.bx - self.ax, self.by - self.ay)

    @property
    def direction(self):
        length = self.length
        return (self.bx - self.ax) / length, (self.by - self.ay) / length

    @property
    def middle(self):
        return (self.ax + self.bx) / 2, (self.ay + self.by) / 2

    def reversed(self):
        return replace(self, ax=self.bx, ay=self.by, bx=self.ax, by=self.ay)

    def moved(self, dx, dy=0.0):
        return replace(self, ax=self.ax + dx, ay=self.ay + dy, bx=self.bx + dx, by=self.by + dy)


def cross(ux, uy, vx, vy):
    return ux * vy - uy * vx


def pair_segments(metal, layer, thickness, reach, dbu):
    """Segments of one layer's merged metal from the pairs of antiparallel
    edges that face each other across it, shielded by any edge between them,
    with the layer's track width."""
    pairs = metal.width_check(reach, False, db.Metrics.Projection, PAIR_ANGLE, None, None, True)
    found = []
    for pair in pairs.each():
        first, second = pair.first, pair.second
        if first.length() == 0 or second.length() == 0:
            continue
        ux, uy = first.dx() / first.length(), first.dy() / first.length()
        # Positions along the first edge and across it, from its start
        along = []
        across = []
        for point in (first.p1, first.p2, second.p1, second.p2):
            x, y = point.x - first.p1.x, point.y - first.p1.y
            along.append(x * ux + y * uy)
            across.append(cross(ux, uy, x, y))
        start = max(min(along[0:2]), min(along[2:4]))
        end = min(max(along[0:2]), max(along[2:4]))
        width = abs((across[2] + across[3]) / 2)
        if end <= start or width == 0:
            continue
        middle = (across[2] + across[3]) / 4
        x0, y0 = first.p1.x, first.p1.y
        found.append((width * dbu, Segment(
            layer,
            (x0 + start * ux - middle * uy) * dbu, (y0 + start * uy + middle * ux) * dbu,
            (x0 + end * ux - middle * uy) * dbu, (y0 + end * uy + middle * ux) * dbu,
            width * dbu, thickness)))
    if not found:
        return []

    # The track width is the length-weighted median width of the pairs, and
    # pairs far from it, such as the two ends of a short bar, are not tracks
    ranked = sorted(found, key=lambda item: item[0])
    total = sum(segment.length for _, segment in ranked)
    running = 0.0
    track = ranked[-1][0]
    for width, segment in ranked:
        running += segment.length
        if running >= total / 2:
            track = width
            break
    return [segment for width, segment in found if track / WIDTH_SPREAD <= width <= track * WIDTH_SPREAD]


def line_offset(first, second):
    """Distance of the middle of the second segment from the first's line."""
    ux, uy = first.direction
    mx, my = second.middle
    return abs(cross(ux, uy, mx - first.ax, my - first.ay))


def join_collinear(segments, metal, dbu):
    """Joins pieces of one track that lie on one line and overlap, or whose
    gap is shorter than the track is wide and filled with the layer's metal,
    as beside a stub that leaves a track."""
    segments = list(segments)
    joined = True
    while joined:
        joined = False
        for i in range(len(segments)):
            for j in range(i + 1, len(segments)):
                first, second = segments[i], segments[j]
                if first.layer != second.layer:
                    continue
                ux, uy = first.direction
                vx, vy = second.direction
                if abs(cross(ux, uy, vx, vy)) > math.sin(math.radians(COLLINEAR_ANGLE)):
                    continue
                width = max(first.width, second.width)
                if line_offset(first, second) > 0.05 * width:
                    continue
                positions = [(x - first.ax) * ux + (y - first.ay) * uy
                             for x, y in ((first.ax, first.ay), (first.bx, first.by),
                                          (second.ax, second.ay), (second.bx, second.by))]
                low1, high1 = sorted(positions[0:2])
                low2, high2 = sorted(positions[2:4])
                gap = max(low1, low2) - min(high1, high2)
                if gap > width:
                    continue
                if gap > 0 and not filled(first, min(high1, high2), max(low1, low2), metal, dbu):
                    continue
                low, high = min(low1, low2), max(high1, high2)
                weight = first.length * first.width + second.length * second.width
                segments[i] = replace(
                    first,
                    ax=first.ax + low * ux, ay=first.ay + low * uy,
                    bx=first.ax + high * ux, by=first.ay + high * uy,
                    width=weight / (first.length + second.length))
                del segments[j]
                joined = True
                break
            if joined:
                break
    return segments


def filled(segment, start, end, metal, dbu):
    """Whether the metal covers the centre line of a segment's line from
    start to end, in um along it, over half the segment's width."""
    ux, uy = segment.direction
    points = [db.DPoint(segment.ax + position * ux, segment.ay + position * uy) for position in (start, end)]
    band = db.DPath(points, segment.width / 2).polygon()
    gap = db.Region(band.to_itype(dbu))
    return (gap - metal).is_empty()


def join_corners(segments):
    """Carries two segments that meet at a bend on to the corner of their
    centre lines, where each end moves by at most the track width."""
    ends = []
    for index, segment in enumerate(segments):
        ends.append((index, 0, segment.ax, segment.ay))
        ends.append((index, 1, segment.bx, segment.by))

    candidates = []
    for i, (first, first_end, px, py) in enumerate(ends):
        for second, second_end, qx, qy in ends[i + 1:]:
            if first == second:
                continue
            one, other = segments[first], segments[second]
            reach = max(one.width, other.width)
            if math.hypot(qx - px, qy - py) > 2 * reach:
                continue
            ux, uy = one.direction
            vx, vy = other.direction
            sine = cross(ux, uy, vx, vy)
            if abs(sine) < math.sin(math.radians(5)):
                continue
            # Corner of the two lines
            along = cross(qx - px, qy - py, vx, vy) / sine
            cx, cy = px + along * ux, py + along * uy
            moved = max(math.hypot(cx - px, cy - py), math.hypot(cx - qx, cy - qy))
            if moved > reach:
                continue
            candidates.append((moved, first, first_end, second, second_end, cx, cy))

    corners = {}
    for moved, first, first_end, second, second_end, cx, cy in sorted(candidates, key=lambda item: item[0]):
        if (first, first_end) in corners or (second, second_end) in corners:
            continue
        corners[(first, first_end)] = (cx, cy)
        corners[(second, second_end)] = (cx, cy)

    result = []
    for index, segment in enumerate(segments):
        ax, ay = corners.get((index, 0), (segment.ax, segment.ay))
        bx, by = corners.get((index, 1), (segment.bx, segment.by))
        moved = replace(segment, ax=ax, ay=ay, bx=bx, by=by)
        # A corner that would turn a short piece round leaves it as it was
        if moved.length > 0 and (moved.bx - moved.ax) * (segment.bx - segment.ax) + \
                (moved.by - moved.ay) * (segment.by - segment.ay) > 0:
            result.append(moved)
        else:
            result.append(segment)
    return result


@dataclass
class Spiral:
    segments: list
    leads: list
    centre: tuple
    idle: int = 0


def read_spiral(cell, traced=False):
    marker = cell.region("IND")
    table = cell.table
    if marker.is_empty():
        layer, datatype = table["IND"]
        raise layout.LayoutError(f"{cell.where()}: no IND marker (IND.drawing, {layer}/{datatype})")
    if marker.count() > 1:
        raise layout.LayoutError(f"{cell.where()}: {marker.count()} IND markers, and the check reads one spiral")

    dbu = float(cell.dbu)
    box = marker.bbox()
    centre = ((box.left + box.right) / 2 * dbu, (box.bottom + box.top) / 2 * dbu)
    stack = thicknesses()

    # The drawing purpose only: pin shapes mark the ends and carry no track
    metals = {name: cell.region(name) & marker for name in METALS}
    if all(metal.is_empty() for metal in metals.values()):
        raise layout.LayoutError(f"{cell.where()}: no {' or '.join(METALS)} inside the IND marker")
    landings = (metals["TopMetal1"] & metals["TopMetal2"]).interacting(cell.region("TopVia2"))
    metals["TopMetal1"] = metals["TopMetal1"] - landings

    reach = max(1, min(box.width(), box.height()) // 2)
    segments = []
    for name in METALS:
        pieces = pair_segments(metals[name], name, stack[name], reach, dbu)
        segments += join_collinear(pieces, metals[name], dbu)

    # Metal off the conductor's path carries no current
    idle = 0
    if traced:
        try:
            path = conductor.trace_cell(cell)
        except conductor.ConductorError as error:
            raise layout.LayoutError(f"{cell.where()}: the conductor cannot be traced, {error}")
        oriented = []
        for segment in segments:
            direction = path.direction(segment.layer, segment.middle, dbu)
            if direction is None:
                idle += 1
                continue
            ux, uy = segment.direction
            oriented.append(segment if ux * direction[0] + uy * direction[1] > 0 else segment.reversed())
        segments = oriented

    # Leads and the stub run radially and are left out; every other segment
    # is turned counter-clockwise about the centre, or kept in the path's
    # order
    tangential = []
    leads = []
    for segment in segments:
        mx, my = segment.middle
        rx, ry = mx - centre[0], my - centre[1]
        ux, uy = segment.direction
        radius = math.hypot(rx, ry)
        sine = cross(rx, ry, ux, uy) / radius if radius > 0 else 0.0
        if abs(sine) < RADIAL_SINE:
            leads.append(segment)
        elif traced:
            tangential.append(segment)
        else:
            tangential.append(segment if sine > 0 else segment.reversed())
    if not tangential:
        raise layout.LayoutError(f"{cell.where()}: no spiral segment (no track of {' or '.join(METALS)} "
                                 f"running round the centre) inside the IND marker")
    return Spiral(join_corners(tangential), leads, centre, idle)


def count_turns(spiral):
    """Turns as the distinct track radii, each the distance of a segment's
    line from the centre, whose segments cover half an octagon's perimeter."""
    cx, cy = spiral.centre
    radii = []
    for segment in spiral.segments:
        ux, uy = segment.direction
        radii.append((abs(cross(ux, uy, cx - segment.ax, cy - segment.ay)), segment.length, segment.width))
    radii.sort()
    width = sorted(width for _, _, width in radii)[len(radii) // 2]
    groups = []
    for radius, length, _ in radii:
        if groups and radius - groups[-1][-1][0] <= width / 4:
            groups[-1].append((radius, length))
        else:
            groups.append([(radius, length)])
    turns = 0
    for group in groups:
        total = sum(length for _, length in group)
        radius = sum(radius * length for radius, length in group) / total
        if total >= TURN_COVERAGE * OCTAGON_PERIMETER * radius:
            turns += 1
    return turns


# Inductances in nH, lengths in um

def self_inductance(segment):
    length = segment.length
    size = segment.width + segment.thickness
    return 2 * MU0_4PI * length * (math.log(2 * length / size) + SELF_CONSTANT + size / (3 * length))


def parallel_term(x, distance):
    return x * math.asinh(x / distance) - math.hypot(x, distance)


def strip_distance(distance, width):
    """Geometric mean distance of two equal strips side by side, after
    Greenhouse."""
    ratio = (width / distance) ** 2
    series = ratio / 12 + ratio ** 2 / 60 + ratio ** 3 / 168 + ratio ** 4 / 360 + ratio ** 5 / 660
    return distance * math.exp(-series)


def mutual_parallel(first, second, sign):
    ux, uy = first.direction
    positions = sorted((x - first.ax) * ux + (y - first.ay) * uy
                       for x, y in ((second.ax, second.ay), (second.bx, second.by)))
    low, high = positions
    length = first.length
    distance = (abs(cross(ux, uy, second.ax - first.ax, second.ay - first.ay))
                + abs(cross(ux, uy, second.bx - first.ax, second.by - first.ay))) / 2
    width = (first.width + second.width) / 2
    if distance >= width:
        distance = strip_distance(distance, width)
    elif low < length and high > 0:
        # Strips over each other: at least the geometric mean distance of a
        # bar from itself
        distance = max(distance, 0.2235 * (width + (first.thickness + second.thickness) / 2))
    else:
        distance = max(distance, 1e-9 * (length + high - low))
    terms = (parallel_term(length - low, distance) - parallel_term(-low, distance)
             - parallel_term(length - high, distance) + parallel_term(-high, distance))
    return sign * MU0_4PI * terms


def inner_integral(px, py, segment, ux, uy, length):
    """The integral of 1/r along a segment from a point, in closed form."""
    dx, dy = px - segment.ax, py - segment.ay
    along = dx * ux + dy * uy
    near = math.hypot(dx, dy)
    far = math.hypot(px - segment.bx, py - segment.by)
    if along < 0:
        return math.log((length - along + far) / (near - along))
    if along > length:
        return math.log((along + near) / (along - length + far))
    across = max(abs(cross(ux, uy, dx, dy)), 1e-12 * length)
    return math.asinh((length - along) / across) + math.asinh(along / across)


def point_to_segment(px, py, segment):
    ux, uy = segment.direction
    along = min(max((px - segment.ax) * ux + (py - segment.ay) * uy, 0.0), segment.length)
    return math.hypot(px - segment.ax - along * ux, py - segment.ay - along * uy), along


def closest(first, second):
    """Distance between two segments and the position along the first
    where they come closest."""
    ux, uy = first.direction
    vx, vy = second.direction
    sine = cross(ux, uy, vx, vy)
    if abs(sine) > 0:
        wx, wy = second.ax - first.ax, second.ay - first.ay
        along = cross(wx, wy, vx, vy) / sine
        other = cross(wx, wy, ux, uy) / sine
        if 0 <= along <= first.length and 0 <= other <= second.length:
            return 0.0, along
    options = [point_to_segment(first.ax, first.ay, second)[0:1] + (0.0,),
               point_to_segment(first.bx, first.by, second)[0:1] + (first.length,)]
    for x, y in ((second.ax, second.ay), (second.bx, second.by)):
        distance, along = point_to_segment(x, y, first)
        options.append((distance, along))
    return min(options)


def panels(length, focus, distance):
    """Panel bounds on [0, length], graded toward focus where the other
    segment comes within distance of it."""
    if distance >= length:
        return [0.0, length]
    bounds = {0.0, length}
    if 0 < focus < length:
        bounds.add(focus)
    step = max(distance, 1e-6 * length)
    while step < length:
        for position in (focus - step, focus + step):
            if 0 < position < length:
                bounds.add(position)
        step *= GRADING
    return sorted(bounds)


def mutual_inclined(first, second, dot):
    ux, uy = first.direction
    vx, vy = second.direction
    length = second.length
    distance, focus = closest(first, second)
    total = 0.0
    bounds = panels(first.length, focus, distance)
    for low, high in zip(bounds, bounds[1:]):
        span = high - low
        for node, weight in RULE:
            position = low + node * span
            total += weight * span * inner_integral(first.ax + position * ux, first.ay + position * uy,
                                                    second, vx, vy, length)
    return MU0_4PI * dot * total


def mutual(first, second):
    """Partial mutual inductance of two segments, signed by the dot product
    of their directions."""
    ux, uy = first.direction
    vx, vy = second.direction
    dot = ux * vx + uy * vy
    if abs(dot) < 1e-9:
        return 0.0
    if abs(cross(ux, uy, vx, vy)) < PARALLEL_SINE:
        return mutual_parallel(first, second, 1.0 if dot > 0 else -1.0)
    return mutual_inclined(first, second, dot)


def inductance(segments):
    total = sum(self_inductance(segment) for segment in segments)
    for i, first in enumerate(segments):
        for second in segments[i + 1:]:
            total += 2 * mutual(first, second)
    return total


def mutual_with_copy(segments, pitch):
    moved = [segment.moved(pitch) for segment in segments]
    return sum(mutual(first, second) for first in segments for second in moved)


# The check

def turn_text(turns):
    return f"{turns} turn{'' if turns == 1 else 's'}"


def pitch_name(pitch):
    return f"{pitch:g}".replace("-", "minus").replace(".", "p")


def check(path, cell_name, pitches, expect_nh, expect_turns, tolerance, traced=False):
    cell = layout.Cell(path, cell_name)
    spiral = read_spiral(cell, traced)
    segments = spiral.segments
    turns = count_turns(spiral)

    left = min(min(segment.ax, segment.bx) - segment.width / 2 for segment in segments)
    right = max(max(segment.ax, segment.bx) + segment.width / 2 for segment in segments)
    for pitch in pitches:
        if abs(pitch) <= right - left:
            raise layout.LayoutError(f"{cell.where()}: a copy moved by {pitch:g} um lies over the spiral, "
                                     f"whose turns are {right - left:.3f} um wide")

    # Every figure is worked out before the first line is printed, so that
    # a run that stops prints its FAIL line alone
    value = inductance(segments)
    couplings = [(pitch, mutual_with_copy(segments, pitch)) for pitch in pitches]
    if not math.isfinite(value) or value <= 0 or not all(math.isfinite(coupling) for _, coupling in couplings):
        raise layout.LayoutError(f"{cell.where()}: the sum gives no finite positive inductance ({value})")

    # The leads and the stub are radial and left out of the sum
    print(f"{CHECK} {cell.name}: {turn_text(turns)}, {len(segments)} segments, "
          f"{len(spiral.leads)} radial leads left out"
          + (f", {spiral.idle} segments off the path from LA to LB" if traced else ""))
    print(f"inductance_nh = {value:.3f}")
    for pitch, coupling in couplings:
        print(f"mutual_nh_{pitch_name(pitch)} = {coupling:.6f}")
        print(f"coupling_pct_{pitch_name(pitch)} = {100 * abs(coupling) / value:.4f}")

    failed = 0
    where = f"{CHECK} {cell.name}"
    if expect_turns is not None:
        if turns != expect_turns:
            print(f"FAIL {where}: {turn_text(turns)} counted, {expect_turns} expected")
            failed += 1
        else:
            print(f"PASS {where}: {turn_text(turns)} as expected")
    if expect_nh is not None:
        error = value / expect_nh - 1
        text = f"{value:.3f} nH is {100 * error:+.1f} % off {expect_nh:g} nH"
        if abs(error) > tolerance:
            print(f"FAIL {where}: {text}, beyond the {100 * tolerance:g} % tolerance")
            failed += 1
        else:
            print(f"PASS {where}: {text}, within the {100 * tolerance:g} % tolerance")
    return 1 if failed else 0


def nonzero(text):
    value = float(text)
    if not math.isfinite(value) or value == 0:
        raise ValueError(text)
    return value


nonzero.__name__ = "nonzero number"


def main():
    parser = layout.Arguments(CHECK, description="Inductance of the symmetric octagonal spiral in a GDS file "
                                                 "by the Greenhouse method.")
    parser.add_argument("gds")
    parser.add_argument("--cell", metavar="NAME")
    parser.add_argument("--pitch", type=nonzero, action="append", default=[], metavar="UM",
                        help="mutual inductance with a copy moved by this much in x; may be given again")
    parser.add_argument("--expect-nh", type=layout.positive, metavar="X")
    parser.add_argument("--expect-turns", type=layout.count, metavar="N")
    parser.add_argument("--tolerance", type=layout.positive, default=0.10, metavar="FRACTION")
    parser.add_argument("--trace", action="store_true",
                        help="each segment's current in the order of the conductor from LA to LB")
    arguments = parser.parse_args()
    names = [pitch_name(pitch) for pitch in arguments.pitch]
    for name, pitch in zip(names, arguments.pitch):
        if names.count(name) > 1:
            parser.error(f"--pitch {pitch:g} is given twice")

    return layout.run_check(arguments.gds, check, arguments.cell, arguments.pitch, arguments.expect_nh,
                            arguments.expect_turns, arguments.tolerance, arguments.trace)


if __name__ == "__main__":
    sys.exit(main())
