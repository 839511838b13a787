import csv
import io
import math
import re
import tomllib
from dataclasses import dataclass, field
from pathlib import Path

from truma.tech import sky130 as tech

VALUES_HEADER = ["row", "where", "value", "unit", "netlist"]
RC_MODELS = ("nominal", "low", "high")
VIEWS = ("layout", "schematic")
TABLE_KEYS = {"configuration", "cells", "view", "benches", "omitted", "sweep", "crossing", "routing", "report",
              "samples"}
CROSSING_KEYS = {"name", "process", "temp", "rc", "wiring"}


class CrossingsError(Exception):
    pass


@dataclass(frozen=True)
class Corner:
    name: str
    process: str
    temp: float
    rc: str
    wire_r: float = 1.0
    wire_c: float = 1.0

    @property
    def scaled(self):
        return (self.wire_r, self.wire_c) != (1.0, 1.0)

    def wiring(self):
        if not self.scaled:
            return "as extracted"
        return f"R times {self.wire_r:.4g}, C times {self.wire_c:.4g}"

    def same_kind(self, other):
        return (self.name, self.process, self.temp, self.rc) == (other.name, other.process, other.temp, other.rc)


@dataclass(frozen=True)
class Case:
    corner: str
    settings: tuple
    # the place in the study's order, which equality leaves out
    rank: tuple = field(default=(), compare=False)

    def value(self, name):
        return dict(self.settings)[name]

    def words(self):
        return " ".join([self.corner, *(f"{name}={value:g}" for name, value in self.settings)])


@dataclass(frozen=True)
class Row:
    name: str
    figure: str
    unit: str
    about: str
    min: float | None = None
    max: float | None = None
    stretch: bool = False
    samples: int = 0
    at: tuple = ()
    corners: tuple = ()

    @property
    def bench(self):
        return self.figure.split(".", 1)[0]

    def limit_words(self):
        parts = []
        if self.min is not None:
            parts.append(f"at least {self.min:g}")
        if self.max is not None:
            parts.append(f"at most {self.max:g}")
        return ", ".join(parts)

    def met(self, value):
        return (self.min is None or value >= self.min) and (self.max is None or value <= self.max)

    def margin(self, value):
        """Distance to the nearer bound, negative past it: the least margin is the worst value."""
        margins = []
        if self.min is not None:
            margins.append(value - self.min)
        if self.max is not None:
            margins.append(self.max - value)
        return min(margins)

    def holds_at(self, case):
        """Whether the case lies within the row's own conditions (its `at`), which signoff sim --at replaces."""
        return all(case.value(name) in values for name, values in self.at)


SAMPLE_KEYS = {"figure", "count", "corner"}


@dataclass(frozen=True)
class Samples:
    """One figure drawn over mismatch samples at one corner of the configuration."""
    figure: str
    count: int
    corner: str

    @property
    def bench(self):
        return self.figure.split(".", 1)[0]

    @property
    def row(self):
        return self.figure.split(".", 1)[1] + "_samples"


def read_samples(entry, where, benches, corners):
    if not isinstance(entry, dict):
        raise CrossingsError(f"{where} is not a table")
    unknown = sorted(set(entry) - SAMPLE_KEYS)
    missing = sorted(SAMPLE_KEYS - set(entry))
    if unknown or missing:
        raise CrossingsError(f"{where}: " + "; ".join([f"unknown key {', '.join(unknown)}"] * bool(unknown)
                                                      + [f"no {', '.join(missing)}"] * bool(missing)))
    figure, count, corner = entry["figure"], entry["count"], entry["corner"]
    if not isinstance(figure, str) or not re.fullmatch(r"\w+\.\w+", figure) or figure.split(".")[0] not in benches:
        raise CrossingsError(f"{where}: figure {figure!r} is not BENCH.NAME of a bench that runs")
    if isinstance(count, bool) or not isinstance(count, int) or count < 2:
        raise CrossingsError(f"{where}: count {count!r} is not a whole number of at least 2")
    if corner not in corners:
        raise CrossingsError(f"{where}: corner {corner!r} is not a corner of the configuration")
    return Samples(figure, count, corner)


