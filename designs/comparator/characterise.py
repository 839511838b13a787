import argparse
import cmath
import importlib.util
import math
import subprocess
import sys
import tomllib
from datetime import datetime, timezone
from pathlib import Path

from truma import block
from truma.block import Group
from truma.crossings.document import fill, list_table
from truma.crossings.study import CrossingsError, parse_number, printed, read_rows, read_text
from truma.crossings.tree import clean_commit
from truma.sizing.bench import margins
from truma.sizing.ngspice import Corner, Run, SizingError, figures, lib_line, run_all, table

here = Path(__file__).resolve().parent
DOCUMENT = Path("doc/comparator.rst")
LIMITS = Path("signoff/comparator.limits.toml")
CONFIGURATION = Path("signoff/comparator.toml")
LOAD = Path("designs/comparator/load.csv")
AMPLIFIER_CROSSINGS = Path("doc/crossings/amplifier.csv")
OUT = Path("build/characterise")
# current drawn out of in at the operating points, A
LEVELS = (0.0, 20e-6, 40e-6)
# the two loops, each opened at one gate: group, port of the group, net that the gate is on
LOOPS = {"input": ("pair", "gb", "in"), "sense": ("follower", "g", "dn")}
LOOP_LEVELS = (0.0, 20e-6, 40e-6)
# the row whose bounds the blanking is held to, and the share of the amplifier's quiet time that it must exceed
BLANKING_ROW = "blanking_time"
QUIET_FACTOR = 1.3


class CharacteriseError(Exception):
    pass


def load_design(path=here / "comparator.py"):
    spec = importlib.util.spec_from_file_location("comparator", path)
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


def read_corners(root):
    data = tomllib.loads(read_text(Path(root) / LIMITS))
    corners = [Corner(entry["name"], entry["process"], entry["temp"], entry["vdd"]) for entry in data.get("corner", [])]
    if not corners:
        raise CharacteriseError(f"{LIMITS}: no corner")
    return corners


def read_load(path, corners):
    """{corner: (R in ohm, C in F)} of the amplifier's output, every corner present and positive."""
    lines = [line for line in read_text(path).splitlines() if line.strip() and not line.startswith("#")]
    if not lines or lines[0].split(",") != ["corner", "rout_kohm", "cout_ff"]:
        raise CharacteriseError(f"{path}: the header is not corner,rout_kohm,cout_ff")
    found = {}
    for number, line in enumerate(lines[1:], start=2):
        fields = line.split(",")
        if len(fields) != 3:
            raise CharacteriseError(f"{path}: line {number}: {len(fields)} fields, not 3")
        resistance, capacitance = (parse_number(field, f"{path}: line {number}") for field in fields[1:])
        if resistance <= 0 or capacitance <= 0:
            raise CharacteriseError(f"{path}: line {number}: the load must be positive")
        found[fields[0]] = (resistance * 1e3, capacitance * 1e-15)
    missing = [corner.name for corner in corners if corner.name not in found]
    if missing:
        raise CharacteriseError(f"{path}: no load at {', '.join(missing)}")
    return found


def header(title, corner, netlist_name="comparator.spice"):
    return [
        title,
        lib_line(corner),
        f".temp {corner.temp:g}",
        f".include {netlist_name}",
        f"Vdd vdd 0 {corner.vdd:g}",
        "Vss vss 0 0",
        f"Vcm vcm 0 {corner.vcm:g}",
        "Iref 0 iref 10u",
        "Cref iref 0 1p",
        "Ith 0 ith 10u",
        "Cth ith 0 1p",
        "Vpd pd 0 0",
        "Cwake wake 0 20f",
    ]


SUMMED = ("id", "gm", "gmbs", "cgg", "cgs")
FIRST = ("vgs", "vds", "vdsat")


