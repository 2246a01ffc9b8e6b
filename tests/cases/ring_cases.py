"""Writes the synthetic rows and rings of tests/rings.test into a scratch folder."""

import sys
from pathlib import Path

import klayout.db as db

sys.path.insert(0, str(Path(__file__).resolve().parents[2] / "checks"))
import layout  # noqa: E402
from case_layout import CaseLayout  # noqa: E402

# A row of six units of two fingers, the outer two standing for dummies, in
# nm. Each unit is a cell named like the kit's generated MOS cells, so that
# the check must look past it for a group's name.
UNIT_CELL = "sg13_lv_nmos_TEST01"
UNIT_ACTIV = (0, 1320, 0, 2000)
UNIT_GATES = (340, 850)
GATE_LENGTH = 130
GATE_EXTENSION = 180
UNIT_STEP = 1620
UNITS = 6
ROW_LENGTH = (UNITS - 1) * UNIT_STEP + UNIT_ACTIV[1]

# The good ring: 500 nm wide, 1000 nm from the row's diffusions
RING_WIDTH = 500
RING_DISTANCE = 1000

CONTACT = 160
CONTACT_STEP = 500
PSD_OVERHANG = 30
WELL_OVERHANG = 310
GRID = 5

# Distance between the diffusions of two rows side by side
PAIR_DISTANCE = 10000


def box(left, bottom, right, top):
    return db.Region(db.Box(left, bottom, right, top))


