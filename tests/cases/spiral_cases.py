"""Writes the synthetic spirals, rings, loops and bars of tests/greenhouse.test
into a scratch folder."""

import math
import sys
from pathlib import Path

import klayout.db as db

sys.path.insert(0, str(Path(__file__).resolve().parents[2] / "checks"))
import layout  # noqa: E402
from case_layout import CaseLayout  # noqa: E402

# Lengths in nm. The spiral of lres: 4 turns of 8 um tracks 2.1 um apart
# around an inner flat-to-flat diameter of 125 um.
WIDTH = 8000
SPACE = 2100
DIAMETER = 125000
TURNS = 4

# The spirals of the coupling test: 256 um across the outer flats
WIDE_DIAMETER = 179400

# The IND marker lies this far outside the outermost track
MARKER_MARGIN = 30000

# TopVia2 squares, their pitch and their TopMetal1 and TopMetal2 enclosure,
# as the kit's inductor draws them
VIA = 900
VIA_STEP = 1960
VIA_ENCLOSURE = 500

# The square loop: 200 um on the centre line, 8 um wide
LOOP_SIDE = 200000

# The parallel bars: 400 um long, 8 um wide, 60 um apart between centres
BAR_LENGTH = 400000
BAR_DISTANCE = 60000

GRID = 10


def ceil_grid(value):
    return int(math.ceil(value / GRID)) * GRID


def octagon(apothem):
    """A regular octagon about the origin with flat sides parallel to the
    axes, whose slanted sides run at exactly 45 degrees."""
    half = round(apothem * math.tan(math.pi / 8))
    points = [(-half, -apothem), (half, -apothem), (apothem, -half), (apothem, half),
              (half, apothem), (-half, apothem), (-apothem, half), (-apothem, -half)]
    return db.Region(db.Polygon([db.Point(x, y) for x, y in points]))


