import argparse
import math
import sys
from dataclasses import dataclass
from pathlib import Path

import klayout.db as db
import numpy as np
from scipy.sparse import coo_matrix
from scipy.sparse.csgraph import connected_components, dijkstra

from truma.tech import sky130 as tech

# farthest any part of a ring may lie from a strapped contact, along the ring
limit = 5000
# raster of the distance along a ring
step = 20


class CheckError(Exception):
    pass


@dataclass(frozen=True)
class Finding:
    kind: str
    ring: str
    x: int
    y: int
    text: str

    def line(self):
        return f"{self.kind}: {self.ring} {self.text}"


def um(value):
    return f"{value / 1000:.3f}"


def point(x, y):
    return f"({um(x)}, {um(y)})"


def load(path, cell_name=None):
    path = Path(path)
    if not path.is_file():
        raise CheckError(f"{path}: no such file")
    layout = db.Layout()
    try:
        layout.read(str(path))
    except RuntimeError as error:
        raise CheckError(f"{path}: unreadable: {str(error).splitlines()[0]}") from None
    if cell_name is not None:
        if not layout.has_cell(cell_name):
            raise CheckError(f"{path}: no cell {cell_name}")
        return layout, layout.cell(cell_name)
    tops = list(layout.each_top_cell())
    if len(tops) != 1:
        raise CheckError(f"{path}: {len(tops)} top cells; name the cell to check")
    return layout, layout.cell(tops[0])


def shapes(layout, cell, name):
    if name not in tech.layers:
        raise CheckError(f"no layer {name} in the technology")
    index = layout.find_layer(*tech.layers[name])
    if index is None:
        return db.Region()
    return db.Region(cell.begin_shapes_rec(index)).merged()


def labels(layout, cell, metal):
    texts = db.Texts()
    for layer in (tech.labels[metal], tech.pins[metal], tech.layers[metal]):
        index = layout.find_layer(*layer)
        if index is not None:
            texts.insert(db.Texts(cell.begin_shapes_rec(index)))
    return texts


def check(layout, cell):
    """Findings of one cell, sorted by kind and place."""
    layer = {name: shapes(layout, cell, name) for name in
             ("tap", "diff", "psdm", "nsdm", "nwell", "dnwell", "licon", "li1", "mcon", "met1", "via", "met2", "via2", "met3")}
    if layer["tap"].is_empty() and layer["diff"].is_empty():
        raise CheckError(f"{cell.name}: no tap and no diffusion to judge")

    # a met1 net is labelled on met1, or reaches a labelled met2 or met3 shape through the via stack
    labelled = layer["met3"].interacting(labels(layout, cell, "met3"))
    for metal, cut in (("met2", "via2"), ("met1", "via")):
        joined = layer[metal].interacting(layer[cut].interacting(labelled))
        labelled = layer[metal].interacting(labels(layout, cell, metal)) + joined

    # contacts strapped through li1 and mcon to a labelled met1 net
    strapped_li1 = layer["li1"].interacting(layer["mcon"].interacting(labelled))
    strapped = layer["licon"].interacting(strapped_li1)

    findings = []
    holes = []
    for implant, kinds in (("psdm", ("substrate", "deep_nwell")), ("nsdm", ("nwell", "nwell"))):
        for polygon in (layer["tap"] & layer[implant]).merged().each():
            piece = db.Region(polygon)
            kind = kinds[1] if not piece.inside(layer["dnwell"]).is_empty() else kinds[0]
            ring = f"{kind} ring"
            if polygon.holes() == 0:
                ends = gap_ends(piece)
                findings.append(Finding("open", ring, *ends[0],
                                        f"has no hole; the gap runs from {point(*ends[0])} to {point(*ends[1])} um"))
            for index in range(polygon.holes()):
                holes.append((kind, db.Region(db.Polygon(list(polygon.each_point_hole(index))))))
            findings += untapped(piece, strapped & piece, ring)

    # device diffusion in a hole of each ring it needs
    for polygon in layer["diff"].each():
        piece = db.Region(polygon)
        if not piece.inside(layer["nwell"]).is_empty():
            needed = ("nwell",)
        elif not piece.inside(layer["dnwell"]).is_empty():
            needed = ("deep_nwell", "nwell")
        else:
            needed = ("substrate",)
        box = polygon.bbox()
        for kind in needed:
            if not any(not piece.inside(hole).is_empty() for hole_kind, hole in holes if hole_kind == kind):
                findings.append(Finding("missing", f"{kind} ring", box.left, box.bottom,
                                        f"around the diffusion from {point(box.left, box.bottom)} to {point(box.right, box.top)} um"))
    order = {"open": 0, "missing": 1, "untapped": 2}
    return sorted(findings, key=lambda f: (order[f.kind], f.y, f.x, f.ring, f.text))