@dataclass(frozen=True)
class Study:
    block: str
    configuration: Path
    cells: tuple
    view: str
    benches: tuple
    omitted: tuple
    sweep: tuple
    corners: tuple
    locked: tuple
    scaled: tuple
    routing: tuple = tech.routing
    # figures that no row judges, given at every case
    report: tuple = ()
    # one figure drawn over mismatch samples at one corner
    samples: Samples | None = None

    @property
    def names(self):
        return tuple(corner.name for corner in self.corners)

    def case(self, corner, settings):
        """The case of a corner and {parameter: value}, placed in the study's order."""
        if corner not in self.names:
            raise CrossingsError(f"{corner!r} is no corner of the {self.block} crossings")
        if set(settings) != {name for name, _ in self.sweep}:
            raise CrossingsError(f"{corner} does not set {' and '.join(name for name, _ in self.sweep)}")
        rank = [self.names.index(corner)]
        for name, values in self.sweep:
            if settings[name] not in values:
                raise CrossingsError(f"{name}={settings[name]:g} is not swept")
            rank.append(values.index(settings[name]))
        return Case(corner, tuple((name, settings[name]) for name, _ in self.sweep), tuple(rank))

    def cases(self, corners=None):
        found = [()]
        for name, values in self.sweep:
            found = [settings + ((name, value),) for settings in found for value in values]
        return [self.case(corner, dict(settings)) for corner in (corners or self.names) for settings in found]

    def parse_where(self, text, where):
        """A case from signoff's key, 'CORNER NAME=V NAME=V'."""
        words = text.split()
        if not words or words[0] not in self.names:
            raise CrossingsError(f"{where}: {text!r} names no crossing corner")
        settings = {}
        swept = {name for name, _ in self.sweep}
        for word in words[1:]:
            name, equals, value = word.partition("=")
            if not equals or name not in swept or name in settings:
                raise CrossingsError(f"{where}: {text!r}: {word!r} is not one setting of {' or '.join(sorted(swept))}")
            settings[name] = parse_number(value, where)
        if set(settings) != swept:
            raise CrossingsError(f"{where}: {text!r} does not set every one of {', '.join(sorted(swept))}")
        try:
            return self.case(words[0], settings)
        except CrossingsError as error:
            raise CrossingsError(f"{where}: {text!r} is not one of the crossings: {error}") from None


def parse_number(text, where):
    try:
        value = float(text)
    except ValueError:
        raise CrossingsError(f"{where}: value {text!r} is not a number") from None
    if not math.isfinite(value):
        raise CrossingsError(f"{where}: value {text!r} is not finite")
    return value


def read_text(path):
    try:
        return Path(path).read_text()
    except FileNotFoundError:
        raise CrossingsError(f"{path}: no such file") from None
    except (OSError, UnicodeDecodeError) as error:
        raise CrossingsError(f"{path}: cannot read: {error}") from None


def read_toml(path):
    try:
        return tomllib.loads(read_text(path))
    except tomllib.TOMLDecodeError as error:
        raise CrossingsError(f"{path}: cannot read: {error}") from None


def read_tables(root, path, key, seen=()):
    """The entries of a list of tables in a configuration and every file that it includes."""
    if path in seen:
        raise CrossingsError(f"{path}: includes itself")
    data = read_toml(Path(root) / path)
    included = data.get("include", [])
    if isinstance(included, str):
        included = [included]
    entries = []
    for other in included:
        entries += read_tables(root, Path(other), key, seen + (path,))
    return entries + data.get(key, [])


# the block's table

def _strings(value, where):
    if not isinstance(value, list) or not value or not all(isinstance(item, str) and item for item in value):
        raise CrossingsError(f"{where} is not a list of names")
    if len(set(value)) != len(value):
        raise CrossingsError(f"{where} names one entry twice")
    return tuple(value)


def _corner(entry, where):
    if not isinstance(entry, dict):
        raise CrossingsError(f"{where} is not a table")
    try:
        name, process, temp = entry["name"], entry["process"], entry["temp"]
    except KeyError as error:
        raise CrossingsError(f"{where}: no {error}") from None
    rc = entry.get("rc", "nominal")
    if not isinstance(name, str) or not name.isidentifier() or not isinstance(process, str):
        raise CrossingsError(f"{where}: name {name!r} or process {process!r} is not a name")
    if isinstance(temp, bool) or not isinstance(temp, (int, float)):
        raise CrossingsError(f"{where}: temp {temp!r} is not a number")
    if rc not in RC_MODELS:
        raise CrossingsError(f"{where}: rc {rc!r} is not one of {', '.join(RC_MODELS)}")
    return Corner(name, process, float(temp), rc)


