import math
import re
import subprocess
import sys
import tomllib
from pathlib import Path

import numpy as np

from truma.sizing.ngspice import Corner, Run, SizingError, figures, lib_line, run_all, table

root = Path(__file__).resolve().parents[2]
CELL = "truma_amplifier"
PORTS = ("vdd", "vss", "iref", "vcm", "pd", "in", "out", "h", "g5", "g7", "pcascode", "ncascode")
CONFIGURATION = Path("signoff/amplifier.toml")
LIMITS = Path("signoff/amplifier.limits.toml")
NETLIST = Path("build/extracted/truma_amplifier.spice")
WORK = Path("build/load")
TABLE = Path("designs/comparator/load.csv")
DECKS = (Path("designs/comparator/benches/trip.sp"), Path("designs/comparator/benches/delay.sp"))
JOBS = 3
RESISTANCE_HZ = 100e3
CAPACITANCE_HZ = 1e6
STEP_RUN = "step_tt"
HOLD = 100e3
STEP = 2e-6
STEP_AT = 100e-9
EDGE = 1e-9
STOP = 600e-9
# the output may still move by this share of the step over the last fifth of the transient
SETTLED = 0.01
TOLERANCE = 0.15
load_form = re.compile(r"\.param load_c=[0-9.]+p")
load_setting = re.compile(r"\s*\.param\b.*\bload_c\s*=", re.IGNORECASE)

# the amplifier powered up at vcm, with out on a source or held through a resistor
BENCH = """{title} of truma_amplifier at {corner.name}
{library}
.temp {corner.temp:g}
.param vdd={corner.vdd:g}
.include truma_amplifier.spice
.option klu
Vdd vdd 0 {{vdd}}
Vss vss 0 0
Vcm vcm 0 {corner.vcm:g}
Iref 0 iref 10u
Cref iref 0 1p
Vpd pd 0 0
Iin 0 in 0
{drive}
Xdut vdd vss iref vcm pd in out h g5 g7 pcascode ncascode truma_amplifier
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
{analysis}
.endc
.end
"""

ADMITTANCE = f"""ac dec 40 10k 1g
let admittance = -i(vout)
let conductance = real(admittance)
let susceptance = imag(admittance)
meas ac output_conductance find conductance at={RESISTANCE_HZ:g}
meas ac output_susceptance find susceptance at={CAPACITANCE_HZ:g}
echo "output_conductance = $&output_conductance"
echo "output_susceptance = $&output_susceptance"
wrdata admittance.txt conductance susceptance"""

STEP_ANALYSIS = f"""tran 0.1n {STOP:g} 0 0.5n
wrdata step.txt v(out)"""


class LoadError(Exception):
    pass


def corners(path):
    """The [[corner]] entries of a limits file, in their order."""
    try:
        data = tomllib.loads(Path(path).read_text())
    except FileNotFoundError:
        raise LoadError(f"{path}: not found") from None
    except tomllib.TOMLDecodeError as error:
        raise LoadError(f"{path}: {error}") from None
    entries = data.get("corner")
    if not isinstance(entries, list) or not entries:
        raise LoadError(f"{path}: no [[corner]]")
    result = []
    for number, entry in enumerate(entries, start=1):
        missing = [key for key in ("name", "process", "temp", "vdd") if key not in entry]
        if missing:
            raise LoadError(f"{path}: corner {number} has no {', '.join(missing)}")
        for key in ("temp", "vdd"):
            if isinstance(entry[key], bool) or not isinstance(entry[key], (int, float)):
                raise LoadError(f"{path}: corner {entry['name']}: {key} = {entry[key]!r} is not a number")
        result.append(Corner(str(entry["name"]), str(entry["process"]), float(entry["temp"]), float(entry["vdd"])))
    names = [corner.name for corner in result]
    if len(set(names)) != len(names):
        raise LoadError(f"{path}: a corner is named twice in {names}")
    return result


def named(listed, name):
    for corner in listed:
        if corner.name == name:
            return corner
    raise LoadError(f"no corner {name} in {LIMITS}")


def ports(text, cell=CELL):
    """The ports of the one subcircuit named cell in a netlist."""
    joined = []
    for line in text.splitlines():
        if line.startswith("+") and joined:
            joined[-1] += " " + line[1:]
        else:
            joined.append(line)
    headers = [line.split() for line in joined
               if line.split()[:1] and line.split()[0].lower() == ".subckt" and line.split()[1:2] == [cell]]
    if len(headers) != 1:
        raise LoadError(f"{len(headers)} subcircuits named {cell}, not one")
    if not any(line.split()[:1] and line.split()[0].lower() == ".ends" for line in joined):
        raise LoadError(f"the subcircuit {cell} has no .ends")
    return tuple(word for word in headers[0][2:] if "=" not in word)