def operating_run(name, netlist, probes, corner, drawn):
    """Each device's summed current, transconductance and gate capacitances and its first finger's voltages, with
    a current drawn out of in."""
    lines = header(f"operating point of truma_comparator at {corner.name}", corner)
    lines += ["Xdut vdd vss iref vcm ith in pd wake truma_comparator", f"Iin in 0 {drawn:g}",
              ".control", "set num_threads=1", "op"]
    for device, paths in probes.items():
        key = device.lower()
        for quantity in SUMMED:
            lines.append(f"let {key}_{quantity} = " + " + ".join(f"@m.xdut.{path}[{quantity}]" for path in paths))
            lines.append(f'echo "{device}.{quantity} = $&{key}_{quantity}"')
        for quantity in FIRST:
            lines.append(f'echo "{device}.{quantity} = $&@m.xdut.{paths[0]}[{quantity}]"')
    lines += ['echo "idd = $&i(vdd)"', 'echo "vin = $&v(in)"', 'echo "wake = $&v(wake)"', ".endc", ".end"]
    return Run(name, "\n".join(lines) + "\n", {"comparator.spice": netlist})


def devices_from(run_name, text, probes):
    quantities = SUMMED + FIRST
    required = [f"{device}.{quantity}" for device in probes for quantity in quantities]
    found = figures(run_name, text, required + ["idd", "vin", "wake"])
    devices = {device: {quantity: found[f"{device}.{quantity}"] for quantity in quantities} for device in probes}
    return devices, {name: found[name] for name in ("idd", "vin", "wake")}


def loop_run(name, netlist, ports, corner, loop, drawn, load):
    """The return ratio of one loop, opened at a gate: DC closed through a large inductor, AC driven through a
    large capacitor, with the amplifier's output resistance and capacitance on in."""
    net = LOOPS[loop][2]
    resistance, capacitance = load
    lines = header(f"{loop} loop of truma_comparator at {corner.name}", corner)
    lines += [
        f"Xdut {' '.join(ports)} truma_comparator_open",
        f"Iin in 0 {drawn:g}",
        f"Rload in rail {resistance:g}",
        f"Vrail rail 0 {corner.vcm:g}",
        f"Cload in 0 {capacitance:g}",
        f"Lbreak {net} loop_gate 1e9",
        "Cinject drive loop_gate 1",
        "Vdrive drive 0 dc 0 ac 1",
        ".control", "set num_threads=1", "set wr_singlescale", "set wr_vecnames",
        "ac dec 40 1k 10g",
        f"let ratio_real = real(-v({net}) / v(loop_gate))",
        f"let ratio_imag = imag(-v({net}) / v(loop_gate))",
        "wrdata loop.txt ratio_real ratio_imag",
        ".endc", ".end",
    ]
    return Run(name, "\n".join(lines) + "\n", {"comparator.spice": netlist})


def crossover(frequencies, ratios):
    """The unity-gain frequency and phase margin (degrees) of a return ratio, the phase unwrapped from the lowest
    frequency. A ratio that starts below 1 or never falls to 1 has no crossover and fails."""
    if len(frequencies) != len(ratios) or len(frequencies) < 2:
        raise CharacteriseError("the return ratio needs two or more points")
    if any(later <= earlier for earlier, later in zip(frequencies, frequencies[1:])):
        raise CharacteriseError("the frequencies do not rise")
    sizes = [abs(value) for value in ratios]
    if sizes[0] <= 1:
        raise CharacteriseError(f"the return ratio starts at {sizes[0]:.3g}, with no gain to cross over from")
    phases, previous = [], None
    for value in ratios:
        phase = math.degrees(cmath.phase(value))
        if previous is not None:
            phase += 360 * round((previous - phase) / 360)
        phases.append(phase)
        previous = phase
    for index in range(1, len(sizes)):
        if sizes[index] <= 1 < sizes[index - 1]:
            low, high = math.log(sizes[index - 1]), math.log(sizes[index])
            fraction = low / (low - high)
            frequency = math.exp(math.log(frequencies[index - 1])
                                 + fraction * (math.log(frequencies[index]) - math.log(frequencies[index - 1])))
            phase = phases[index - 1] + fraction * (phases[index] - phases[index - 1])
            return frequency, 180 + phase
    raise CharacteriseError(f"the return ratio stays above 1 up to {frequencies[-1]:.3g} Hz")


def read_loop(run_name, folder):
    columns = table(run_name, Path(folder) / "loop.txt", ["frequency", "ratio_real", "ratio_imag"])
    ratios = [complex(real, imag) for real, imag in zip(columns["ratio_real"], columns["ratio_imag"])]
    return crossover(columns["frequency"], ratios)


