#!/usr/bin/env python3
"""Centroids of the two devices of a matched pair, read from its layout.

Each MOS finger belongs to the device whose drain net, found by its label
through the metal and vias, one of its diffusion terminals is on. Fingers on
neither drain, such as the dummies, are left out. The centroid of a device is
the width-weighted mean of its gate centres, and for the centroid style the
two centroids must lie within a tenth of the finger pitch along the row.
"""

import sys
from fractions import Fraction
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
import layout  # noqa: E402

STYLES = ("centroid", "interdigit")
LIMIT_IN_PITCHES = Fraction(1, 10)


def um(value):
    return f"{float(value):.4f}"


def width_text(fingers):
    widths = sorted({finger.width for finger in fingers})
    if len(widths) == 1:
        return f"{float(widths[0]):.3f} um"
    return f"{float(widths[0]):.3f} to {float(widths[-1]):.3f} um"


def centroid(fingers):
    total = sum(finger.width for finger in fingers)
    x = sum(finger.width * finger.x for finger in fingers) / total
    y = sum(finger.width * finger.y for finger in fingers) / total
    return x, y


def pitch(fingers):
    """Least distance along x between two fingers whose gates share a row."""
    least = None
    for i, first in enumerate(fingers):
        for second in fingers[i + 1:]:
            apart = abs(first.x - second.x)
            overlap = min(first.y + first.width / 2, second.y + second.width / 2) \
                - max(first.y - first.width / 2, second.y - second.width / 2)
            if apart > 0 and overlap > 0 and (least is None or apart < least):
                least = apart
    return least


def finger_text(finger):
    return f"finger at x {um(finger.x)} um, y {um(finger.y)} um"


def assign(connectivity, drains):
    where = connectivity.cell.where()
    nets = {}
    for drain in drains:
        labelled = connectivity.nets_labelled(drain)
        if not labelled:
            stray = [label for label in connectivity.stray_labels if label.text == drain]
            note = ""
            if stray:
                label = stray[0]
                note = f" (its label on {label.layer} at x {um(label.x)} um, y {um(label.y)} um lies on no shape)"
            raise layout.LayoutError(f"{where}: no net is labelled {drain}{note}")
        if len(labelled) > 1:
            raise layout.LayoutError(f"{where}: label {drain} is on {len(labelled)} unconnected nets")
        nets[drain] = labelled[0]

    devices = {drain: [] for drain in drains}
    others = []
    for finger in connectivity.fingers:
        reached = [drain for drain in drains if nets[drain] in finger.diffusion]
        if len(reached) > 1:
            raise layout.LayoutError(
                f"{where}: {finger_text(finger)} reaches both drains, {finger.diffusion[0].name} and {finger.diffusion[1].name}")
        if reached:
            devices[reached[0]].append(finger)
        else:
            others.append(finger)

    empty = [drain for drain in drains if not devices[drain]]
    if empty:
        raise layout.LayoutError(f"{where}: no finger on drain {' or '.join(empty)}")
    return devices, others


def check(path, cell_name, style, drains):
    connectivity = layout.extract(path, cell_name)
    cell = connectivity.cell
    if not connectivity.fingers:
        raise layout.LayoutError(f"{cell.where()}: no MOS finger")
    devices, others = assign(connectivity, drains)

    print(f"cell {cell.name} of {path}, style {style}")
    centres = {}
    for drain in drains:
        fingers = devices[drain]
        centres[drain] = centroid(fingers)
        x, y = centres[drain]
        print(f"{drain} {len(fingers)} fingers, width {width_text(fingers)}, centroid x {um(x)} um, y {um(y)} um")
    print(f"other {len(others)} fingers on neither drain")

    step = pitch(devices[drains[0]] + devices[drains[1]])
    if step is None:
        raise layout.LayoutError(f"{cell.where()}: no two fingers share a row, so there is no finger pitch")
    limit = step * LIMIT_IN_PITCHES
    first, second = (centres[drain] for drain in drains)
    offset_x = second[0] - first[0]
    offset_y = second[1] - first[1]
    print(f"offset {drains[1]} - {drains[0]} x {um(offset_x)} um, y {um(offset_y)} um, "
          f"limit {um(limit)} um from the finger pitch {um(step)} um")

    figures = f"{drains[0]} centroid x {um(first[0])} um, {drains[1]} centroid x {um(second[0])} um"
    if style == "interdigit":
        print(f"PASS cell {cell.name} of {path}: {figures}, offset {um(abs(offset_x))} um, not judged for interdigit")
        return 0
    if abs(offset_x) > limit:
        print(f"FAIL cell {cell.name} of {path}: {figures}, offset {um(abs(offset_x))} um over the limit of {um(limit)} um")
        return 1
    print(f"PASS cell {cell.name} of {path}: {figures}, offset {um(abs(offset_x))} um within {um(limit)} um")
    return 0


def main():
    parser = layout.Arguments("centroid", description="Compare the centroids of the two devices of a matched pair in a GDS file.")
    parser.add_argument("gds")
    parser.add_argument("--cell", metavar="NAME")
    parser.add_argument("--style", required=True, choices=STYLES)
    parser.add_argument("--drains", nargs=2, default=["d1", "d2"], metavar="NET")
    arguments = parser.parse_args()
    if arguments.drains[0] == arguments.drains[1]:
        parser.error(f"--drains names {arguments.drains[0]} twice")

    return layout.run_check(arguments.gds, check, arguments.cell, arguments.style, arguments.drains)


if __name__ == "__main__":
    sys.exit(main())
