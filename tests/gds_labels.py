"""Print the text labels that lie in the top cell of a GDS file."""
import sys

import klayout.db as db

path, name = sys.argv[1], sys.argv[2]
layout = db.Layout()
layout.read(path)
cell = layout.cell(name)
if cell is None:
    sys.exit(f"no cell {name} in {path}")
labels = set()
for index in layout.layer_indexes():
    for shape in cell.shapes(index).each(db.Shapes.STexts):
        labels.add(shape.text.string)
if not labels:
    sys.exit(f"no labels in cell {name} of {path}")
print(" ".join(sorted(labels)))
