import csv
import io
import re
from collections.abc import Callable
from dataclasses import dataclass
from pathlib import Path

from truma import plot
from truma.crossings.document import list_table
from truma.crossings.study import CrossingsError, parse_number, read_text, read_toml
from truma.datasheet.sheet import (DatasheetError, conditions, corner_names, over_samples, per_corner, read_columns,
                                   read_report, read_table, read_values, rows_of, significant, worst)
from truma.sizing import reference

AMPLIFIER_DESCRIPTION = (
    "``truma_amplifier`` is the class-AB current amplifier of *Problems and Properties of a Current Amplifier When "
    "Realized in Ultra Deep Sub-micron Technology* for SKY130: a translinear input loop holds ``in`` near ``vcm`` "
    "with an input resistance under 1 kOhm, and two cascoded current mirrors copy the input current to ``out`` with "
    "a gain of 1. ``pd`` cuts every branch, and a start-up path restores the bias after the release. The block is "
    "laid out whole from the TRUMA primitives.")
COMPARATOR_DESCRIPTION = (
    "``truma_comparator`` compares the current that the amplifier draws out of ``in`` with the threshold current "
    "into ``ith``. It holds ``in`` at ``vcm`` with a regulated common-gate input and drives ``wake`` high when the "
    "drawn current exceeds the threshold. ``wake`` is held low in power-down and for a blanking time after the "
    "release. The block is laid out from the TRUMA primitives.")


# plot windows: the settling after the release at 100 ns, and the flat part of the output characteristic; the
# release spike (to -259 uA for about 2 ns at ff_hot) and the currents near the rails are drawn at the axis' edge
STARTUP_TIME = (0.0, 1000.0)
STARTUP_CURRENT = (-80.0, 40.0)
OUTPUT_CURRENT = (-40.0, 60.0)

# the trip bench's current out of in as (time, current), and the plotted windows of wake, which dips a fraction
# of a millivolt below ground, and of in around vcm
RAMP = ((0.0, 0.0), (100e-6, 40e-6), (200e-6, 0.0))
RAMP_TOLERANCE = 1e-10
WAKE_VOLTAGE = (0.0, 2.0)
INPUT_VOLTAGE = (0.89, 0.91)


def cell(value):
    return "" if value is None else significant(value)


# signoff's status of a row whose bench or figure does not exist yet
UNMEASURED = "not measured"


def measured(rows, table):
    """The rows that signoff's table gives a value for; every row must be in the table."""
    missing = [row.name for row in rows if row.about not in table]
    if missing:
        raise DatasheetError(f"rows {', '.join(missing)}: not in signoff's table")
    return [row.name for row in rows if table[row.about][1] != UNMEASURED]


def judged(rows, values, table, corners):
    """Each row with its values at the corners or over its samples, its worst, and signoff's status for it."""
    result = []
    for row in rows:
        items = values[row.name]
        if row.about not in table:
            raise DatasheetError(f"row {row.name}: not in signoff's table")
        printed, status = table[row.about]
        if status == UNMEASURED:
            if items or printed:
                raise DatasheetError(f"row {row.name}: {status} in signoff's table, but with values")
            result.append((row, {}, None, status) if not row.samples else (row, None, (None, (None,) * 3), status))
            continue
        _, worst_value = worst(row, items)
        if significant(worst_value) != significant(float(printed)):
            raise DatasheetError(f"row {row.name}: the worst value {worst_value:g} is not signoff's {printed}")
        if row.samples:
            if any(case.statistic for case, _ in items):
                bounds = sorted(value for _, value in items)
                spread = (bounds[0], (bounds[0] + bounds[-1]) / 2, bounds[-1])
            else:
                spread = over_samples(row, items)
            places = sorted({case.corner for case, _ in items})
            if len(places) != 1:
                raise DatasheetError(f"row {row.name}: samples at {', '.join(places)}, not at one corner")
            result.append((row, None, (places[0], spread), status))
        else:
            result.append((row, per_corner(row, items, corners), None, status))
    return result


