import argparse
import math
import os
import re
import sys
import tomllib
from bisect import bisect_right
from pathlib import Path

FREQUENCY = 10e3
SETTLING_PERIODS = 1
PERIODS = 5
HARMONICS = 9
POINTS = 4000
# a fundamental below this fraction of the peak current is rounding noise, not a tone
NEGLIGIBLE = 1e-9

RELEASE = 100e-9
STARTUP_END = 3e-6
BAND = 0.02
# the comparator's trip is 10 uA, and the blanking must outlast the time the output spends near it
QUIET = 9e-6
# the held current alternates from one step to the next at the end (trapezoidal ringing through Vheld), so it is the
# mean of this last span
HELD_SPAN = 200e-9
TIME_TOLERANCE = 1e-12

number_pattern = re.compile(r"[-+]?(\d+\.?\d*|\.\d+)([eE][-+]?\d+)?")


class MeasureError(Exception):
    pass


def read_table(path, required):
    try:
        text = path.read_text()
    except FileNotFoundError:
        raise MeasureError(f"{path}: no such file") from None
    except (OSError, UnicodeDecodeError) as error:
        raise MeasureError(f"{path}: cannot read: {error}") from None
    lines = [(number, line.split()) for number, line in enumerate(text.splitlines(), start=1) if line.strip()]
    if not lines:
        raise MeasureError(f"{path}: empty file")

    # header
    _, names = lines[0]
    for name in names:
        if names.count(name) > 1:
            raise MeasureError(f"{path}: column {name} appears {names.count(name)} times")
    missing = [name for name in required if name not in names]
    if missing:
        raise MeasureError(f"{path}: no column {', '.join(missing)} in the header")
    if len(lines) < 2:
        raise MeasureError(f"{path}: no rows after the header")

    # rows
    columns = {name: [] for name in names}
    for line_number, row in lines[1:]:
        if len(row) != len(names):
            raise MeasureError(f"{path}: line {line_number} has {len(row)} columns, not {len(names)}")
        for name, value in zip(names, row):
            if not number_pattern.fullmatch(value):
                raise MeasureError(f"{path}: line {line_number}: {name} = {value!r} is not a number")
            columns[name].append(float(value))

    # time order
    times = columns["time"]
    for i in range(1, len(times)):
        if times[i] < times[i - 1]:
            raise MeasureError(f"{path}: line {lines[i + 1][0]}: time runs backwards")
    return columns


def require_span(path, times, start, end):
    if times[0] > start + TIME_TOLERANCE:
        raise MeasureError(f"{path}: starts at {times[0] * 1e6:.9g} us, after {start * 1e6:.9g} us")
    if times[-1] < end - TIME_TOLERANCE:
        raise MeasureError(f"{path}: ends at {times[-1] * 1e6:.9g} us, before {end * 1e6:.9g} us")


def resample(times, values, start, step, points):
    samples = []
    for k in range(points):
        time = start + k * step
        i = bisect_right(times, time)
        if i == 0:
            samples.append(values[0])
        elif i == len(times):
            samples.append(values[-1])
        else:
            fraction = (time - times[i - 1]) / (times[i] - times[i - 1])
            samples.append(values[i - 1] + fraction * (values[i] - values[i - 1]))
    return samples


def harmonic_amplitudes(samples, periods, count):
    points = len(samples)
    amplitudes = []
    for harmonic in range(1, count + 1):
        step = 2 * math.pi * harmonic * periods / points
        real = sum(value * math.cos(step * n) for n, value in enumerate(samples))
        imaginary = sum(value * math.sin(step * n) for n, value in enumerate(samples))
        amplitudes.append(2 * math.hypot(real, imaginary) / points)
    return amplitudes


def thd(folder):
    path = Path(folder) / "thd.txt"
    columns = read_table(path, ("time", "iout"))

    # window
    start = SETTLING_PERIODS / FREQUENCY
    end = start + PERIODS / FREQUENCY
    require_span(path, columns["time"], start, end)

    # harmonics over the window
    samples = resample(columns["time"], columns["iout"], start, (end - start) / POINTS, POINTS)
    fundamental, *overtones = harmonic_amplitudes(samples, PERIODS, HARMONICS)
    if fundamental <= NEGLIGIBLE * max(abs(value) for value in samples):
        raise MeasureError(f"{path}: fundamental at {FREQUENCY:g} Hz is zero")
    return 100 * math.sqrt(sum(amplitude ** 2 for amplitude in overtones)) / fundamental


