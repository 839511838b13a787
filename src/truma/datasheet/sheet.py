import hashlib
import json
import statistics
from dataclasses import dataclass
from pathlib import Path

from truma.crossings.study import CrossingsError, parse_number, read_rows, read_tables, read_text, value_records
from truma.crossings.tree import git

# each block's sources: the named commit is the last that changed one of them; the amplifier's behavioural model
# is made from the sign-off and is not one of them
SOURCES = {
    "amplifier": ("designs/amplifier", ":(exclude)designs/amplifier/model", "src/truma", "signoff/amplifier.toml",
                  "signoff/amplifier.limits.toml", "tests/faults", "lef/truma_amplifier.lef"),
    "comparator": ("designs/comparator", "src/truma", "signoff/comparator.toml", "signoff/comparator.limits.toml",
                   "tests/faults", "lef/truma_comparator.lef"),
    "receiver": ("designs/receiver", "designs/amplifier", ":(exclude)designs/amplifier/model", "designs/comparator",
                 "src/truma", "signoff/receiver.toml", "signoff/receiver.limits.toml", "tests/faults", "lef"),
}


class DatasheetError(Exception):
    pass


@dataclass(frozen=True)
class Case:
    corner: str
    settings: str
    sample: int | None
    statistic: str | None

    @property
    def words(self):
        return " ".join(part for part in (self.corner, self.settings) if part)


def parse_where(text, corners, where):
    """signoff's key of a value: a corner, then settings (name=value), a sample number or a statistic."""
    statistic = None
    if ", " in text:
        text, statistic = text.split(", ", 1)
    words = text.split()
    if not words or words[0] not in corners:
        raise DatasheetError(f"{where}: {text!r} names no corner of the specification")
    sample = None
    if len(words) == 3 and words[1] == "sample":
        if not words[2].isdigit():
            raise DatasheetError(f"{where}: {text!r}: sample {words[2]!r} is not a number")
        sample = int(words[2])
        words = words[:1]
    if any("=" not in word for word in words[1:]):
        raise DatasheetError(f"{where}: {text!r}: {words[1:]} are not settings")
    return Case(words[0], " ".join(words[1:]), sample, statistic)


def read_values(path, rows, corners, needed=None):
    """{row name: [(case, value)]} for every row, each value on the extracted netlist; each row of needed, by
    default every row, needs a value."""
    by_name = {row.name: row for row in rows}
    found = {row.name: [] for row in rows}
    try:
        records = list(value_records(path))
    except CrossingsError as error:
        raise DatasheetError(str(error)) from None
    for where, name, key, text, unit, netlist in records:
        if name not in by_name:
            raise DatasheetError(f"{where}: row {name!r} is not in the specification")
        if netlist != "layout":
            raise DatasheetError(f"{where}: row {name} on the {netlist}, not after extraction")
        if unit != by_name[name].unit:
            raise DatasheetError(f"{where}: row {name} in {unit!r}, not {by_name[name].unit!r}")
        try:
            value = parse_number(text, where)
        except CrossingsError as error:
            raise DatasheetError(str(error)) from None
        found[name].append((parse_where(key, corners, where), value))
    required = list(found) if needed is None else list(needed)
    unknown = [name for name in required if name not in found]
    if unknown:
        raise DatasheetError(f"{path}: the rows {', '.join(unknown)} are not in the specification")
    missing = [name for name in required if not found[name]]
    if missing:
        raise DatasheetError(f"{path}: no value for the rows {', '.join(missing)}")
    return found


def worst(row, items):
    """The value nearest to violating the row or most past it; ties go to the first case by name, then the
    smaller value, so that the order of the items never matters."""
    if not items:
        raise DatasheetError(f"row {row.name}: no values")
    return min(items, key=lambda item: (row.margin(item[1]), item[0].words, item[0].sample or 0, item[1]))


def per_corner(row, items, corners):
    """{corner: (case, value)} of the worst value at each corner that the row was run at."""
    result = {}
    for corner in corners:
        there = [item for item in items if item[0].corner == corner]
        if there:
            result[corner] = worst(row, there)
    if not result:
        raise DatasheetError(f"row {row.name}: no value at any corner")
    return result