def read_study(root, block):
    """The crossings of one block from the table in its folder and the corners of its configuration."""
    path = Path("designs") / block / "crossings.toml"
    data = read_toml(Path(root) / path)
    unknown = sorted(set(data) - TABLE_KEYS)
    if unknown:
        raise CrossingsError(f"{path}: unknown key {', '.join(unknown)}")
    for key in ("configuration", "cells", "benches", "sweep", "crossing"):
        if key not in data:
            raise CrossingsError(f"{path}: no {key}")
    configuration = data["configuration"]
    if not isinstance(configuration, str) or not configuration:
        raise CrossingsError(f"{path}: configuration is not a path")
    cells = _strings(data["cells"], f"{path}: cells")
    benches = _strings(data["benches"], f"{path}: benches")
    view = data.get("view", "layout")
    if view not in VIEWS:
        raise CrossingsError(f"{path}: view {view!r} is not one of {', '.join(VIEWS)}")
    omitted = data.get("omitted", {})
    if not isinstance(omitted, dict) or not all(isinstance(reason, str) and reason for reason in omitted.values()):
        raise CrossingsError(f"{path}: omitted does not give a reason for each bench or row")
    if set(omitted) & set(benches):
        raise CrossingsError(f"{path}: {', '.join(sorted(set(omitted) & set(benches)))} both run and omitted")
    sweep = []
    if not isinstance(data["sweep"], dict) or not data["sweep"]:
        raise CrossingsError(f"{path}: sweep is not a table of parameters")
    for name, values in data["sweep"].items():
        if not isinstance(values, list) or not values or \
                not all(isinstance(value, (int, float)) and not isinstance(value, bool) for value in values):
            raise CrossingsError(f"{path}: sweep {name} is not a list of numbers")
        if len(set(values)) != len(values):
            raise CrossingsError(f"{path}: sweep {name} names one value twice")
        sweep.append((name, tuple(float(value) for value in values)))
    report = data.get("report", [])
    if report:
        report = _strings(report, f"{path}: report")
        unknown = [figure for figure in report if "." not in figure or figure.split(".", 1)[0] not in benches]
        if unknown:
            raise CrossingsError(f"{path}: report names {', '.join(unknown)}, which no bench that runs prints")
    routing = data.get("routing", list(tech.routing))
    if not isinstance(routing, list) or not routing or any(layer not in tech.rcx_metals for layer in routing):
        raise CrossingsError(f"{path}: routing {routing!r} is not a list of metal layers")

    locked = []
    for index, entry in enumerate(read_tables(root, Path(configuration), "corner")):
        where = f"{configuration}: corner {index + 1}"
        own = {key: entry[key] for key in ("name", "process", "temp") if key in entry}
        locked.append(_corner(own | {"rc": _rc(entry, where)}, where))
    if not locked:
        raise CrossingsError(f"{configuration}: no corner")
    crossings, scaled = [], []
    entries = data["crossing"] if isinstance(data["crossing"], list) else [data["crossing"]]
    for index, entry in enumerate(entries):
        where = f"{path}: crossing {index + 1}"
        if isinstance(entry, dict) and set(entry) - CROSSING_KEYS:
            raise CrossingsError(f"{where}: unknown key {', '.join(sorted(set(entry) - CROSSING_KEYS))}")
        corner = _corner(entry, where)
        wiring = entry.get("wiring", "extracted")
        if wiring not in ("extracted", "scaled"):
            raise CrossingsError(f"{where}: wiring {wiring!r} is not extracted or scaled")
        if wiring == "scaled":
            if view != "layout":
                raise CrossingsError(f"{where}: scaled wiring needs the layout view")
            if corner.rc == "nominal":
                raise CrossingsError(f"{where}: scaled wiring needs low or high rc")
            scaled.append(corner.name)
        crossings.append(corner)
    samples = None
    if "samples" in data:
        samples = read_samples(data["samples"], f"{path}: samples", benches, [corner.name for corner in locked])
    names = [corner.name for corner in locked + crossings]
    doubled = sorted({name for name in names if names.count(name) > 1})
    if doubled:
        raise CrossingsError(f"{path}: corner {', '.join(doubled)} is defined twice")
    return Study(block=block, configuration=Path(configuration), cells=cells, view=view, benches=benches,
                 omitted=tuple(omitted.items()), sweep=tuple(sweep), corners=tuple(locked + crossings),
                 locked=tuple(corner.name for corner in locked), scaled=tuple(scaled), routing=tuple(routing),
                 report=tuple(report), samples=samples)