def tables(judged_rows, corners, stretch):
    lines = []
    corner_rows = [entry for entry in judged_rows if entry[0].stretch == stretch and entry[1] is not None]
    sample_rows = [entry for entry in judged_rows if entry[0].stretch == stretch and entry[2] is not None]
    if corner_rows:
        body = []
        for row, at_corners, _, status in corner_rows:
            body.append([f"``{row.name}``: {row.about}", conditions(row), f"{row.limit_words()} {row.unit}"]
                        + [cell(at_corners[corner][1]) if corner in at_corners else
                           "" if status == UNMEASURED else "not run" for corner in corners]
                        + [status])
        lines += list_table(["Row", "Conditions", "Limit"] + corners + ["Status"], body)
    if sample_rows:
        body = []
        for row, _, (corner, spread), status in sample_rows:
            place = f"{row.samples} samples" + (f" at {corner}" if corner else "")
            body.append([f"``{row.name}``: {row.about}", place, f"{row.limit_words()} {row.unit}"]
                        + [cell(value) for value in spread] + [status])
        lines += list_table(["Row", "Conditions", "Limit", "Least", "Mean", "Greatest", "Status"], body)
    return lines


def read_csv(path, header):
    """The records of a small CSV file after its comment lines, with its header checked."""
    try:
        text = read_text(path)
    except CrossingsError as error:
        raise DatasheetError(str(error)) from None
    records = list(csv.reader(io.StringIO("".join(line + "\n" for line in text.splitlines() if not line.startswith("#")))))
    if not records or records[0] != header:
        raise DatasheetError(f"{path}: the header is not {','.join(header)}")
    if len(records) < 2 or any(len(record) != len(header) for record in records[1:]):
        raise DatasheetError(f"{path}: no records, or a record of the wrong length")
    return records[1:]


def model_section(tracking_path, speed_path):
    """The behavioural model: its files, its tracking of the sign-off and its speed."""
    tracking = read_csv(tracking_path, ["row", "corner", "model", "transistor", "met"])
    speed = {view: (seconds, peak) for view, seconds, peak in read_csv(speed_path, ["view", "seconds", "peak_ua"])}
    if set(speed) != {"transistor", "model"}:
        raise DatasheetError(f"{speed_path}: not one run of each view")
    try:
        for _, _, *numbers in tracking:
            for number in numbers[:2]:
                parse_number(number, str(tracking_path))
        transistor, model = (parse_number(speed[view][0], str(speed_path)) for view in ("transistor", "model"))
    except CrossingsError as error:
        raise DatasheetError(str(error)) from None
    missed = [f"{row} at {corner}" for row, corner, _, _, met in tracking if met != "yes"]
    lines = ["Behavioural model", "-----------------", "",
             "``designs/amplifier/model/truma_amplifier.va``, compiled by OpenVAF (``make model`` writes "
             "``build/model/truma_amplifier.osdi``), with the parameters of each corner in "
             "``designs/amplifier/model/truma_amplifier.spice``, a subcircuit ``truma_amplifier`` with the cell's "
             "ports whose corner is chosen by ``.param model_corner`` (0 tt, 1 ss_cold, 2 ff_hot). Load it with "
             "``pre_osdi`` in ngspice, or the ``[spice] osdi`` entry of ``signoff/model.toml``. It gives the input "
             "resistance, the gain with two equal poles, the output resistance and quiescent current, the supply "
             "currents, the start-up time after ``pd`` falls and the input and reference switches; it holds for "
             "``out`` near ``vcm`` and does not give the output current near the rails.", "",
             "Its figures on the amplifier's benches against the sign-off's (``make model``), each held within 5 % "
             "(1 uA for the output current):", ""]
    lines += list_table(["Row", "Corner", "Model", "Transistor", "Within"],
                        [[f"``{row}``", corner, significant(float(model_value)), significant(float(reference)), met]
                         for row, corner, model_value, reference, met in tracking])
    lines += [f"{len(tracking) - len(missed)} of {len(tracking)} figures are within their tolerance"
              + (f"; missed: {', '.join(missed)}." if missed else "."), "",
              f"The ``speed`` bench, 100 us of transient at tt, took {transistor:g} s on the extracted netlist and "
              f"{model:g} s on the model, {transistor / model:.0f} times faster (``designs/amplifier/model/speed.csv``).", ""]
    return lines


