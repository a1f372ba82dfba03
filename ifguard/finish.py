"""GDS finish: pSD and tap texts"""

from pathlib import Path

import klayout.db as db

from .magic import BuildError

PSD = (14, 0)
TEXT = (63, 0)
BOUNDARY = (189, 4)


def finish(layout, magic_gds, out_gds):
    """Write out_gds from Magic's GDS with the template's pSD and the sub! and well texts."""
    cell = layout.name
    magic_gds, out_gds = Path(magic_gds), Path(out_gds)
    if not magic_gds.is_file():
        raise BuildError(f"{cell}: missing GDS {magic_gds}")
    gds = db.Layout()
    try:
        gds.read(str(magic_gds))
    except RuntimeError as error:
        raise BuildError(f"{cell}: unreadable GDS {magic_gds}: {error}")
    top = gds.cell(cell)
    if top is None:
        raise BuildError(f"{cell}: {magic_gds} has no cell {cell}")
    if top.shapes(gds.layer(*BOUNDARY)).is_empty():
        raise BuildError(f"{cell}: {magic_gds} has no prBoundary")

    # Replace Magic's derived pSD with the template's named rectangles
    scale = 1 / gds.dbu
    psd = gds.layer(*PSD)
    top.shapes(psd).clear()
    region = db.Region()
    for rect in layout.psd.values():
        region.insert(db.Box(round(rect.x0 * scale), round(rect.y0 * scale), round(rect.x1 * scale), round(rect.y1 * scale)))
    top.shapes(psd).insert(region.merged())

    # Add the texts that mark the ring taps
    text = gds.layer(*TEXT)
    for string, x, y in layout.texts:
        top.shapes(text).insert(db.Text(string, db.Trans(round(x * scale), round(y * scale))))

    out_gds.parent.mkdir(parents=True, exist_ok=True)
    options = db.SaveLayoutOptions()
    options.gds2_write_timestamps = False
    gds.write(str(out_gds), options)
    return out_gds