def open_netlist(design, loop):
    """The comparator as truma_comparator_open, with the loop's gate on a port of its own and the net that the
    gate was on brought out, and the ports in order."""
    group_name, port, net = LOOPS[loop]
    groups = []
    for group in design.groups():
        if group.name == group_name:
            if group.nets[port] != net:
                raise CharacteriseError(f"group {group_name}: port {port} is on {group.nets[port]}, not {net}")
            group = Group(group.name, group.primitive, group.nets | {port: "loop_gate"}, group.devices)
        groups.append(group)
    ports = design.ports + ("loop_gate",) + (() if net in design.ports else (net,))
    return block.netlist("truma_comparator_open", ports, groups, "opened at one gate for the loop study"), ports


def amplifier_times(path):
    """The amplifier's longest start-up and quiet time (ns) over the crossings of its committed study."""
    lines = [line for line in read_text(path).splitlines() if line.strip() and not line.startswith("#")]
    if not lines:
        raise CharacteriseError(f"{path}: no values")
    names = lines[0].split(",")
    picked = {}
    for column in ("startup.t_settle", "startup.t_quiet"):
        if column not in names:
            raise CharacteriseError(f"{path}: no column {column}")
        index = names.index(column)
        values = []
        for number, line in enumerate(lines[1:], start=2):
            fields = line.split(",")
            if len(fields) != len(names):
                raise CharacteriseError(f"{path}: line {number}: {len(fields)} fields, not {len(names)}")
            # a bench that prints a figure several times leaves them joined by spaces
            values += [parse_number(word, f"{path}: line {number}") for word in fields[index].split()]
        if not values:
            raise CharacteriseError(f"{path}: no value of {column}")
        picked[column] = max(values)
    return picked["startup.t_settle"], picked["startup.t_quiet"]


def blanking_bounds(root):
    """The least and most blanking (ns) of the configuration's row."""
    rows = [row for row in read_rows(root, CONFIGURATION) if row.name == BLANKING_ROW]
    if len(rows) != 1 or rows[0].min is None or rows[0].max is None:
        raise CharacteriseError(f"{CONFIGURATION}: no single row {BLANKING_ROW} with both bounds")
    return rows[0].min, rows[0].max


def blanking_least(quiet, least):
    """The time (ns) that the blanking must exceed: the row's least, and 1.3 times the amplifier's longest quiet
    time."""
    return max(least, QUIET_FACTOR * quiet)


def run_blanking(root, corners, jobs):
    out = OUT / "blanking"
    command = ["signoff", "sim", str(CONFIGURATION), "blanking", "--samples", "0", "-j", str(jobs),
               "--corner", ",".join(corner.name for corner in corners), "--out", str(out)]
    result = subprocess.run(command, cwd=root)
    if result.returncode not in (0, 1):
        raise CharacteriseError(f"{' '.join(command)} exited {result.returncode}")
    found = {}
    for corner in corners:
        values = printed(Path(root) / out / "spec" / "blanking" / corner.name / "run.log", "blanking")
        if len(values) != 1:
            raise CharacteriseError(f"blanking at {corner.name}: {len(values)} values printed, not one")
        found[corner.name] = values[0]
    return found, " ".join(command)


def level_name(level):
    return f"{level * 1e6:g} uA"


def sizes_section(design):
    body = []
    for group in design.groups():
        devices = {device.name: device for device in group.primitive.devices()}
        for block_device, local in group.devices.items():
            device = devices[local]
            body.append([block_device, group.name, device.model.removeprefix("sky130_fd_pr__"),
                         f"{device.w / 1000:g}", f"{device.l / 1000:g}", str(device.fingers)])
    return list_table(["Device", "Group", "Model", "W (um)", "L (um)", "Fingers"], body)


def operating_section(level, corners, operating, switching):
    body = []
    first = operating[(corners[0].name, level)][0]
    for device in first:
        record = [device]
        record += [f"{operating[(corner.name, level)][0][device]['id'] * 1e6:.3g}" for corner in corners]
        for corner in corners:
            values = operating[(corner.name, level)][0][device]
            record.append("switch" if device in switching
                          else f"{(abs(values['vds']) - abs(values['vdsat'])) * 1e3:.0f}")
        body.append(record)
    header = (["Device"] + [f"ID {corner.name} (uA)" for corner in corners]
              + [f"VDS - VDSAT {corner.name} (mV)" for corner in corners])
    return list_table(header, body)