def reference_section(sizing_path):
    """The range of iref over which the binding rows hold, from the reference block of the sizing document."""
    try:
        block = reference.inner_lines(read_text(sizing_path))
    except CrossingsError as error:
        raise DatasheetError(str(error)) from None
    if block is None:
        raise DatasheetError(f"{sizing_path}: no single reference block")
    lines = ["Reference current", "-----------------", ""]
    held = [line for line in block if line.startswith("Every binding row holds from ")
            or line.startswith("A row is missed at 10 uA itself")]
    run = [line for line in block if line.startswith("``make reference`` ran ")]
    if not held or not run:
        return lines + ["The range of ``iref`` over which the rows hold is not measured on these sizes; "
                        "``make reference`` gives it (the Amplifier sizing document, Reference current).", ""]
    if "on commit ``" not in run[0]:
        raise DatasheetError(f"{sizing_path}: the reference run names no commit")
    commit = run[0].split("on commit ``", 1)[1].split("``", 1)[0]
    table = []
    if ".. list-table::" in block:
        for line in block[block.index(".. list-table::"):]:
            if line and not line.startswith((".. list-table::", "   ")):
                break
            table.append(line)
    while table and not table[-1]:
        table.pop()
    levels = f"{min(reference.LEVELS) * 1e6:g} to {max(reference.LEVELS) * 1e6:g} uA"
    return lines + [f"The specification fixes ``iref`` at 10 uA. ``make reference`` on commit ``{commit}`` ran the binding "
                    f"rows of the ``ac``, ``supply``, ``offset`` and ``startup`` benches with {levels} (the Amplifier "
                    f"sizing document, Reference current). {held[0]}", ""] + table + [""]


# the nets of the receiver bench: (net, amplifier pin, comparator pin, what the bench puts on it)
RECEIVER_NETS = (
    ("``vdd``, ``vss``", "``vdd``, ``vss``", "``vdd``, ``vss``", "the supply and ground"),
    ("``vcm``", "``vcm``", "``vcm``", "one source at ``vcm_level``, 0.9 V"),
    ("``pd``", "``pd``", "``pd``", "one power-down source"),
    ("``out``", "``out``", "``in``", "the joined signal node: the current that the amplifier sinks into ``out`` is "
                                    "drawn out of the comparator's ``in``"),
    ("``in``", "``in``", "", "a bench PMOS mirror, which stops at ``vdd``, feeds the detector's current into the pin"),
    ("``iref_amplifier``", "``iref``", "", "10 uA from a bench PMOS mirror of its own, which stops at ``vdd``, 1 pF"),
    ("``iref_comparator``", "", "``iref``", "10 uA from a bench PMOS mirror of its own, which stops at ``vdd``, 1 pF"),
    ("``ith``", "", "``ith``", "10 uA from a bench PMOS mirror of its own, which stops at ``vdd``, 1 pF"),
    ("``wake``", "", "``wake``", "20 fF"),
)


EXTRACTIONS = {"c": "wire capacitance alone", "rc": "wire resistance and capacitance"}


def extraction(root, configuration):
    """What the configuration's extraction holds, in words, from its parasitics."""
    try:
        parasitics = read_toml(Path(root) / configuration).get("library", {}).get("parasitics")
    except CrossingsError as error:
        raise DatasheetError(str(error)) from None
    if parasitics not in EXTRACTIONS:
        raise DatasheetError(f"{configuration}: parasitics {parasitics!r} is not one of {', '.join(EXTRACTIONS)}")
    return EXTRACTIONS[parasitics]


