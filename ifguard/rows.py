"""Abutted rows of built cells"""

from pathlib import Path

import klayout.db as db

BOUNDARY = (189, 4)


class RowError(RuntimeError):
    pass


def boundary(layout, cell):
    """Return the prBoundary box of a cell, in database units."""
    index = layout.find_layer(*BOUNDARY)
    boxes = [shape.box for shape in layout.cell(cell).shapes(index).each()] if index is not None else []
    if len(boxes) != 1:
        raise RowError(f"{cell}: expected one prBoundary on {BOUNDARY[0]}/{BOUNDARY[1]}, found {len(boxes)}")
    return boxes[0]


def place_rows(gds, row_cells, path, top="ifg_row"):
    """Write three rows of row_cells, the middle one flipped, sharing VDD with the lower and VSS with the upper.

    gds maps each cell to its GDS; row_cells lists (cell, mirrored about the y axis) from left to right.
    """
    array = db.Layout()
    array.dbu = 0.001
    for cell in sorted({cell for cell, _ in row_cells}):
        if not Path(gds[cell]).is_file():
            raise RowError(f"{cell}: no GDS at {gds[cell]}; run make draw first")
        array.read(str(gds[cell]))
        if array.cell(cell) is None:
            raise RowError(f"{gds[cell]} holds no cell {cell}")
    top_cell = array.create_cell(top)
    heights = {boundary(array, cell).height() for cell, _ in row_cells}
    if len(heights) != 1:
        raise RowError(f"cells of one row differ in height: {sorted(heights)}")
    height = heights.pop()

    # Place rows 0 and 2 upright and row 1 with y mapped to 2 * height - y
    for row in (0, 1, 2):
        x = 0
        for cell, mirrored in row_cells:
            width = boundary(array, cell).width()
            if row != 1:
                base = row * height
                trans = db.Trans(db.Trans.M90, x + width, base) if mirrored else db.Trans(db.Trans.R0, x, base)
            else:
                trans = db.Trans(db.Trans.R180, x + width, 2 * height) if mirrored else db.Trans(db.Trans.M0, x, 2 * height)
            top_cell.insert(db.CellInstArray(array.cell(cell).cell_index(), trans))
            x += width

    array.write(str(path))
    return top_cell.bbox(), array.dbu