def netlist_text(path):
    try:
        text = Path(path).read_text()
    except FileNotFoundError:
        raise LoadError(f"{path}: not found") from None
    try:
        found = ports(text)
    except LoadError as error:
        raise LoadError(f"{path}: {error}") from None
    if found != PORTS:
        raise LoadError(f"{path}: {CELL} has the ports {' '.join(found)}, not {' '.join(PORTS)}")
    return text


def extract(root):
    """The amplifier's extracted netlist, written again by signoff extract."""
    netlist = root / NETLIST
    before = netlist.stat().st_mtime_ns if netlist.exists() else None
    try:
        result = subprocess.run(["signoff", "extract", str(CONFIGURATION), CELL], cwd=root, capture_output=True, text=True)
    except FileNotFoundError:
        raise LoadError("signoff: not found") from None
    if result.returncode != 0:
        raise LoadError(f"signoff extract exited {result.returncode}: {(result.stdout + result.stderr)[-600:]}")
    if not netlist.exists() or netlist.stat().st_mtime_ns == before:
        raise LoadError(f"signoff extract wrote no new {NETLIST}")
    return netlist_text(netlist)


def admittance_run(corner, netlist):
    deck = BENCH.format(title="output admittance", corner=corner, library=lib_line(corner),
                        drive=f"Vout out 0 dc {corner.vcm:g} ac 1", analysis=ADMITTANCE)
    return Run(corner.name, deck, {"truma_amplifier.spice": netlist})


def step_run(corner, netlist):
    drive = "\n".join([f"Vhold hold 0 {corner.vcm:g}", f"Rhold hold out {HOLD:g}",
                       f"Istep 0 out pwl(0 0 {STEP_AT:g} 0 {STEP_AT + EDGE:g} {STEP:g})"])
    deck = BENCH.format(title="output step", corner=corner, library=lib_line(corner), drive=drive,
                        analysis=STEP_ANALYSIS)
    return Run(STEP_RUN, deck, {"truma_amplifier.spice": netlist})


def measured(run_name, found):
    """(resistance, capacitance) from the admittance's figures."""
    conductance, susceptance = found["output_conductance"], found["output_susceptance"]
    for name, value in (("conductance", conductance), ("susceptance", susceptance)):
        if not math.isfinite(value) or value <= 0:
            raise LoadError(f"{run_name}: output {name} of {value:g} S is not that of a resistance and a capacitance")
    return 1 / conductance, susceptance / (2 * math.pi * CAPACITANCE_HZ)


def parse(run, folder, text):
    # ngspice goes on past a singular operating point with gmin stepping and may then print an admittance of zero
    notes = text + (Path(folder) / "run.err").read_text(errors="replace")
    if "singular matrix" in notes:
        raise LoadError(f"{run.name}: singular matrix (see {Path(folder) / 'run.err'})")
    if run.name == STEP_RUN:
        return table(run.name, Path(folder) / "step.txt", required=("time", "v(out)"))
    found = figures(run.name, text, required=("output_conductance", "output_susceptance"))
    sweep = table(run.name, Path(folder) / "admittance.txt", required=("frequency", "conductance", "susceptance"))
    return measured(run.name, found), sweep


def capacitance_at(run_name, sweep, frequency):
    """Im(Y) / (2 pi f) at frequency, interpolated over log frequency."""
    frequencies = np.asarray(sweep["frequency"])
    if not frequencies[0] <= frequency <= frequencies[-1]:
        raise LoadError(f"{run_name}: {frequency:.4g} Hz lies outside the sweep")
    capacitances = np.asarray(sweep["susceptance"]) / (2 * math.pi * frequencies)
    return float(np.interp(math.log(frequency), np.log(frequencies), capacitances))


def time_constant(times, values, start=STEP_AT, edge=EDGE):
    """Seconds from the middle of the step's edge to 63 % of the way to the last value."""
    times, values = np.asarray(times), np.asarray(values)
    if times.size < 2 or times[0] > start or times[-1] <= start + edge:
        raise LoadError("the transient does not span the step")
    before = float(np.interp(start, times, values))
    after = float(values[-1])
    swing = after - before
    if swing == 0:
        raise LoadError("the step does not move out")
    late = float(np.interp(start + 0.8 * (times[-1] - start), times, values))
    if abs(after - late) > SETTLED * abs(swing):
        raise LoadError(f"out still moves by {abs(after - late) / abs(swing):.1%} of the step at the end of the transient")
    middle = start + edge / 2
    share = (values - before) / swing
    target = 1 - math.exp(-1)
    beyond = np.nonzero((times > middle) & (share >= target))[0]
    if not beyond.size:
        raise LoadError("out never reaches 63 % of the step")
    index = beyond[0]
    crossing = times[index - 1] + (target - share[index - 1]) * (times[index] - times[index - 1]) / (share[index] - share[index - 1])
    tau = float(crossing - middle)
    if tau < 10 * edge:
        raise LoadError(f"a time constant of {tau:.3g} s is under ten edges of the step")
    return tau