class Writer(CaseLayout):
    def __init__(self, table):
        super().__init__(table)
        self.unit_cell = self.unit()

    def insert(self, cell, name, region):
        cell.shapes(self.layer(name)).insert(region)

    def unit(self):
        cell = self.layout.create_cell(UNIT_CELL)
        left, right, bottom, top = UNIT_ACTIV
        self.insert(cell, "Activ", box(left, bottom, right, top))
        for gate in UNIT_GATES:
            self.insert(cell, "GatPoly", box(gate, bottom - GATE_EXTENSION, gate + GATE_LENGTH, top + GATE_EXTENSION))
        return cell

    def row(self, cell, x=0, y=0, well=False):
        for index in range(UNITS):
            cell.insert(db.CellInstArray(self.unit_cell.cell_index(), db.Trans(x + index * UNIT_STEP, y)))
        if well:
            self.insert(cell, "NWell", box(x, y, x + ROW_LENGTH, y + UNIT_ACTIV[3]).sized(WELL_OVERHANG))

    # Ring around a box of diffusion, its inner edge the given distance away.
    # A cut region removes part of the ring's Activ or Metal1 and the
    # contacts over it.
    def ring(self, cell, inner, width=RING_WIDTH, distance=RING_DISTANCE, layers=("Activ", "pSD", "Metal1", "Cont"),
             activ_cut=None, metal_cut=None, contact_sides=("left", "bottom", "right", "top")):
        left, bottom, right, top = inner
        left, bottom, right, top = left - distance, bottom - distance, right + distance, top + distance
        outer = (left - width, bottom - width, right + width, top + width)
        loop = box(*outer) - box(left, bottom, right, top)
        if "Activ" in layers:
            self.insert(cell, "Activ", loop - activ_cut if activ_cut is not None else loop)
        if "pSD" in layers:
            self.insert(cell, "pSD", loop.sized(PSD_OVERHANG))
        if "Metal1" in layers:
            self.insert(cell, "Metal1", loop - metal_cut if metal_cut is not None else loop)
        if "Cont" in layers:
            cuts = db.Region()
            for side in contact_sides:
                cuts += self.contacts(outer, width, side)
            for gap in (activ_cut, metal_cut):
                if gap is not None:
                    cuts = cuts.not_interacting(gap)
            self.insert(cell, "Cont", cuts)

    def contacts(self, outer, width, side):
        """Cut squares along the centre line of one side of the ring; the
        bottom and top sides run the whole length, the others between them."""
        left, bottom, right, top = outer
        inset = (width - CONTACT) // 2 // GRID * GRID
        cuts = db.Region()
        if side in ("bottom", "top"):
            y = bottom + inset if side == "bottom" else top - inset - CONTACT
            for x in range(left + inset, right - inset - CONTACT + 1, CONTACT_STEP):
                cuts.insert(db.Box(x, y, x + CONTACT, y + CONTACT))
        else:
            x = left + inset if side == "left" else right - inset - CONTACT
            for y in range(bottom + width + inset, top - width - inset - CONTACT + 1, CONTACT_STEP):
                cuts.insert(db.Box(x, y, x + CONTACT, y + CONTACT))
        return cuts

    def bent_ring(self, cell, inner):
        """A good ring around any region of straight edges, with cuts along
        its centre line."""
        loop = inner.sized(RING_DISTANCE + RING_WIDTH) - inner.sized(RING_DISTANCE)
        self.insert(cell, "Activ", loop)
        self.insert(cell, "pSD", loop.sized(PSD_OVERHANG))
        self.insert(cell, "Metal1", loop)
        cuts = db.Region()
        half = CONTACT // 2
        for centre in inner.sized(RING_DISTANCE + RING_WIDTH // 2).each():
            points = list(centre.each_point_hull())
            for start, end in zip(points, points[1:] + points[:1]):
                length = abs(end.x - start.x) + abs(end.y - start.y)
                for along in range(0, length, CONTACT_STEP):
                    x = start.x + (end.x - start.x) * along // length
                    y = start.y + (end.y - start.y) * along // length
                    cuts.insert(db.Box(x - half, y - half, x + half, y + half))
        self.insert(cell, "Cont", cuts)

    def ringed(self, name, x=0, y=0, **options):
        cell = self.layout.create_cell(name)
        self.row(cell, x, y)
        self.ring(cell, (x, y, x + ROW_LENGTH, y + UNIT_ACTIV[3]), **options)
        return cell

    def place(self, top, cell, x, y=0):
        top.insert(db.CellInstArray(cell.cell_index(), db.Trans(x, y)))

    def write(self, path, cell):
        super().write(path, [cell])


def main():
    if len(sys.argv) != 2:
        raise SystemExit("usage: ring_cases.py FOLDER")
    folder = Path(sys.argv[1])
    folder.mkdir(parents=True, exist_ok=True)
    writer = Writer(layout.LayerTable())
    row_box = (0, 0, ROW_LENGTH, UNIT_ACTIV[3])
    middle = UNIT_ACTIV[3] // 2

    # Rings that pass and fail by their drawing. The gap crosses the right
    # side one grid step high, and the notch leaves the top side 295 nm wide.
    gap = box(ROW_LENGTH + RING_DISTANCE - 10, middle, ROW_LENGTH + RING_DISTANCE + RING_WIDTH + 10, middle + GRID)
    notch_top = UNIT_ACTIV[3] + RING_DISTANCE
    notch = box(4000, notch_top, 5000, notch_top + RING_WIDTH - 295)
    cases = {
        "good": {},
        "gap": {"activ_cut": gap},
        "metal_gap": {"metal_cut": gap},
        "narrow": {"width": 295},
        "at_width": {"width": 300},
        "notch": {"activ_cut": notch},
        "close": {"distance": 205},
        "at_space": {"distance": 210},
        "no_psd": {"layers": ("Activ", "Metal1", "Cont")},
        "no_metal1": {"layers": ("Activ", "pSD", "Cont")},
        "no_cont": {"layers": ("Activ", "pSD", "Metal1")},
        "no_left_cont": {"contact_sides": ("bottom", "right", "top")},
    }
    for name, options in cases.items():
        writer.write(folder / f"{name}.gds", writer.ringed(name, **options))

    # A ring with NWell over its left side, and a row of pmos fingers in a ring
    cell = writer.ringed("in_nwell")
    writer.insert(cell, "NWell", box(-2000, -2000, -1100, 4000))
    writer.write(folder / "in_nwell.gds", cell)
    cell = writer.layout.create_cell("pmos")
    writer.row(cell, well=True)
    writer.ring(cell, row_box)
    writer.write(folder / "pmos.gds", cell)

    # One unit alone, named after the cell above its kit device cell
    cell = writer.layout.create_cell("single")
    writer.place(cell, writer.unit_cell, 0)
    writer.ring(cell, (0, 0, UNIT_ACTIV[1], UNIT_ACTIV[3]))
    writer.write(folder / "single.gds", cell)

    # Two rows 10 um apart, one ringed, in both orders, as instances and flat
    ringed = writer.ringed("ringed")
    bare = writer.layout.create_cell("bare")
    writer.row(bare)
    step = ROW_LENGTH + PAIR_DISTANCE
    for name, cells in (("left_ringed", (ringed, bare)), ("right_ringed", (bare, ringed)), ("twins", (ringed, ringed))):
        top = writer.layout.create_cell(name)
        for index, cell in enumerate(cells):
            writer.place(top, cell, index * step)
        writer.write(folder / f"{name}.gds", top)
    flat = writer.ringed("flat_pairs")
    writer.row(flat, step)
    writer.write(folder / "flat_pairs.gds", flat)

    # A row in a bent ring, and one unit outside the ring but inside its box
    cell = writer.layout.create_cell("beside_bend")
    writer.row(cell)
    writer.bent_ring(cell, box(*row_box) + box(0, 0, 2000, 15000))
    writer.place(cell, writer.unit_cell, 6000, 10000)
    writer.write(folder / "beside_bend.gds", cell)

    # Two rows in one ring, 1.5 um apart and so one group, and 2.5 um apart
    # and so two
    for name, apart in (("rows_near", 1500), ("rows_far", 2500)):
        cell = writer.layout.create_cell(name)
        upper = UNIT_ACTIV[3] + apart
        writer.row(cell)
        writer.row(cell, 0, upper)
        writer.ring(cell, (0, 0, ROW_LENGTH, upper + UNIT_ACTIV[3]))
        writer.write(folder / f"{name}.gds", cell)

    # A ring with no finger in it
    cell = writer.layout.create_cell("no_fingers")
    writer.ring(cell, row_box)
    writer.write(folder / "no_fingers.gds", cell)

    # Files that are not whole GDS files
    data = (folder / "good.gds").read_bytes()
    (folder / "cut.gds").write_bytes(data[:len(data) // 2])
    (folder / "text.gds").write_text("tauvane ring of xcp\nvss\n")
    (folder / "empty.gds").write_bytes(b"")


if __name__ == "__main__":
    main()