def margin_misses(corners, operating, switching, least=0.05):
    """(device, corner, level, margin) of every saturating device under the least margin."""
    misses = []
    for (corner, level), (devices, _) in operating.items():
        for device, margin in margins(devices, switching).items():
            if margin < least:
                misses.append((device, corner, level, margin))
    return sorted(misses, key=lambda miss: miss[3])


def loops_section(corners, loops):
    body = []
    for loop in LOOPS:
        for level in LOOP_LEVELS:
            record = [loop, level_name(level)]
            for corner in corners:
                frequency, margin = loops[(loop, corner.name, level)]
                record.append(f"{frequency / 1e6:.3g} MHz, {margin:.0f} deg")
            body.append(record)
    return list_table(["Loop", "Drawn from in"] + [corner.name for corner in corners], body)


def supply_section(corners, operating):
    branches = {
        "threshold mirror (MP1, MP2)": ("MP1", "MP2"),
        "common gate (MD1)": ("MD1",),
        "sensed copy (MD2)": ("MD2",),
        "loop amplifier (ML1, ML2)": ("ML1", "ML2"),
        "detector (MF1, MF2)": ("MF1", "MF2"),
        "follower (MFO)": ("MFO",),
        "output stage (MI1P)": ("MI1P",),
    }
    body = []
    totals = {corner.name: 0.0 for corner in corners}
    for branch, devices in branches.items():
        record = [branch]
        for corner in corners:
            found = operating[(corner.name, 0.0)][0]
            current = sum(abs(found[device]["id"]) for device in devices)
            totals[corner.name] += current
            record.append(f"{current * 1e6:.2f}")
        body.append(record)
    body.append(["sum of the branches"] + [f"{totals[corner.name] * 1e6:.2f}" for corner in corners])
    body.append(["vdd current"] + [f"{-operating[(corner.name, 0.0)][1]['idd'] * 1e6:.2f}" for corner in corners])
    return list_table(["Branch (uA)"] + [corner.name for corner in corners], body)


def blanking_section(corners, blanking, settle, quiet, bounds):
    least, most = blanking_least(quiet, bounds[0]), bounds[1]
    body = [[corner.name, f"{blanking[corner.name]:.1f}", f"{least:.1f}", f"{most:g}",
             f"{blanking[corner.name] / settle:.2f}",
             "met" if least < blanking[corner.name] <= most else "missed"] for corner in corners]
    return list_table(["Corner", "Blanking (ns)", "Least (ns)", "Most (ns)", "Over the longest start-up", "Verdict"],
                      body)


def check_section(operating, loops, corners, load):
    """The input loop's unity-gain frequency at tt with nothing drawn against a hand estimate: gm of the pair's input
    side over the capacitance on cg, times the gain of MCG as a follower into the load on in at that frequency."""
    corner = corners[0].name
    devices = operating[(corner, 0.0)][0]
    # ngspice gives cgs as a transcapacitance, negative; MCG's follows cg and counts only by what it fails to follow
    plain = devices["MA2"]["gm"] / (2 * math.pi * devices["MC"]["cgg"])
    # its body sits on vcm, not on x, so gmbs loads the follower as well
    common_gate = devices["MCG"]
    follower = common_gate["gm"] / abs(complex(common_gate["gm"] + common_gate["gmbs"],
                                               2 * math.pi * plain * load[corner][1]))
    capacitance = devices["MC"]["cgg"] + (1 - follower) * abs(devices["MCG"]["cgs"])
    estimate = follower * devices["MA2"]["gm"] / (2 * math.pi * capacitance)
    measured = loops[("input", corner, 0.0)][0]
    return [f"At {corner} with nothing drawn, gm of MA2 is {devices['MA2']['gm'] * 1e6:.3g} uS and the gate of MC "
            f"holds {devices['MC']['cgg'] * 1e15:.0f} fF on cg. MCG follows cg into the amplifier's "
            f"{load[corner][1] * 1e15:.0f} fF on in with a gain of {follower:.2f} (its gm is "
            f"{devices['MCG']['gm'] * 1e6:.3g} uS and its gmbs {devices['MCG']['gmbs'] * 1e6:.3g} uS), which also "
            f"leaves {(1 - follower) * abs(devices['MCG']['cgs']) * 1e15:.1f} fF of its gate-source capacitance on cg. The estimate, {estimate / 1e6:.3g} MHz, stands against "
            f"{measured / 1e6:.3g} MHz from the loop run ({(measured / estimate - 1) * 100:+.0f} %); it leaves out the "
            f"drains on cg and the pole of the load mirror.", ""]


