import klayout.db as db

from truma.tech import sky130 as tech


def build(layout):
    library = db.Layout()
    library.dbu = tech.dbu_um
    cell = library.create_cell(layout.name)
    for layer in sorted({r.layer for r in layout.rects}):
        region = db.Region()
        for rect in layout.rects:
            if rect.layer == layer:
                region.insert(db.Box(*rect.box))
        region.merge()
        cell.shapes(library.layer(*tech.layers[layer])).insert(region)
    left, bottom, right, top = layout.bbox()
    cell.shapes(library.layer(*tech.layers["boundary"])).insert(db.Box(left, bottom, right, top))
    for pin in layout.pins:
        cell.shapes(library.layer(*tech.pins[pin.layer])).insert(db.Box(*pin.rect.box))
        x = (pin.rect.left + pin.rect.right) // 2
        y = (pin.rect.bottom + pin.rect.top) // 2
        x, y = x - x % tech.grid, y - y % tech.grid
        cell.shapes(library.layer(*tech.labels[pin.layer])).insert(db.Text(pin.net, db.Trans(x, y)))
    return library


def write(layout, path):
    options = db.SaveLayoutOptions()
    options.format = "GDS2"
    options.gds2_write_timestamps = False
    build(layout).write(str(path), options)