def receiver_section(root, run, commit, date, configuration=Path("signoff/receiver.toml")):
    """The receiver front end: its joined nets and every receiver row at the corners, from its sign-off run."""
    root, run = Path(root), Path(run)
    report = read_report(run / "report.json")
    corners = corner_names(root, configuration)
    rows = rows_of(root, configuration)
    table = read_table(run / "spec" / "table.md")
    entries = judged(rows, read_values(run / "spec" / "values.csv", rows, corners, measured(rows, table)), table,
                     corners)
    lines = ["Receiver front end", "------------------", "",
             "In the receiver the amplifier's ``out`` drives the comparator's ``in``, and the two blocks share "
             "``pd`` and ``vcm``; each reference pin has a source of its own. The ``receiver`` bench "
             "(``designs/receiver/benches/receiver.sp``) joins them so:", ""]
    lines += list_table(["Net", "Amplifier", "Comparator", "In the bench"], [list(net) for net in RECEIVER_NETS])
    lines += [f"The figures are those of ``signoff run {configuration}`` (signoff {report['version']}, verdict "
              f"{report['verdict']}) on the design of commit ``{commit}`` ({date}), on the netlists that Magic "
              f"extracts with {extraction(root, configuration)}. ``threshold`` is the current into the amplifier's ``in`` at "
              "which ``wake`` passes 0.9 V, and ``t_wake`` the wake delay from a 20 uA step.", ""]
    return lines + tables(entries, corners, stretch=False)


def lef_size(path):
    match = re.search(r"^\s*SIZE\s+([\d.]+)\s+BY\s+([\d.]+)\s*;", Path(path).read_text(), re.MULTILINE)
    if not match:
        raise DatasheetError(f"{path}: no SIZE")
    return match.group(1), match.group(2)


def document(root, block, design, configuration, run, commit, date, tracking=None, speed=None, sizing=None,
             receiver=None):
    root, run = Path(root), Path(run)
    corners = corner_names(root, configuration)
    rows = rows_of(root, configuration)
    report = read_report(run / "report.json")
    table = read_table(run / "spec" / "table.md")
    values = read_values(run / "spec" / "values.csv", rows, corners, measured(rows, table))
    entries = judged(rows, values, table, corners)
    area_key = f"{design.name}.area_um2"
    if area_key not in report["figures"]:
        raise DatasheetError(f"report.json: no figure {area_key}")
    width, height = lef_size(root / "lef" / f"{design.name}.lef")
    generated = (f".. generated by make {block.target} ({block.command}) from the last signoff run; change the "
                 "generator, not this file")
    lines = [generated, "", design.name, "=" * len(design.name), "", block.description, "",
             f"The figures are those of ``signoff run {configuration}`` (signoff {report['version']}, verdict "
             f"{report['verdict']}) on the design of commit ``{commit}`` ({date}), on the netlist that Magic extracts "
             f"with wire resistance and capacitance, {block.loads}. Where a row was run at several settings of one "
             "corner, or a bench printed a figure several times, the worst value is given.", ""]
    lines += ["Pins", "----", ""]
    lines += list_table(["Pin", "Direction", "Function"],
                        [[f"``{port}``", design.directions[port], design.functions[port]] for port in design.ports])
    lines += ["Symbol", "------", "",
              block.symbol_text.format(path=block.symbol), "",
              f".. image:: {block.folder}/symbol.svg", ""]
    lines += ["Specification", "-------------", ""] + tables(entries, corners, stretch=False)
    lines += ["Stretch rows", "------------", ""] + tables(entries, corners, stretch=True)
    lines += ["Area", "----", "",
              f"{report['figures'][area_key]:.0f} um2 as signoff measures it; the cell is {width} um by {height} um.", ""]
    if receiver is not None:
        lines += receiver
    if sizing is not None:
        lines += reference_section(sizing)
    if tracking is not None:
        lines += model_section(tracking, speed)
    lines += ["Plots", "-----", ""]
    for sentence, name in block.plot_text:
        lines += [sentence, "", f".. image:: {block.folder}/{name}", ""]
    return "\n".join(lines).rstrip("\n") + "\n"