def over_samples(row, items):
    """(least, mean, greatest) over the samples, each sample at its worst value."""
    samples = {}
    for case, value in items:
        if case.sample is None:
            raise DatasheetError(f"row {row.name}: a value at {case.words} has no sample number")
        samples.setdefault(case.sample, []).append((case, value))
    if len(samples) != row.samples:
        raise DatasheetError(f"row {row.name}: {len(samples)} samples, not {row.samples}")
    values = [worst(row, entries)[1] for entries in samples.values()]
    return min(values), statistics.fmean(values), max(values)


def read_table(path):
    """{about text: (worst, status)} from signoff's table."""
    try:
        lines = read_text(path).splitlines()
    except CrossingsError as error:
        raise DatasheetError(str(error)) from None
    if len(lines) < 3 or not lines[0].startswith("| Row | Limit | Worst |"):
        raise DatasheetError(f"{path}: not signoff's table of rows")
    table = {}
    for number, line in enumerate(lines[2:], start=3):
        cells = [cell.strip() for cell in line.strip().strip("|").split("|")]
        if len(cells) != 8:
            raise DatasheetError(f"{path}: line {number}: {len(cells)} columns, not 8")
        table[cells[0]] = (cells[2], cells[7])
    return table


def significant(value, digits=5):
    """A value as signoff's table prints it, to five significant digits."""
    return f"{float(f'{value:.{digits}g}'):g}" if value else "0"


def read_report(path):
    try:
        report = json.loads(read_text(path))
    except (CrossingsError, json.JSONDecodeError) as error:
        raise DatasheetError(f"{path}: cannot read: {error}") from None
    for key in ("verdict", "figures", "inputs", "version"):
        if key not in report:
            raise DatasheetError(f"{path}: no {key}")
    return report


def check_inputs(root, report):
    """Every input that the run hashed must be the file here now, or the figures are of another design."""
    changed = []
    for name, digest in sorted(report["inputs"].items()):
        path = Path(root) / name
        if not path.exists() or hashlib.sha256(path.read_bytes()).hexdigest() != digest:
            changed.append(name)
    if changed:
        raise DatasheetError(f"the last signoff run was made on other inputs: {', '.join(changed[:5])}")


def design_commit(root, block="amplifier"):
    """The last commit that changed the block's sources, which must be clean, and its date."""
    if block not in SOURCES:
        raise DatasheetError(f"no block {block!r}, only {', '.join(SOURCES)}")
    try:
        dirty = git(root, "status", "--porcelain", "--", *SOURCES[block]).strip()
        if dirty:
            raise DatasheetError(f"the design's sources have uncommitted changes: {dirty.splitlines()[0]}")
        found = git(root, "log", "-1", "--format=%h %cs", "--", *SOURCES[block]).split()
    except CrossingsError as error:
        raise DatasheetError(str(error)) from None
    if len(found) != 2:
        raise DatasheetError(f"no commit changed the sources of the {block}")
    return tuple(found)


def read_columns(path, names):
    """The columns of a file that ngspice's wrdata wrote with one scale and vector names."""
    try:
        lines = read_text(path).splitlines()
    except CrossingsError as error:
        raise DatasheetError(str(error)) from None
    if not lines or lines[0].split() != list(names):
        raise DatasheetError(f"{path}: the columns are not {' '.join(names)}")
    columns = [[] for _ in names]
    for number, line in enumerate(lines[1:], start=2):
        words = line.split()
        if len(words) != len(names):
            raise DatasheetError(f"{path}: line {number}: {len(words)} values, not {len(names)}")
        for column, word in zip(columns, words):
            try:
                column.append(parse_number(word, f"{path}: line {number}"))
            except CrossingsError as error:
                raise DatasheetError(str(error)) from None
    if len(columns[0]) < 2:
        raise DatasheetError(f"{path}: fewer than two points")
    return columns


def corner_names(root, configuration):
    try:
        names = [entry["name"] for entry in read_tables(root, Path(configuration), "corner")]
    except (CrossingsError, KeyError) as error:
        raise DatasheetError(f"{configuration}: cannot read the corners: {error}") from None
    if not names:
        raise DatasheetError(f"{configuration}: no corners")
    return names


def rows_of(root, configuration):
    try:
        return read_rows(root, configuration)
    except CrossingsError as error:
        raise DatasheetError(str(error)) from None


def conditions(row):
    if not row.at:
        return "at each corner"
    return ", ".join(f"{name} {' or '.join(f'{value:g}' for value in values)}" for name, values in row.at)

