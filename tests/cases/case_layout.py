"""A layout of synthetic test cases with the kit's layer numbers."""

import klayout.db as db


class CaseLayout:
    def __init__(self, table):
        self.table = table
        self.layout = db.Layout()
        self.layout.dbu = 0.001

    def layer(self, name):
        return self.layout.layer(*self.table[name])

    def write(self, path, cells):
        """Writes the given top cells, with what they hold, as one GDS file."""
        options = db.SaveLayoutOptions()
        options.format = "GDS2"
        options.clear_cells()
        for cell in cells:
            options.add_cell(cell.cell_index())
        self.layout.write(str(path), options)