def _rc(entry, where):
    """One model setting of a configuration's corner, whose res and cap must agree."""
    res, cap = entry.get("res", "nominal"), entry.get("cap", "nominal")
    if res != cap:
        raise CrossingsError(f"{where} has {res} R but {cap} C")
    return res


def nominal_supply(root, study):
    """The vdd of the configuration's corners, which the written corners repeat; --at sets the swept one."""
    supplies = {entry.get("vdd") for entry in read_tables(root, study.configuration, "corner")}
    if len(supplies) != 1 or not isinstance(next(iter(supplies)), (int, float)):
        raise CrossingsError(f"{study.configuration}: the corners have no single vdd")
    return float(next(iter(supplies)))


# the rows

def read_rows(root, configuration):
    rows = []
    for entry in read_tables(root, Path(configuration), "spec"):
        try:
            at = []
            for name, values in entry.get("at", {}).items():
                values = values if isinstance(values, list) else [values]
                at.append((name, tuple(float(value) for value in values)))
            row = Row(name=entry["name"], figure=entry["figure"], unit=entry.get("unit", ""),
                      about=entry.get("about", ""),
                      min=float(entry["min"]) if "min" in entry else None,
                      max=float(entry["max"]) if "max" in entry else None,
                      stretch=bool(entry.get("stretch", False)), samples=int(entry.get("samples", 0)),
                      at=tuple(at), corners=tuple(entry.get("corners", ())))
        except (KeyError, TypeError, ValueError, AttributeError) as error:
            raise CrossingsError(f"{configuration}: row {entry.get('name', '?')}: cannot read {error}") from None
        if row.min is None and row.max is None:
            raise CrossingsError(f"{configuration}: row {row.name} has no limit")
        if "." not in row.figure:
            raise CrossingsError(f"{configuration}: row {row.name}: figure {row.figure} names no bench")
        rows.append(row)
    if not rows:
        raise CrossingsError(f"{configuration}: no [[spec]] rows")
    return rows


def judged(row, study):
    """Whether the crossings judge the row: its bench is run, the row itself is not omitted, and it needs no
    mismatch samples."""
    return row.bench in study.benches and row.name not in dict(study.omitted) and not row.samples


def not_run_reason(row, study):
    reasons = dict(study.omitted)
    if row.bench in study.benches and row.name in reasons:
        return f"the row is not judged at the crossings: {reasons[row.name]}"
    if row.bench not in study.benches:
        if row.bench not in reasons:
            raise CrossingsError(f"row {row.name}: its bench, {row.bench}, is neither run nor omitted with a reason")
        return f"the ``{row.bench}`` bench is not run at the crossings: {reasons[row.bench]}"
    return (f"it needs {row.samples} mismatch samples a case, and the crossings run no mismatch samples; "
            f"the sign-off judges it at the typical corner")


def judged_rows(rows, study):
    chosen = [row for row in rows if judged(row, study)]
    swept = {name for name, _ in study.sweep}
    # every row left out needs its reason
    for row in rows:
        if not judged(row, study):
            not_run_reason(row, study)
    for row in chosen:
        if row.corners:
            raise CrossingsError(f"row {row.name} names its own corners, which the crossings cannot judge")
        for name, values in row.at:
            if name not in swept:
                raise CrossingsError(f"row {row.name} sets {name}, which the crossings do not sweep")
            outside = [value for value in values if value not in dict(study.sweep)[name]]
            if outside:
                raise CrossingsError(f"row {row.name} is judged at {name}={outside[0]:g}, which is not swept")
    if not chosen:
        raise CrossingsError(f"no row of the {', '.join(study.benches)} benches to judge")
    return chosen


# the values that signoff sim writes

def value_records(path):
    """The lines of signoff's values.csv as (where, row, key, value, unit, netlist), the header and the field
    count checked."""
    records = list(csv.reader(io.StringIO(read_text(path))))
    if not records or records[0] != VALUES_HEADER:
        raise CrossingsError(f"{path}: the header is not {','.join(VALUES_HEADER)}")
    for number, record in enumerate(records[1:], start=2):
        where = f"{path}: line {number}"
        if len(record) != len(VALUES_HEADER):
            raise CrossingsError(f"{where}: {len(record)} fields, not {len(VALUES_HEADER)}")
        yield (where, *record)


