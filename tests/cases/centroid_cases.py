"""Writes the synthetic pairs of tests/centroid.test into a scratch folder."""

import sys
from pathlib import Path

import klayout.db as db

sys.path.insert(0, str(Path(__file__).resolve().parents[2] / "checks"))
import layout  # noqa: E402
from case_layout import CaseLayout  # noqa: E402

# Unit of two fingers sharing a drain, S G D G S, in nm. Units sit 2000 nm
# apart, so the gate pitch inside a unit, 630 nm, is the least in the row
# and the centroid limit is 63 nm.
ACTIV = (0, 1760, 0, 1000)
GATES = (500, 1130)
GATE_LENGTH = 130
GATE_EXTENSION = 180
STRIPS = (250, 880, 1510)
UNIT_STEP = 2000

# A tight unit has its gates 600 nm apart, which sets the pitch of its row
TIGHT_GATES = (500, 1100)
TIGHT_STRIPS = (250, 865, 1510)

# Buses along the row, as their lower and upper edges in nm
BUSES = {
    "vss": ("Metal1", -2000, -1700),
    "s": ("Metal2", -1000, -700),
    "d1": ("Metal3", 2000, 2300),
    "d2": ("Metal3", 2600, 2900),
}

# Nets of the three strips of a unit
KINDS = {
    "d1": ("s", "d1", "s"),
    "d2": ("s", "d2", "s"),
    "dummy": ("vss", "vss", "vss"),
    "both": ("d2", "d1", "s"),
}



def row(*kinds):
    """Units from left to right, the second one at x = 0."""
    return [(kind, (index - 1) * UNIT_STEP) for index, kind in enumerate(kinds)]


# ABBA and ABAB rows, with a dummy unit at each end
CENTROID = row("dummy", "d1", "d2", "d2", "d1", "dummy")
INTERDIGIT = row("dummy", "d1", "d2", "d1", "d2", "dummy")


def shifted(units, index, offset):
    kind, x = units[index]
    return units[:index] + [(kind, x + offset)] + units[index + 1:]


