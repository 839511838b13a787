import argparse
import hashlib
import subprocess
import sys
from datetime import datetime, timezone
from pathlib import Path

from truma.crossings.study import VALUES_HEADER as HEADER
from truma.crossings.study import CrossingsError, parse_number, read_rows, read_text, value_records
from truma.crossings.tree import clean_commit

CONFIGURATION = Path("signoff/amplifier.toml")
SIZES = Path("designs/amplifier/sizes.toml")
DOCUMENT = Path("doc/sizing.rst")
OUT = Path("build/reference")
BENCHES = ("ac", "supply", "offset", "startup")
CORNERS = ("tt", "ss_cold", "ff_hot")
# iref in A; the specification fixes it at 10 uA
LEVELS = (8e-6, 9e-6, 10e-6, 11e-6, 12e-6)
NOMINAL = 10e-6
BEGIN = ".. generated reference begin"
END = ".. generated reference end"


def digest(path):
    return hashlib.sha256(Path(path).read_bytes()).hexdigest()[:12]


def binding_rows(root):
    """The rows that the sweep judges: binding, on a bench it runs, with no mismatch samples."""
    return [row for row in read_rows(root, CONFIGURATION)
            if not row.stretch and not row.samples and row.bench in BENCHES]


def parse_where(text, where):
    """(corner, iref level, {other setting: value}) from signoff's key."""
    words = text.split()
    if not words or words[0] not in CORNERS:
        raise CrossingsError(f"{where}: {text!r} names no corner of the sweep")
    settings = {}
    for word in words[1:]:
        name, equals, value = word.partition("=")
        if not equals or name in settings:
            raise CrossingsError(f"{where}: {text!r}: {word!r} is not one setting")
        settings[name] = parse_number(value, where)
    if "iref_level" not in settings:
        raise CrossingsError(f"{where}: {text!r} sets no iref_level")
    level = settings.pop("iref_level")
    matches = [known for known in LEVELS if abs(known - level) <= 1e-6 * known]
    if not matches:
        raise CrossingsError(f"{where}: iref_level={level:g} is not one of the levels swept")
    return words[0], matches[0], settings


def read_values(path, rows):
    """{level: {row: [(where, value)]}} of the judged rows; every row needs a value at every level and corner."""
    by_name = {row.name: row for row in rows}
    found = {level: {row.name: [] for row in rows} for level in LEVELS}
    seen = set()
    for where, name, key, value, unit, netlist in value_records(path):
        if name not in by_name:
            continue
        if unit != by_name[name].unit or netlist != "layout":
            raise CrossingsError(f"{where}: row {name} in {unit!r} on {netlist!r}, not {by_name[name].unit!r} on the layout")
        corner, level, _ = parse_where(key, where)
        found[level][name].append((key, parse_number(value, where)))
        seen.add((name, level, corner))
    missing = [f"{name} at {corner} iref {level * 1e6:g} uA" for name in by_name for level in LEVELS for corner in CORNERS
               if (name, level, corner) not in seen]
    if missing:
        raise CrossingsError(f"{path}: no value for {len(missing)} cases: " + "; ".join(missing[:5]))
    return found


def judge(found, rows):
    """{level: [(row, worst where, worst value)] of the rows missed at that level}."""
    result = {}
    for level in LEVELS:
        misses = []
        for row in rows:
            items = found[level][row.name]
            key, value = min(items, key=lambda item: (row.margin(item[1]), item[0]))
            if not row.met(value):
                misses.append((row, key, value))
        result[level] = misses
    return result


def held_range(judged):
    """The levels next to the nominal one over which every row holds, as (least, greatest), or None."""
    levels = sorted(judged)
    if NOMINAL not in levels or judged[NOMINAL]:
        return None
    index = levels.index(NOMINAL)
    low = high = index
    while low > 0 and not judged[levels[low - 1]]:
        low -= 1
    while high + 1 < len(levels) and not judged[levels[high + 1]]:
        high += 1
    return levels[low], levels[high]