def amplifier_plots(run, corners, output_run=None):
    """The three plots as SVG text, from the run folders of the signoff run, and of the output bench's own run,
    which signoff run leaves out as no row reads it."""
    spec = Path(run) / "spec"
    output_spec = Path(output_run or run) / "spec"
    gain, impedance, startup, output = [], [], [], []
    for corner in corners:
        frequency, gain_size, input_size = read_columns(spec / "ac" / corner / "ac_response.txt",
                                                        ("frequency", "gain_size", "input_size"))
        gain.append((corner, frequency, gain_size))
        impedance.append((corner, frequency, input_size))
        time, current = read_columns(spec / "startup" / corner / "startup_up.txt", ("time", "iout"))
        startup.append((corner, [value * 1e9 for value in time], [value * 1e6 for value in current]))
        for name, label in (("idle", "0 uA"), ("20u", "20 uA")):
            voltage, current = read_columns(output_spec / "output" / corner / f"output_{name}.txt", ("v-sweep", "iout"))
            output.append((f"{corner}, {label}", voltage, [value * 1e6 for value in current]))
    return {
        "ac.svg": plot.chart([{"title": "gain (A/A)", "x_label": "frequency (Hz)", "series": gain, "log_x": True},
                              {"title": "input impedance (Ohm)", "x_label": "frequency (Hz)", "series": impedance,
                               "log_x": True}]),
        "startup.svg": plot.chart([{"title": "current into out (uA)", "x_label": "time (ns)", "series": startup,
                                    "x_span": STARTUP_TIME, "y_span": STARTUP_CURRENT}]),
        "output.svg": plot.chart([{"title": "current into out (uA)", "x_label": "voltage on out (V)",
                                   "series": output, "y_span": OUTPUT_CURRENT, "legend": "left"}]),
    }


def symbol_svg(text):
    """The xschem symbol's lines, pins and texts as SVG."""
    shapes = []
    for number, line in enumerate(text.splitlines(), start=1):
        words = line.split()
        if not words or words[0] not in ("L", "P", "B", "T"):
            continue
        try:
            if words[0] == "L":
                shapes.append(("line", [float(word) for word in words[2:6]]))
            elif words[0] == "P":
                count = int(words[2])
                shapes.append(("poly", [float(word) for word in words[3:3 + 2 * count]]))
            elif words[0] == "B":
                shapes.append(("box", [float(word) for word in words[2:6]]))
            else:
                label = line[line.index("{") + 1:line.index("}")]
                rest = line[line.index("}") + 1:].split()
                if not label.startswith("@"):
                    shapes.append(("text", [float(rest[0]), float(rest[1]), int(rest[3]), label]))
        except (ValueError, IndexError):
            raise DatasheetError(f"symbol line {number}: cannot read {line!r}") from None
    points = [value for kind, values in shapes if kind != "text" for value in values]
    if not points:
        raise DatasheetError("the symbol has no shapes")
    xs, ys = points[0::2], points[1::2]
    left, top = min(xs) - 20, min(ys) - 20
    width, height = max(xs) - left + 20, max(ys) - top + 20
    parts = [f'<svg xmlns="http://www.w3.org/2000/svg" width="{width:g}" height="{height:g}" '
             f'viewBox="{left:g} {top:g} {width:g} {height:g}" font-family="sans-serif" font-size="12">']
    for kind, values in shapes:
        if kind == "line":
            parts.append('<line x1="{:g}" y1="{:g}" x2="{:g}" y2="{:g}" stroke="#1f5fa8" stroke-width="2"/>'.format(*values))
        elif kind == "poly":
            pairs = " ".join(f"{x:g},{y:g}" for x, y in zip(values[0::2], values[1::2]))
            parts.append(f'<polyline points="{pairs}" fill="none" stroke="#1f5fa8" stroke-width="2"/>')
        elif kind == "box":
            x1, y1, x2, y2 = values
            parts.append(f'<rect x="{x1:g}" y="{y1:g}" width="{x2 - x1:g}" height="{y2 - y1:g}" fill="#b8401f"/>')
        else:
            x, y, flip, label = values
            anchor = "end" if flip else "start"
            parts.append(f'<text x="{x:g}" y="{y + 10:g}" text-anchor="{anchor}">{label}</text>')
    parts.append("</svg>")
    return "\n".join(parts) + "\n"


def drawn_current(time):
    """The current out of in that the trip bench draws at a time within its ramp."""
    start, end = RAMP[0][0], RAMP[-1][0]
    if not start - RAMP_TOLERANCE <= time <= end + RAMP_TOLERANCE:
        raise DatasheetError(f"time {time:g} s lies outside the trip bench's ramp, {start:g} to {end:g} s")
    time = min(max(time, start), end)
    for (time_before, before), (time_after, after) in zip(RAMP, RAMP[1:]):
        if time <= time_after:
            return before + (after - before) * (time - time_before) / (time_after - time_before)