def read_values(path, rows, study):
    """The values of the judged rows, {row name: {case: [values in the order printed]}}."""
    by_name = {row.name: row for row in rows}
    values = {row.name: {} for row in rows}
    for where, name, key, value, unit, netlist in value_records(path):
        if name not in by_name:
            raise CrossingsError(f"{where}: row {name!r} is not judged at the crossings")
        row = by_name[name]
        if unit != row.unit:
            raise CrossingsError(f"{where}: row {name} in {unit!r}, not {row.unit!r}")
        if netlist != study.view:
            raise CrossingsError(f"{where}: row {name} on the {netlist!r} netlist, not the {study.view}")
        case = study.parse_where(key, where)
        values[name].setdefault(case, []).append(parse_number(value, where))
    return values


def merge(parts):
    values = {}
    for part in parts:
        for name, cases in part.items():
            for case, found in cases.items():
                if case in values.setdefault(name, {}):
                    raise CrossingsError(f"row {name} at {case.words()} comes from two runs")
                values[name][case] = found
    return values


def figure_table(values, rows, study):
    """{(figure, case): [values]} from the row values; rows on one figure must agree at every case, and
    every row must have a value at every case within its own conditions."""
    table = {}
    missing = []
    for row in rows:
        for case in study.cases():
            found = values.get(row.name, {}).get(case)
            if found is None:
                if row.holds_at(case):
                    missing.append(f"{row.name} at {case.words()}")
                continue
            known = table.setdefault((row.figure, case), found)
            if known != found:
                raise CrossingsError(f"rows on {row.figure} differ at {case.words()}: {known} and {found}")
    if missing:
        raise CrossingsError(f"no value for {len(missing)} row cases: " + "; ".join(missing))
    return table


def run_folder(case):
    """The folder of a case below a bench's folder, as signoff sim names it."""
    return case.corner + "".join(f"_{name}_{value:g}" for name, value in sorted(case.settings))


FIGURE_LINE = re.compile(r"^(\w+) = (\S+)\s*$")


def printed(path, name):
    """The values that a bench's log prints as `name = number`, in order; a missing log is an error."""
    values = []
    for line in read_text(path).splitlines():
        match = FIGURE_LINE.match(line.strip())
        if match and match[1] == name:
            values.append(parse_number(match[2], f"{path}"))
    return values


def read_reported(out, study, corners):
    """{(figure, case): [values]} of the reported figures, from each case's run and post logs under out."""
    table = {}
    for figure in study.report:
        bench, name = figure.split(".", 1)
        for case in study.cases(corners):
            folder = Path(out) / "spec" / bench / run_folder(case)
            values = []
            for log in ("run.log", "post.log"):
                path = folder / log
                if log == "post.log" and not path.exists():
                    continue
                values += printed(path, name)
            if not values:
                raise CrossingsError(f"{folder}: no {name} printed")
            table[(figure, case)] = values
    return table


# judging

def row_values(row, table, study):
    """(case, value) of every value of the row within its own conditions; a case without one is an error."""
    items = []
    for case in study.cases():
        if not row.holds_at(case):
            continue
        found = table.get((row.figure, case))
        if not found:
            raise CrossingsError(f"no value of {row.figure} for row {row.name} at {case.words()}")
        items += [(case, value) for value in found]
    if not items:
        raise CrossingsError(f"row {row.name}: no crossing lies within its conditions")
    return items


def worst(row, items):
    """The value nearest to violating the row or most past it, with its case: the largest for a max, the
    least for a min, the least margin to either bound for both. Ties go to the earlier case and then
    the smaller value, so the order of the items never matters."""
    if not items:
        raise CrossingsError(f"row {row.name}: no values")
    return min(items, key=lambda item: (row.margin(item[1]), item[0].rank, item[1]))


def judge(rows, table, study):
    """[(row, worst case, worst value, misses)] with misses as [(case, worst value at that case)]."""
    results = []
    for row in rows:
        items = row_values(row, table, study)
        case, value = worst(row, items)
        misses = []
        for each in sorted({item[0] for item in items}, key=lambda case: case.rank):
            own = worst(row, [item for item in items if item[0] == each])
            if not row.met(own[1]):
                misses.append(own)
        results.append((row, case, value, misses))
    return results
