import csv
import subprocess
import sys
import time
from pathlib import Path

here = Path(__file__).resolve().parent
root = here.parents[2]
sys.path.insert(0, str(here))
import parameters  # noqa: E402
from truma.crossings import study  # noqa: E402
from truma.crossings.study import CrossingsError  # noqa: E402
from truma.datasheet.sheet import DatasheetError, corner_names, per_corner, read_values, rows_of  # noqa: E402

SOURCE = here / "truma_amplifier.va"
OSDI = Path("build/model/truma_amplifier.osdi")
CONFIGURATION = Path("signoff/model.toml")
RUN = Path("build/model/run")
BENCHES = ("ac", "supply", "startup", "offset")
# figure of the model's run, the log it is printed in, the row of the specification, and the tolerance
# (relative, absolute in the row's unit); the worst of several printed values is taken, as the row takes it.
# idd_pd of about 0.1 nA at ss_cold moves by up to 0.023 nA between two sign-offs of one design on the KLU
# solver, hence its absolute floor
tracked = (
    ("ac", "run.log", "gain_100k", "gain", 0.05, 0.0),
    ("ac", "run.log", "rin_1meg", "input_resistance", 0.05, 0.0),
    ("ac", "run.log", "f3db", "bandwidth", 0.05, 0.0),
    ("supply", "run.log", "idd_on", "supply_on", 0.05, 0.0),
    ("supply", "run.log", "idd_pd", "supply_pd", 0.05, 0.05),
    ("startup", "post.log", "t_settle", "startup", 0.05, 0.0),
    ("offset", "run.log", "iout", "offset_corners", 0.0, 1.0),
)


class ModelError(Exception):
    pass


def compile_model(out=root / OSDI, source=SOURCE):
    out.parent.mkdir(parents=True, exist_ok=True)
    try:
        result = subprocess.run(["openvaf", str(source), "-o", str(out)], capture_output=True, text=True)
    except FileNotFoundError:
        raise ModelError("openvaf: not found") from None
    if result.returncode != 0 or not out.exists():
        raise ModelError(f"openvaf could not compile {source.name}: {result.stdout[-400:]}{result.stderr[-400:]}")
    return out


def run_model(corners, configuration=CONFIGURATION, out=RUN):
    command = ["signoff", "sim", str(configuration), *BENCHES, "--schematic", "--samples", "0",
               "--corner", ",".join(corners), "--out", str(out)]
    try:
        result = subprocess.run(command, cwd=root, capture_output=True, text=True)
    except FileNotFoundError:
        raise ModelError("signoff: not found") from None
    if result.returncode != 0:
        raise ModelError(f"signoff sim of the model failed: {result.stdout[-600:]}{result.stderr[-400:]}")


def printed(path, name):
    """The values that a log prints as `name = number`; none is an error."""
    try:
        values = study.printed(path, name)
    except CrossingsError as error:
        raise ModelError(str(error)) from None
    if not values:
        raise ModelError(f"{path}: no {name}")
    return values


def compare(run, signoff_run, corners):
    """Each tracked figure at each corner: (row, corner, model value, transistor value, met)."""
    rows = {row.name: row for row in rows_of(root, parameters.CONFIGURATION)}
    values = read_values(signoff_run / "spec" / "values.csv", list(rows.values()), corners,
                         {row_name for _, _, _, row_name, _, _ in tracked})
    result = []
    for bench, log, name, row_name, relative, absolute in tracked:
        row = rows[row_name]
        transistor = per_corner(row, values[row_name], corners)
        for corner in corners:
            if corner not in transistor:
                raise ModelError(f"row {row_name}: no sign-off value at {corner}")
            model_values = printed(run / "spec" / bench / corner / log, name)
            model = min(model_values, key=row.margin)
            reference = transistor[corner][1]
            met = abs(model - reference) <= max(relative * abs(reference), absolute)
            result.append((row_name, corner, model, reference, met))
    return result


def write(result, path):
    with open(path, "w", newline="") as handle:
        writer = csv.writer(handle)
        writer.writerow(["row", "corner", "model", "transistor", "met"])
        for row, corner, model, reference, met in result:
            writer.writerow([row, corner, f"{model:.6g}", f"{reference:.6g}", "yes" if met else "no"])


def timed_run(folder, osdi=None):
    """The seconds that ngspice takes over the deck that signoff sim wrote in folder, run again alone, with the
    model loaded first where there is one; and the peak current that it prints."""
    deck = (folder / "run.sp").read_text().splitlines()
    if deck.count(".control") != 1:
        raise ModelError(f"{folder / 'run.sp'}: no single .control block")
    if osdi is not None:
        deck.insert(deck.index(".control") + 1, f"pre_osdi {osdi}")
    (folder / "timed.sp").write_text("\n".join(deck) + "\n")
    start = time.perf_counter()
    try:
        result = subprocess.run(["ngspice", "-b", "timed.sp"], cwd=folder, capture_output=True, text=True)
    except FileNotFoundError:
        raise ModelError("ngspice: not found") from None
    seconds = time.perf_counter() - start
    (folder / "timed.log").write_text(result.stdout + result.stderr)
    if result.returncode != 0:
        raise ModelError(f"{folder / 'timed.sp'}: ngspice exited {result.returncode}")
    return seconds, printed(folder / "timed.log", "peak_ua")[0]


def speed():
    """The speed bench at tt on the extracted netlist and on the model, each run once by signoff sim and timed
    on a second run alone."""
    runs = {}
    for view, configuration, options in (("transistor", "signoff/amplifier.toml", []),
                                         ("model", str(CONFIGURATION), ["--schematic"])):
        out = Path("build/model/speed") / view
        command = ["signoff", "sim", configuration, "speed", "--corner", "tt", "--samples", "0", *options, "--out", str(out)]
        result = subprocess.run(command, cwd=root, capture_output=True, text=True)
        if result.returncode != 0:
            raise ModelError(f"signoff sim of the speed bench on the {view} failed: {result.stdout[-400:]}")
        runs[view] = timed_run(root / out / "spec" / "speed" / "tt", root / OSDI if view == "model" else None)
    return runs


def main():
    try:
        corners = corner_names(root, parameters.CONFIGURATION)
        compile_model()
        run_model(corners)
        result = compare(root / RUN, root / parameters.RUN, corners)
    except (ModelError, DatasheetError) as error:
        print(f"model: {error}", file=sys.stderr)
        return 1
    write(result, root / RUN / "tracking.csv")
    for row, corner, model, reference, met in result:
        print(f"{row:18} {corner:8} model {model:<12.6g} transistor {reference:<12.6g} {'met' if met else 'MISSED'}")
    missed = sum(1 for entry in result if not entry[4])
    print(f"model: {len(result) - missed} of {len(result)} figures track the sign-off")
    return 1 if missed else 0


def main_speed():
    try:
        commit, date = parameters.design_commit(root)
        compile_model()
        runs = speed()
    except (ModelError, DatasheetError) as error:
        print(f"model: {error}", file=sys.stderr)
        return 1
    lines = [f"# generated by designs/amplifier/model/track.py speed on the design of commit {commit} ({date}); "
             "change the generator, not this file", "view,seconds,peak_ua"]
    lines += [f"{view},{seconds:.3g},{peak:.5g}" for view, (seconds, peak) in runs.items()]
    (here / "speed.csv").write_text("\n".join(lines) + "\n")
    for view, (seconds, peak) in runs.items():
        print(f"{view:10} {seconds:8.3g} s  peak {peak:.5g} uA")
    return 0


if __name__ == "__main__":
    sys.exit(main_speed() if sys.argv[1:] == ["speed"] else main())
