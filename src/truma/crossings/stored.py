import csv
import io
from pathlib import Path

from truma.crossings.study import Corner, CrossingsError, parse_number, read_text
from truma.crossings.wiring import parse_ratios

META_KEYS = ("generated", "block", "commit", "date", "command", "seconds", "wiring")
FIXED = ["corner", "process", "temp", "rc", "wire_r", "wire_c"]


def write_csv(path, study, meta, corners, figures, table):
    lines = [f"# {key}: {meta[key]}" for key in META_KEYS]
    buffer = io.StringIO()
    writer = csv.writer(buffer, lineterminator="\n")
    swept = [name for name, _ in study.sweep]
    writer.writerow([*FIXED, *swept, *figures])
    by_name = {corner.name: corner for corner in corners}
    for case in study.cases():
        corner = by_name[case.corner]
        cells = []
        for figure in figures:
            found = table.get((figure, case))
            cells.append(" ".join(repr(value) for value in found) if found else "")
        writer.writerow([case.corner, corner.process, f"{corner.temp:g}", corner.rc, f"{corner.wire_r:.6g}",
                         f"{corner.wire_c:.6g}", *(f"{value:g}" for _, value in case.settings), *cells])
    Path(path).write_text("\n".join(lines) + "\n" + buffer.getvalue())


def read_csv(path, study):
    """(meta, corners, table) from the stored values of the study's block; anything missing, garbled or of
    other corners or parameters is an error."""
    lines = read_text(path).splitlines()
    meta = {}
    while lines and lines[0].startswith("#"):
        key, colon, value = lines.pop(0)[1:].strip().partition(":")
        if not colon or key not in META_KEYS or key in meta:
            raise CrossingsError(f"{path}: comment line {key!r} is not one of {', '.join(META_KEYS)}")
        meta[key] = value.strip()
    missing = [key for key in META_KEYS if key not in meta]
    if missing:
        raise CrossingsError(f"{path}: no {', '.join(missing)} line")
    if meta["block"] != study.block:
        raise CrossingsError(f"{path}: the values of block {meta['block']}, not {study.block}")
    parse_number(meta["seconds"], f"{path}: seconds")
    parse_ratios(meta["wiring"], f"{path}: wiring")
    swept = [name for name, _ in study.sweep]
    records = list(csv.reader(lines))
    fixed = FIXED + swept
    if not records or records[0][:len(fixed)] != fixed or len(records[0]) == len(fixed):
        raise CrossingsError(f"{path}: the header is not {','.join(fixed)},FIGURE...")
    figures = records[0][len(fixed):]
    corners = {}
    table = {}
    for number, record in enumerate(records[1:], start=len(meta) + 2):
        where = f"{path}: line {number}"
        if len(record) != len(records[0]):
            raise CrossingsError(f"{where}: {len(record)} fields, not {len(records[0])}")
        settings = " ".join(f"{name}={value}" for name, value in zip(swept, record[len(FIXED):len(fixed)]))
        case = study.parse_where(f"{record[0]} {settings}", where)
        corner = Corner(record[0], record[1], parse_number(record[2], where), record[3],
                        parse_number(record[4], where), parse_number(record[5], where))
        if corners.setdefault(corner.name, corner) != corner:
            raise CrossingsError(f"{where}: corner {corner.name} differs from its earlier lines")
        for figure, cell in zip(figures, record[len(fixed):]):
            if cell.strip():
                if (figure, case) in table:
                    raise CrossingsError(f"{where}: {figure} at {case.words()} is given twice")
                table[(figure, case)] = [parse_number(word, where) for word in cell.split()]
    absent = [name for name in study.names if name not in corners]
    if absent:
        raise CrossingsError(f"{path}: no line of corner {', '.join(absent)}")
    for own in study.corners:
        if not own.same_kind(corners[own.name]):
            raise CrossingsError(f"{path}: corner {own.name} is not the one of the block's table; run it again")
    return meta, [corners[name] for name in study.names], table
