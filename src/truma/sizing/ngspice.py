import os
import re
import shutil
import subprocess
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass, field
from pathlib import Path

library = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "sky130A" / "libs.tech" / "combined"
figure_line = re.compile(r"^(\S+) = (\S+)\s*$")
# names of the runs made in this process, for the benchmark line of the report
made = []


class SizingError(Exception):
    pass


@dataclass(frozen=True)
class Corner:
    name: str
    process: str
    temp: float
    vdd: float = 1.8
    vcm: float = 0.9


@dataclass
class Run:
    """One ngspice deck in a folder of its own; figures are the lines `name = number` that it echoes."""

    name: str
    deck: str
    files: dict = field(default_factory=dict)


def lib_line(corner, mismatch=False):
    section = corner.process + ("_mm" if mismatch else "")
    return f".lib {library / 'sky130.lib.spice'} {section}"


def prepare(run, work):
    folder = Path(work) / run.name
    if folder.exists():
        shutil.rmtree(folder)
    folder.mkdir(parents=True)
    (folder / ".spiceinit").write_text((library / "spinit").read_text())
    for name, text in run.files.items():
        (folder / name).write_text(text)
    (folder / "run.sp").write_text(run.deck)
    return folder


def execute(run, work):
    folder = prepare(run, work)
    made.append(run.name)
    # notes on stderr, such as gmin stepping, would otherwise split echoed lines
    with open(folder / "run.log", "w") as log, open(folder / "run.err", "w") as notes:
        result = subprocess.run(["ngspice", "-b", "run.sp"], cwd=folder, stdout=log, stderr=notes,
                                env=dict(os.environ, OMP_NUM_THREADS="1"))
    text = (folder / "run.log").read_text(errors="replace")
    noted = (folder / "run.err").read_text(errors="replace")
    if result.returncode != 0:
        raise SizingError(f"{run.name}: ngspice exited {result.returncode} (see {folder / 'run.log'})")
    errors = [line.strip() for line in (text + noted).splitlines() if "Error" in line.split(":")[0]]
    if errors:
        raise SizingError(f"{run.name}: {errors[0]} (see {folder / 'run.log'})")
    return folder, text


def figures(run_name, text, required=()):
    """The echoed figures of a run; a garbled number or a missing figure is an error naming the run."""
    found = {}
    for line in text.splitlines():
        match = figure_line.match(line.strip())
        if match:
            name, value = match.groups()
            found[name] = number(run_name, value, name)
    return present(run_name, found, required, "the ngspice output")


def table(run_name, path, required=()):
    """Columns of a wrdata file written with wr_singlescale and wr_vecnames."""
    path = Path(path)
    if not path.exists():
        raise SizingError(f"{run_name}: ngspice wrote no {path.name}")
    lines = [line.split() for line in path.read_text().splitlines() if line.strip()]
    if len(lines) < 2:
        raise SizingError(f"{run_name}: {path.name} holds no data")
    columns = {name: [] for name in lines[0]}
    for row_number, row in enumerate(lines[1:], start=2):
        if len(row) != len(columns):
            raise SizingError(f"{run_name}: line {row_number} of {path.name} has {len(row)} columns, not {len(columns)}")
        for name, value in zip(columns, row):
            columns[name].append(number(run_name, value, path.name))
    return present(run_name, columns, required, path.name)


def number(run_name, value, where):
    try:
        return float(value)
    except ValueError:
        raise SizingError(f"{run_name}: {where} = {value!r} is not a number") from None


def present(run_name, found, required, where):
    missing = [name for name in required if name not in found]
    if missing:
        raise SizingError(f"{run_name}: no {', '.join(missing)} in {where}")
    return found


def workers():
    return max(1, len(os.sched_getaffinity(0)))


def run_all(runs, work, parse, jobs=None):
    """Runs decks side by side, one ngspice process each and at most jobs at once, and returns
    parse(run, folder, log) in order."""
    def one(run):
        folder, text = execute(run, work)
        return parse(run, folder, text)
    with ThreadPoolExecutor(max_workers=min(workers(), jobs or workers())) as pool:
        return list(pool.map(one, runs))