def block(judged, meta):
    """The lines between the markers of the sizing document."""
    span = held_range(judged)
    lines = [f"``make reference`` ran the ``ac``, ``supply``, ``offset`` and ``startup`` benches with ``signoff sim`` on "
             f"the extracted netlist at {', '.join(CORNERS)}, with ``iref`` from the benches' ``iref_level`` at "
             f"{', '.join(f'{level * 1e6:g}' for level in LEVELS)} uA and each row at its own supply and ``vcm``, on "
             f"commit ``{meta['commit']}`` with sizes ``{meta['sizes']}`` ({meta['date']}). Every binding row of these "
             "benches is judged; the specification fixes ``iref`` at 10 uA.", ""]
    lines += [".. list-table::", "   :header-rows: 1", "", "   * - iref (uA)", "     - Rows missed, each at its worst"]
    for level in sorted(judged):
        missed = ", ".join(f"``{row.name}`` {value:.5g} {row.unit} at {key}" for row, key, value in judged[level])
        lines += [f"   * - {level * 1e6:g}", f"     - {missed or 'none'}"]
    lines.append("")
    if span is None:
        lines += ["A row is missed at 10 uA itself, so no range holds.", ""]
    else:
        lines += [f"Every binding row holds from {span[0] * 1e6:g} to {span[1] * 1e6:g} uA at the three corners, "
                  "in steps of 1 uA.", ""]
    return lines


def fill(text, lines):
    """The document with the lines between its reference markers replaced; one pair of markers must be there."""
    if text.count(BEGIN) != 1 or text.count(END) != 1 or text.index(BEGIN) > text.index(END):
        raise CrossingsError(f"{DOCUMENT}: no single pair of reference markers")
    head, rest = text.split(BEGIN, 1)
    _, tail = rest.split(END, 1)
    return head + BEGIN + "\n\n" + "\n".join(lines) + "\n" + END + tail


def inner_lines(text):
    """The lines between the reference markers of a document, or None without one pair of them."""
    if text is None or text.count(BEGIN) != 1 or text.count(END) != 1 or text.index(BEGIN) > text.index(END):
        return None
    return text.split(BEGIN, 1)[1].split(END, 1)[0].strip("\n").splitlines()


def carried(text, sizes_digest):
    """The reference lines of an earlier document if they were made on these sizes, else None."""
    inner = inner_lines(text)
    if inner is None or not any(f"with sizes ``{sizes_digest}``" in line for line in inner):
        return None
    return inner + [""]


def run(root, jobs):
    commit = clean_commit(root)
    rows = binding_rows(root)
    command = ["signoff", "sim", str(CONFIGURATION), *BENCHES, "-j", str(jobs), "--samples", "0",
               "--corner", ",".join(CORNERS), "--at", "iref_level=" + ",".join(f"{level:g}" for level in LEVELS),
               "--out", str(OUT)]
    print(" ".join(command), flush=True)
    result = subprocess.run(command, cwd=root)
    # signoff sim exits 1 when a row is missed; the values decide
    if result.returncode not in (0, 1):
        raise CrossingsError(f"signoff sim exited {result.returncode}")
    judged = judge(read_values(root / OUT / "spec" / "values.csv", rows), rows)
    meta = {"commit": commit, "sizes": digest(root / SIZES),
            "date": datetime.now(timezone.utc).strftime("%Y-%m-%d %H:%M UTC")}
    (root / DOCUMENT).write_text(fill(read_text(root / DOCUMENT), block(judged, meta)))


def main(arguments=None, root=None):
    root = Path.cwd() if root is None else Path(root)
    parser = argparse.ArgumentParser(prog="python -m truma.sizing.reference")
    parser.add_argument("--jobs", type=int, default=4)
    options = parser.parse_args(arguments)
    try:
        run(root, options.jobs)
    except CrossingsError as error:
        print(f"reference: {error}", file=sys.stderr)
        return 1
    print(f"reference: wrote the reference current range in {DOCUMENT}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