def ring(centre, width):
    return octagon(centre + width // 2) - octagon(centre - width // 2)


def path(points, width):
    return db.Region(db.Path([db.Point(x, y) for x, y in points], width))


def box(left, bottom, right, top):
    return db.Region(db.Box(left, bottom, right, top))


class Spiral:
    """A symmetric octagonal spiral as our generator and the kit's
    inductor3 draw it. Turn k has its centre line at the apothem
    d/2 + w/2 + k (w + s). Turns (0, 1), (2, 3), ... cross on the top side
    and turns (1, 2), (3, 4), ... on the bottom side, each with a 45-degree
    band of TopMetal2 from turn k on the right to turn k + 1 on the left and
    one of TopMetal1 from turn k on the left to turn k + 1 on the right. The
    leads to LA and LB run down on TopMetal1 from the innermost turn, and
    the centre tap LC on TopMetal2 from the outermost."""

    def __init__(self, turns=TURNS, width=WIDTH, space=SPACE, diameter=DIAMETER):
        self.turns = turns
        self.width = width
        self.space = space
        self.step = width + space
        self.apothems = [diameter // 2 + width // 2 + turn * self.step for turn in range(turns)]
        # Each crossover leaves the tracks at |x| = gap, so that the
        # TopMetal2 band clears the cut ends of the tracks by the space
        self.gap = ceil_grid(self.step / 2 + space + width / 2)
        self.lead = self.gap + width + space + width // 2
        self.marker = self.apothems[-1] + width // 2 + MARKER_MARGIN
        # A cut across one track reaches half way into the spaces beside it
        self.clear = width // 2 + space // 2

    def draw(self):
        """The shapes by layer name."""
        width = self.width
        tracks = db.Region()
        for apothem in self.apothems:
            tracks += ring(apothem, width)
        top2 = db.Region()
        top1 = db.Region()
        vias = db.Region()

        for inner in range(self.turns - 1):
            side = 1 if inner % 2 == 0 else -1
            low, high = side * self.apothems[inner], side * self.apothems[inner + 1]
            tracks -= box(-self.gap, min(low, high) - self.clear, self.gap, max(low, high) + self.clear)
            half = self.step // 2
            reach = self.gap + width
            top2 += path([(reach, low), (half, low), (-half, high), (-reach, high)], width)
            top1 += path([(-reach, low), (-half, low), (half, high), (reach, high)], width)
            vias += self.landing(-self.gap - width // 2, low)
            vias += self.landing(self.gap + width // 2, high)

        # Leads from the innermost turn, whose bottom side is cut between
        # them, and the stub of the centre tap from the outermost
        inner = self.apothems[0]
        tracks -= box(-self.lead + width // 2, -inner - self.clear, self.lead - width // 2, -inner + self.clear)
        for x in (-self.lead, self.lead):
            top1 += box(x - width // 2, -self.marker, x + width // 2, -inner + width // 2)
            vias += self.landing(x, -inner)
        top2 += box(-width // 2, -self.marker, width // 2, -self.apothems[-1])

        return {
            "TopMetal2": (tracks + top2).merged(),
            "TopMetal1": top1.merged(),
            "TopVia2": vias,
            "IND": octagon(self.marker),
        }

    def landing(self, x, y):
        """An array of TopVia2 squares on the landing of width w about x, y."""
        count = (self.width - 2 * VIA_ENCLOSURE - VIA) // VIA_STEP + 1
        span = (count - 1) * VIA_STEP + VIA
        start_x = x - span // 2
        start_y = y - span // 2
        squares = db.Region()
        for i in range(count):
            for j in range(count):
                left, bottom = start_x + i * VIA_STEP, start_y + j * VIA_STEP
                squares.insert(db.Box(left, bottom, left + VIA, bottom + VIA))
        return squares


def rings(count, width=WIDTH, space=SPACE, diameter=DIAMETER):
    """Closed concentric octagon rings, drawn like the turns of the spiral."""
    apothems = [diameter // 2 + width // 2 + turn * (width + space) for turn in range(count)]
    tracks = db.Region()
    for apothem in apothems:
        tracks += ring(apothem, width)
    return {"TopMetal2": tracks, "IND": octagon(apothems[-1] + width // 2 + MARKER_MARGIN)}


def square_loop(side=LOOP_SIDE, width=WIDTH):
    half = side // 2
    loop = box(-half - width // 2, -half - width // 2, half + width // 2, half + width // 2) \
        - box(-half + width // 2, -half + width // 2, half - width // 2, half - width // 2)
    # The corners lie (side / 2 + w / 2) sqrt(2) from the centre, where the
    # marker's slanted sides must clear them
    corner = math.ceil((half + width // 2) * math.sqrt(2))
    return {"TopMetal2": loop, "IND": octagon(corner + MARKER_MARGIN)}


def parallel_bars(length=BAR_LENGTH, distance=BAR_DISTANCE, width=WIDTH):
    bars = db.Region()
    for y in (-distance // 2, distance // 2):
        bars += box(-length // 2, y - width // 2, length // 2, y + width // 2)
    return {"TopMetal2": bars, "IND": octagon(length // 2 + MARKER_MARGIN)}


class Writer(CaseLayout):
    def cell(self, name, shapes):
        cell = self.layout.create_cell(name)
        for layer, region in shapes.items():
            cell.shapes(self.layer(layer)).insert(region)
        return cell

    def write(self, path, cell):
        super().write(path, [cell])


def check_spacing(name, shapes, space):
    """Refuses a drawing whose tracks of one layer come closer than the
    space, so that no case passes on metal that shorts two turns. The
    slanted sides may come 1 nm closer, as their corners are rounded to it."""
    for layer in ("TopMetal2", "TopMetal1"):
        region = shapes.get(layer, db.Region())
        if not region.space_check(space - 1).is_empty():
            raise SystemExit(f"spiral_cases.py: the {layer} of {name} comes closer than {space} nm")


def main():
    if len(sys.argv) != 2:
        raise SystemExit("usage: spiral_cases.py FOLDER")
    folder = Path(sys.argv[1])
    folder.mkdir(parents=True, exist_ok=True)
    writer = Writer(layout.LayerTable())

    spiral = Spiral().draw()
    wide = Spiral(diameter=WIDE_DIAMETER).draw()
    two_turns = Spiral(turns=2).draw()
    six_turns = Spiral(turns=6, diameter=150000).draw()
    for name, shapes in (("spiral", spiral), ("wide", wide), ("two_turns", two_turns), ("six_turns", six_turns)):
        check_spacing(name, shapes, SPACE)

    cases = {
        "spiral": spiral,
        "wide": wide,
        "two_turns": two_turns,
        "six_turns": six_turns,
        "rings": rings(TURNS),
        "ring": rings(1),
        "loop": square_loop(),
        "bars": parallel_bars(),
        # The spiral without its marker, with a marker beside it, and a
        # marker around one radial bar
        "no_marker": {name: shapes for name, shapes in spiral.items() if name != "IND"},
        "far_marker": {**spiral, "IND": octagon(20000).moved(1000000, 0)},
        "radial_only": {"TopMetal2": box(-WIDTH // 2, -100000, WIDTH // 2, -20000), "IND": octagon(130000)},
        "two_markers": {**spiral, "IND": spiral["IND"] + octagon(20000).moved(1000000, 0)},
    }
    for name, shapes in cases.items():
        writer.write(folder / f"{name}.gds", writer.cell(name, shapes))

    # Files that are not whole GDS files
    data = (folder / "spiral.gds").read_bytes()
    (folder / "cut.gds").write_bytes(data[:len(data) // 2])
    (folder / "text.gds").write_text("tauvane spiral lres\n4 turns\n")
    (folder / "empty.gds").write_bytes(b"")


if __name__ == "__main__":
    main()