def step_capacitance(tau, resistance, hold=HOLD):
    return tau * (hold + resistance) / (hold * resistance)


def agree(from_step, from_admittance, tolerance=TOLERANCE):
    return abs(from_step - from_admittance) <= tolerance * from_admittance


def largest(found, names):
    """(corner, capacitance) of the largest capacitance; each corner named needs a figure."""
    missing = [name for name in names if name not in found]
    if missing:
        raise LoadError(f"no figures at {', '.join(missing)}")
    name = max(names, key=lambda name: found[name][1])
    return name, found[name][1]


def load_value(capacitance):
    """The capacitance in pF rounded to the nearest fF, as the benches' parameter takes it."""
    femtofarads = math.floor(capacitance * 1e15 + 0.5)
    if femtofarads < 1:
        raise LoadError(f"a load of {capacitance:g} F rounds to no femtofarad")
    return f"{femtofarads / 1000:.3f}p"


def with_load(text, value, where):
    """The deck with its one load_c line set to value and every other byte kept."""
    lines = text.splitlines(keepends=True)
    found = [index for index, line in enumerate(lines) if load_setting.match(line)]
    if len(found) != 1:
        raise LoadError(f"{where}: {len(found)} lines set load_c, not one")
    line = lines[found[0]]
    body = line.rstrip("\r\n")
    if not load_form.fullmatch(body):
        raise LoadError(f"{where}: {body!r} is not of the form .param load_c=...p")
    lines[found[0]] = f".param load_c={value}" + line[len(body):]
    return "".join(lines)


def deck_text(path):
    try:
        return Path(path).read_bytes().decode()
    except FileNotFoundError:
        raise LoadError(f"{path}: not found") from None


def table_text(found):
    lines = [f"# generated by designs/comparator/load.py from the extracted {CELL}; change the generator, not this file",
             "corner,rout_kohm,cout_ff"]
    lines += [f"{name},{resistance / 1e3:.1f},{capacitance * 1e15:.1f}" for name, (resistance, capacitance) in found.items()]
    return "\n".join(lines) + "\n"


def main():
    try:
        listed = corners(root / LIMITS)
        typical = named(listed, "tt")
        netlist = extract(root)

        runs = [admittance_run(corner, netlist) for corner in listed] + [step_run(typical, netlist)]
        results = run_all(runs, root / WORK, parse, jobs=JOBS)
        found = {corner.name: result[0] for corner, result in zip(listed, results)}
        sweep = results[listed.index(typical)][1]
        for name, (resistance, capacitance) in found.items():
            print(f"{name:8} rout {resistance / 1e3:7.1f} kOhm  cout {capacitance * 1e15:6.1f} fF at {CAPACITANCE_HZ / 1e6:g} MHz")

        # the capacitance again from a step
        step = results[-1]
        tau = time_constant(step["time"], step["v(out)"])
        frequency = 1 / (2 * math.pi * tau)
        from_step = step_capacitance(tau, found[typical.name][0])
        from_admittance = capacitance_at(typical.name, sweep, frequency)
        apart = from_step / from_admittance - 1
        print(f"step at tt: tau {tau * 1e9:.2f} ns, cout {from_step * 1e15:.1f} fF from the step and "
              f"{from_admittance * 1e15:.1f} fF from the admittance at {frequency / 1e6:.2f} MHz, {apart:+.1%} apart")
        if not agree(from_step, from_admittance):
            raise LoadError(f"the step and the admittance differ by {apart:+.1%}, more than {TOLERANCE:.0%}")

        name, capacitance = largest(found, [corner.name for corner in listed])
        value = load_value(capacitance)
        decks = {deck: with_load(deck_text(root / deck), value, deck) for deck in DECKS}
    except (LoadError, SizingError) as error:
        print(f"load: {error}", file=sys.stderr)
        return 1

    (root / TABLE).write_text(table_text(found))
    for deck, text in decks.items():
        (root / deck).write_bytes(text.encode())
    print(f"load: load_c={value} from {name}, written into {TABLE} and {', '.join(str(deck) for deck in DECKS)}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