def startup_table(sizes):
    try:
        with open(sizes, "rb") as file:
            table = tomllib.load(file)
    except FileNotFoundError:
        raise MeasureError(f"{sizes}: no such file") from None
    except (OSError, tomllib.TOMLDecodeError) as error:
        raise MeasureError(f"{sizes}: cannot read: {error}") from None
    startup = table.get("startup")
    if not isinstance(startup, dict):
        raise MeasureError(f"{sizes}: no [startup] table")
    return startup


def positive(sizes, startup, key):
    if key not in startup:
        raise MeasureError(f"{sizes}: no {key} in [startup]")

    # bool is an int to Python, and tomllib reads inf and nan as floats
    value = startup[key]
    if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value) or value <= 0:
        raise MeasureError(f"{sizes}: [startup] {key} = {value!r} is not a positive number")
    return float(value)


def gm_id(sizes):
    return positive(sizes, startup_table(sizes), "gm_id")


def settling_time(times, traces):
    last = RELEASE
    for values, band in traces:
        final = values[-1]
        for time, value in zip(times, values):
            if time >= RELEASE and abs(value - final) > band:
                last = max(last, time)
    return last - RELEASE


def startup_settle(folder, sizes):
    path = Path(folder) / "startup.txt"
    columns = read_table(path, ("time", "vsg6", "vgs8", "vsgc6", "vgsc8"))
    require_span(path, columns["time"], RELEASE, STARTUP_END)
    startup = startup_table(sizes)

    # gm/id refers the 2 % current band to the mirror gates, and the cascode gates have their own band in volts
    band = BAND / positive(sizes, startup, "gm_id")
    cascode_band = positive(sizes, startup, "cascode_band")
    return settling_time(columns["time"], [(columns["vsg6"], band), (columns["vgs8"], band),
                                           (columns["vsgc6"], cascode_band), (columns["vgsc8"], cascode_band)])


def current_settle(path):
    columns = read_table(path, ("time", "iout"))
    require_span(path, columns["time"], RELEASE, STARTUP_END)
    final = columns["iout"][-1]
    if final == 0:
        raise MeasureError(f"{path}: final iout is zero")
    return settling_time(columns["time"], [(columns["iout"], BAND * abs(final))])


def settle(folder, sizes):
    folder = Path(folder)
    return [startup_settle(folder, sizes),
            current_settle(folder / "startup_up.txt"),
            current_settle(folder / "startup_down.txt")]


def hold(folder):
    """Peak output current after the release and the last time after it at which the output exceeds QUIET, with a
    small current held on the input through power-down; also the mean held current over the last HELD_SPAN."""
    path = Path(folder) / "startup_hold.txt"
    columns = read_table(path, ("time", "iout", "iin"))
    require_span(path, columns["time"], RELEASE, STARTUP_END)
    after = [(time, value) for time, value in zip(columns["time"], columns["iout"]) if time >= RELEASE]
    peak = max(value for _, value in after)
    loud = [time for time, value in after if value > QUIET]
    last = [value for time, value in zip(columns["time"], columns["iin"]) if time >= STARTUP_END - HELD_SPAN]
    return peak, (loud[-1] - RELEASE if loud else 0.0), sum(last) / len(last)


def main(argv=None):
    parser = argparse.ArgumentParser(prog="measure.py", description="figures of the amplifier's bench runs")
    parser.add_argument("command", choices=("thd", "settle"))
    parser.add_argument("--folder", type=Path, help="run folder, SIGNOFF_DIR by default")
    parser.add_argument("--sizes", type=Path, default=Path("designs/amplifier/sizes.toml"),
                        help="sizes with [startup] gm_id and cascode_band, for settle")
    args = parser.parse_args(argv)
    folder = args.folder or os.environ.get("SIGNOFF_DIR") or None

    # measure all, then print
    try:
        if folder is None:
            raise MeasureError("SIGNOFF_DIR is not set and no --folder was given")
        if args.command == "thd":
            lines = [f"thd = {thd(folder):.6g}"]
        else:
            lines = [f"t_settle = {time * 1e9:.6g}" for time in settle(folder, args.sizes)]
            peak, quiet, held = hold(folder)
            lines += [f"peak_5u = {peak * 1e6:.6g}", f"t_quiet = {quiet * 1e9:.6g}", f"iin_5u = {held * 1e6:.6g}"]
    except MeasureError as error:
        print(f"measure: {error}", file=sys.stderr)
        return 1
    for line in lines:
        print(line)
    return 0


if __name__ == "__main__":
    sys.exit(main())