class Writer(CaseLayout):
    def box(self, cell, name, left, right, bottom, top):
        cell.shapes(self.layer(name)).insert(db.Box(left, bottom, right, top))

    def label(self, cell, layer, text, x, y):
        cell.shapes(self.layer(layer + ".text")).insert(db.Text(text, db.Trans(x, y)))

    def square(self, cell, name, x, y, size):
        half = size // 2
        self.box(cell, name, x - half, x + half, y - half, y + half)

    # Drawing of one unit
    def unit(self, cell, kind, origin):
        kind, tight = kind.removesuffix("_tight"), kind.endswith("_tight")
        gates, strips = (TIGHT_GATES, TIGHT_STRIPS) if tight else (GATES, STRIPS)
        left, right, bottom, top = ACTIV
        self.box(cell, "Activ", origin + left, origin + right, bottom, top)
        for gate in gates:
            x = origin + gate
            self.box(cell, "GatPoly", x, x + GATE_LENGTH, bottom - GATE_EXTENSION, 1500)
            self.square(cell, "Cont", x + GATE_LENGTH // 2, 1370, 160)
        self.box(cell, "Metal1", origin + gates[0] - 50, origin + gates[1] + GATE_LENGTH + 50, 1200, 1500)

        for strip, net in zip(strips, KINDS[kind]):
            x = origin + strip
            self.square(cell, "Cont", x, 500, 160)
            if net == "vss":
                self.box(cell, "Metal1", x - 150, x + 150, BUSES["vss"][1], top)
            elif net == "s":
                self.box(cell, "Metal1", x - 150, x + 150, BUSES["s"][1], top)
                self.square(cell, "Via1", x, (BUSES["s"][1] + BUSES["s"][2]) // 2, 190)
            else:
                self.box(cell, "Metal1", x - 150, x + 150, bottom, top)
                self.square(cell, "Via1", x, 500, 190)
                self.box(cell, "Metal2", x - 150, x + 150, bottom, BUSES["d2"][2])
                self.square(cell, "Via2", x, (BUSES[net][1] + BUSES[net][2]) // 2, 190)

    def pair(self, name, units, labels=("vss", "s", "d1", "d2"), short=False):
        cell = self.layout.create_cell(name)
        for kind, origin in units:
            self.unit(cell, kind, origin)

        start = min(origin for _, origin in units) - 500
        end = max(origin for _, origin in units) + ACTIV[1] + 500
        for net, (metal, bottom, top) in BUSES.items():
            self.box(cell, metal, start, end, bottom, top)
            if net in labels:
                self.label(cell, metal, net, start + 100, (bottom + top) // 2)
        if short:
            self.box(cell, "Metal3", end - 300, end, BUSES["d1"][1], BUSES["d2"][2])
        return cell


def end_of_library(data):
    position = 0
    while position < len(data):
        length = int.from_bytes(data[position:position + 2], "big")
        if data[position + 2:position + 4] == b"\x04\x00":
            return position
        if length < 4:
            break
        position += length
    raise SystemExit("no end of library record in the matched pair")


def main():
    if len(sys.argv) != 2:
        raise SystemExit("usage: centroid_cases.py FOLDER")
    folder = Path(sys.argv[1])
    folder.mkdir(parents=True, exist_ok=True)
    writer = Writer(layout.LayerTable())

    # Rows; 126 nm moves a centroid by 63 nm, the limit, and 136 nm by one
    # grid step past it
    rows = {
        "matched": CENTROID,
        "limit_d1_right": shifted(CENTROID, 4, 126),
        "limit_d1_left": shifted(CENTROID, 1, -126),
        "past_d1_right": shifted(CENTROID, 4, 136),
        "past_d1_left": shifted(CENTROID, 1, -136),
        "interdigit": INTERDIGIT,
        "tight_left": row("dummy", "d1_tight", "d2", "d2", "d1", "dummy"),
        "tight_right": row("dummy", "d1", "d2", "d2", "d1_tight", "dummy"),
        "both_drains": row("dummy", "d1", "d2", "d2", "both", "dummy"),
        "dummies_only": row("dummy", "dummy"),
    }
    for name, units in rows.items():
        writer.write(folder / f"{name}.gds", [writer.pair(name, units)])

    writer.write(folder / "shorted.gds", [writer.pair("shorted", CENTROID, short=True)])
    writer.write(folder / "no_d2_label.gds", [writer.pair("no_d2_label", CENTROID, labels=("vss", "s", "d1"))])

    # A gate on the edge of the last d1 unit's active area, with diffusion on
    # one side only
    cell = writer.pair("half_gate", CENTROID)
    edge = CENTROID[4][1] + ACTIV[1]
    writer.box(cell, "GatPoly", edge - 60, edge + 70, ACTIV[2] - GATE_EXTENSION, ACTIV[3] + GATE_EXTENSION)
    writer.write(folder / "half_gate.gds", [cell])

    # A file with two top cells, and one whose cell has only a boundary
    writer.write(folder / "two_tops.gds", [writer.layout.cell("matched"), writer.layout.cell("interdigit")])
    empty = writer.layout.create_cell("no_layers")
    empty.shapes(writer.layer("Activ.boundary")).insert(db.Box(0, 0, 1000, 1000))
    writer.write(folder / "no_layers.gds", [empty])

    # Garbled files, cut in the middle, cut before the end of library, with a
    # record of no GDS kind after the header, and not a GDS file at all
    data = (folder / "matched.gds").read_bytes()
    (folder / "cut_half.gds").write_bytes(data[:len(data) // 2])
    (folder / "cut_end.gds").write_bytes(data[:end_of_library(data)])
    (folder / "text.gds").write_text("tauvane pair xcp\nd1 d2 s vss\n")
    (folder / "bad_record.gds").write_bytes(data[:6] + b"\x00\x04\x7f\x00" + data[end_of_library(data):])
    (folder / "empty.gds").write_bytes(b"")


if __name__ == "__main__":
    main()