def comparator_plots(run, corners, output_run=None):
    """The trip plot as SVG text from the trip bench's run folders; every bench that it reads is one that signoff
    run runs, so output_run is not read."""
    spec = Path(run) / "spec"
    wake, voltage = [], []
    for corner in corners:
        path = spec / "trip" / corner / "trip_response.txt"
        time, input_voltage, wake_voltage = read_columns(path, ("time", "v(in)", "v(wake)"))
        if time[0] > RAMP[0][0] + RAMP_TOLERANCE or time[-1] < RAMP[-1][0] - RAMP_TOLERANCE:
            raise DatasheetError(f"{path}: runs from {time[0]:g} to {time[-1]:g} s, not over the whole ramp")
        current = [drawn_current(value) * 1e6 for value in time]
        wake.append((corner, current, wake_voltage))
        voltage.append((corner, current, input_voltage))
    return {
        "trip.svg": plot.chart([{"title": "voltage on wake (V)", "x_label": "current drawn out of in (uA)",
                                 "series": wake, "y_span": WAKE_VOLTAGE, "legend": "left"},
                                {"title": "voltage on in (V)", "x_label": "current drawn out of in (uA)",
                                 "series": voltage, "y_span": INPUT_VOLTAGE}]),
    }


@dataclass(frozen=True)
class Block:
    name: str
    target: str
    command: str
    folder: str
    description: str
    loads: str
    symbol: str
    symbol_text: str
    plots: Callable
    plot_text: tuple
    reference: bool
    model: bool


AMPLIFIER = Block(
    name="amplifier", target="datasheet", command="python -m truma.datasheet", folder="datasheet",
    description=AMPLIFIER_DESCRIPTION, loads="with RL = 1 kOhm from ``out`` to ``vcm``",
    symbol="designs/amplifier/xschem/truma_amplifier.sym", symbol_text="``{path}``; the README shows how to place it.",
    plots=amplifier_plots,
    plot_text=(
        ("Gain and input impedance against frequency at the three corners (the ``ac`` bench):", "ac.svg"),
        ("The output current after the release at 100 ns with +20 uA stepped on at the release, at the three "
         f"corners (the ``startup`` bench), over the first {STARTUP_TIME[1]:g} ns; currents beyond "
         f"{STARTUP_CURRENT[0]:g} and {STARTUP_CURRENT[1]:g} uA are drawn at the edge:", "startup.svg"),
        ("The current into ``out`` against the voltage held on it, with no input and with 20 uA into ``in``, at "
         "the three corners (the ``output`` bench, which no row reads); currents beyond "
         f"{OUTPUT_CURRENT[0]:g} and {OUTPUT_CURRENT[1]:g} uA are drawn at the edge:", "output.svg"),
    ),
    reference=True, model=True)

COMPARATOR = Block(
    name="comparator", target="comparator_datasheet", command="python -m truma.datasheet --block comparator",
    folder="comparator_datasheet", description=COMPARATOR_DESCRIPTION,
    loads="with the amplifier's extracted output capacitance on ``in`` in the ``trip`` and ``delay`` benches and "
          "20 fF on ``wake``",
    symbol="designs/comparator/xschem/truma_comparator.sym", symbol_text="The xschem symbol is ``{path}``.",
    plots=comparator_plots,
    plot_text=(
        (f"The voltages on ``wake`` and ``in`` against the current drawn out of ``in`` at the three corners, as the "
         f"``trip`` bench ramps it from 0 to {RAMP[1][1] * 1e6:g} uA over {RAMP[1][0] * 1e6:g} us and back to 0 at "
         f"{RAMP[2][0] * 1e6:g} us. Voltages on ``wake`` below {WAKE_VOLTAGE[0]:g} V and on ``in`` beyond "
         f"{INPUT_VOLTAGE[0]:g} and {INPUT_VOLTAGE[1]:g} V are drawn at the edge.", "trip.svg"),
    ),
    reference=False, model=False)

BLOCKS = {block.name: block for block in (AMPLIFIER, COMPARATOR)}