def run(root, jobs):
    root = Path(root)
    commit = clean_commit(root)
    design = load_design(root / "designs" / "comparator" / "comparator.py")
    corners = read_corners(root)
    load = read_load(root / LOAD, corners)
    settle, quiet = amplifier_times(root / AMPLIFIER_CROSSINGS)
    bounds = blanking_bounds(root)
    netlist, probes = design.netlist(), design.probes()

    keys, runs = [], []
    for corner in corners:
        for level in LEVELS:
            keys.append(("operating", corner.name, level))
            runs.append(operating_run(f"operating_{corner.name}_{level * 1e6:g}u", netlist, probes, corner, level))
    for loop in LOOPS:
        text, ports = open_netlist(design, loop)
        for corner in corners:
            for level in LOOP_LEVELS:
                keys.append((loop, corner.name, level))
                runs.append(loop_run(f"{loop}_{corner.name}_{level * 1e6:g}u", text, ports, corner, loop, level,
                                     load[corner.name]))
    start = datetime.now(timezone.utc)
    results = run_all(runs, root / OUT, lambda run_item, folder, text: (folder, text), jobs)
    operating, loops = {}, {}
    for key, run_item, (folder, text) in zip(keys, runs, results):
        if key[0] == "operating":
            operating[key[1:]] = devices_from(run_item.name, text, probes)
        else:
            loops[key] = read_loop(run_item.name, folder)
    blanking, blanking_command = run_blanking(root, corners, jobs)

    switching = design.switching
    misses = margin_misses(corners, operating, switching)
    generated = {
        "run": [f"Made by ``make characterise`` on commit ``{commit}`` ({start.strftime('%Y-%m-%d %H:%M UTC')}): "
                f"{len(runs)} ngspice runs of the schematic netlist, and ``{blanking_command}``. The amplifier's "
                f"load comes from ``{LOAD}`` and its start-up from ``{AMPLIFIER_CROSSINGS}``.", ""],
        "sizes": sizes_section(design),
        "idle": operating_section(0.0, corners, operating, switching),
        "drawn": operating_section(20e-6, corners, operating, switching),
        "full": operating_section(40e-6, corners, operating, switching),
        "margins": ([f"Every device that must saturate keeps at least 50 mV at {len(operating)} operating points."]
                    if not misses else
                    ["Devices under 50 mV (the least first):", ""]
                    + [f"- {device} at {corner}, {level_name(level)} drawn: {margin * 1e3:.0f} mV"
                       for device, corner, level, margin in misses]) + [""],
        "loops": loops_section(corners, loops),
        "check": check_section(operating, loops, corners, load),
        "blanking": blanking_section(corners, blanking, settle, quiet, bounds)
        + [f"The amplifier's longest start-up over its crossings is {settle:.1f} ns and its longest quiet time "
           f"{quiet:.1f} ns, so the blanking must exceed {blanking_least(quiet, bounds[0]):.0f} ns.", ""],
        "supply": supply_section(corners, operating),
    }
    document = root / DOCUMENT
    document.write_text(fill(read_text(document), "comparator", generated))
    for device, corner, level, margin in misses:
        print(f"characterise: {device} keeps {margin * 1e3:.0f} mV at {corner}, {level_name(level)} drawn")
    for key, (frequency, margin) in loops.items():
        print(f"characterise: {' '.join(map(str, key))}: {frequency / 1e6:.3g} MHz, {margin:.0f} deg")


def main(arguments=None):
    parser = argparse.ArgumentParser(prog="designs/comparator/characterise.py")
    parser.add_argument("--jobs", type=int, default=4)
    options = parser.parse_args(arguments)
    try:
        run(Path.cwd(), options.jobs)
    except (CharacteriseError, CrossingsError, SizingError) as error:
        print(f"characterise: {error}", file=sys.stderr)
        return 1
    print(f"characterise: wrote {DOCUMENT}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