def gap_ends(piece):
    """The two ends of the gap that keeps a tap region from closing, in nm."""
    box = piece.bbox()
    size = 50
    while size <= max(box.width(), box.height()):
        closed = piece.sized(size).sized(-size)
        if any(polygon.holes() for polygon in closed.each()):
            for part in (closed - piece).each():
                filled = (piece + db.Region(part)).merged()
                if not any(polygon.holes() for polygon in filled.each()):
                    continue
                faces = (db.Region(part).edges() & piece.edges()).merged()
                centres = [((e.p1.x + e.p2.x) // 2, (e.p1.y + e.p2.y) // 2) for e in faces.each()]
                if len(centres) == 2:
                    return sorted(centres)
                fill = part.bbox()
                return [(fill.left, fill.bottom), (fill.right, fill.top)]
        size *= 2
    return [(box.left, box.bottom), (box.right, box.top)]


def raster(piece):
    """Cell centres of a step raster that fall inside a rectilinear region."""
    box = piece.bbox()
    columns = box.width() // step + 1
    rows = box.height() // step + 1
    mask = np.zeros((rows, columns), dtype=bool)
    x0 = box.left + step // 2
    y0 = box.bottom + step // 2
    for polygon in piece.each():
        if not polygon.is_rectilinear():
            raise CheckError(f"tap at {point(box.left, box.bottom)} um is not rectilinear")
        for part in polygon.decompose_trapezoids():
            mask[_window(part.bbox(), x0, y0, mask.shape)] = True
    return mask, x0, y0


def _window(box, x0, y0, shape):
    """The raster rows and columns whose centres lie in the box."""
    rows, columns = shape
    left = max(0, math.ceil((box.left - x0) / step))
    right = min(columns, math.ceil((box.right - x0) / step))
    bottom = max(0, math.ceil((box.bottom - y0) / step))
    top = min(rows, math.ceil((box.top - y0) / step))
    return slice(bottom, top), slice(left, right)


def untapped(piece, contacts, ring):
    mask, x0, y0 = raster(piece)
    index = -np.ones(mask.shape, dtype=int)
    count = int(mask.sum())
    index[mask] = np.arange(count)

    # neighbours in eight directions
    heads, tails, weights = [], [], []
    for dy, dx in ((0, 1), (1, 0), (1, 1), (1, -1)):
        a, b = _shifted(index, dy, dx)
        both = (a >= 0) & (b >= 0)
        heads.append(a[both])
        tails.append(b[both])
        weights.append(np.full(int(both.sum()), step * math.hypot(dx, dy)))
    heads, tails, weights = np.concatenate(heads), np.concatenate(tails), np.concatenate(weights)
    graph = coo_matrix((weights, (heads, tails)), shape=(count, count)).tocsr()

    sources = set()
    for contact in contacts.each():
        cells = index[_window(contact.bbox(), x0, y0, mask.shape)]
        sources.update(int(c) for c in cells[cells >= 0].ravel())
    if sources:
        distance = dijkstra(graph, directed=False, indices=sorted(sources), min_only=True)
    else:
        distance = np.full(count, np.inf)

    far = distance > limit
    if not far.any():
        return []
    # one finding per stretch of the ring beyond the limit
    keep = far[heads] & far[tails]
    stretch_graph = coo_matrix((np.ones(int(keep.sum())), (heads[keep], tails[keep])), shape=(count, count))
    _, stretch = connected_components(stretch_graph, directed=False)
    places = np.argwhere(mask)
    findings = []
    for label in np.unique(stretch[far]):
        members = np.flatnonzero(far & (stretch == label))
        worst = members[np.argmax(distance[members])]
        row, column = places[worst]
        x, y = x0 + column * step, y0 + row * step
        if np.isinf(distance[worst]):
            findings.append(Finding("untapped", ring, x, y,
                                    f"at {point(x, y)} um has no contact strapped to a labelled net in met1"))
        else:
            findings.append(Finding("untapped", ring, x, y,
                                    f"at {point(x, y)} um is {um(distance[worst])} um along the ring from a strapped contact, over {um(limit)} um"))
    return findings


def _shifted(index, dy, dx):
    rows, columns = index.shape
    a = index[0:rows - dy, max(0, -dx):columns - max(0, dx)]
    b = index[dy:rows, max(0, dx):columns - max(0, -dx)]
    return a, b


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m truma.checks.rings",
                                     description="finds guard rings that are open, missing or untapped")
    parser.add_argument("gds", help="layout to check")
    parser.add_argument("cell", nargs="?", help="cell to check, the top cell by default")
    args = parser.parse_args(argv)
    try:
        layout, cell = load(args.gds, args.cell)
        findings = check(layout, cell)
    except CheckError as error:
        print(f"rings: error: {error}", file=sys.stderr)
        return 2
    for finding in findings:
        print(f"{cell.name}: {finding.line()}")
    if findings:
        print(f"{cell.name}: {len(findings)} findings")
        return 1
    print(f"{cell.name}: rings closed and tapped")
    return 0


if __name__ == "__main__":
    sys.exit(main())
