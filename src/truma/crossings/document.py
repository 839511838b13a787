import re

from truma.crossings.study import CrossingsError, judge, judged, judged_rows, not_run_reason, row_values, worst
from truma.crossings.wiring import RATIO_SPREAD, factors, parse_ratios

MARKER = re.compile(r"^\.\. generated (\S+) (\S+) (begin|end)$")
SECTIONS = ("run", "cases", "wiring", "worst", "scaled", "misses", "omitted", "reported")


def list_table(header, body):
    lines = [".. list-table::", "   :header-rows: 1", ""]
    for record in [header, *body]:
        lines.append(f"   * - {record[0]}")
        lines += [f"     - {cell}".rstrip() for cell in record[1:]]
    return lines + [""]


def number(value):
    return f"{value:.5g}"


def conditions(row):
    if not row.at:
        return "every crossing"
    return ", ".join(f"{name} {' or '.join(f'{value:g}' for value in values)}" for name, values in row.at)


def same_figures(corners, table, study):
    """Pairs of corners of one process and temperature whose every figure is equal at every setting."""
    pairs = []
    figures = {figure for figure, _ in table}
    for index, earlier in enumerate(corners):
        for later in corners[index + 1:]:
            if (earlier.process, earlier.temp) != (later.process, later.temp):
                continue
            if all(table.get((figure, study.case(earlier.name, dict(case.settings)))) == table.get((figure, case))
                   for figure in figures for case in study.cases([later.name])):
                pairs.append((earlier, later))
    return pairs


def setting(ratios, rc, index):
    """The factor of one kind of wiring and the layers that set it."""
    value = factors(ratios, rc)[index // 2]
    return value, [layer for layer, values in ratios.items() if values[index + (rc == "high")] == value]


def kind(corner, corners, study):
    if corner.name in study.locked:
        return "locked corner"
    own = [other for other in corners if other.name in study.locked and
           (other.process, other.temp, other.rc) == (corner.process, corner.temp, corner.rc)]
    return f"``{own[0].name}`` with its own R and C" if own and corner.scaled else "crossing"


def run_section(meta):
    lines = [f"- Commit ``{meta['commit']}``, run on a clean working tree.",
             f"- Date: {meta['date']}.",
             f"- Time: {float(meta['seconds']) / 60:.1f} min for every run of ``signoff sim`` and ``signoff extract``.",
             "- Commands, in the order run, with the scaled netlists written after the extraction:", ""]
    return lines + [f"  - ``{part.strip()}``" for part in meta["command"].split(" ; ")] + [""]


def cases_section(corners, study):
    settings = " and ".join(f"{', '.join(f'{value:g}' for value in values)} on ``{name}``"
                            for name, values in study.sweep)
    lines = [f"{len(corners)} process, temperature and RC corners, each at every combination of {settings}: "
             f"{len(study.cases())} cases.", ""]
    return lines + list_table(["Corner", "Process", "Temperature (C)", "Resistor and capacitor models", "Wiring",
                               "Kind"],
                              [[f"``{corner.name}``", corner.process, f"{corner.temp:g}", corner.rc, corner.wiring(),
                                kind(corner, corners, study)] for corner in corners])


def wiring_section(meta, corners):
    ratios = parse_ratios(meta["wiring"], "wiring")
    scaled = [corner for corner in corners if corner.scaled]
    if not scaled:
        return ["No case was run on scaled wiring.", ""]
    for corner in scaled:
        expected = factors(ratios, corner.rc)
        if any(abs(value - wanted) > 1e-9 * wanted for value, wanted in zip((corner.wire_r, corner.wire_c), expected)):
            raise CrossingsError(f"corner {corner.name}: wiring {corner.wire_r:g} and {corner.wire_c:g} is not "
                                 f"the {corner.rc} factors {expected[0]:g} and {expected[1]:g} of the layer ratios")
    lines = list_table(["Layer", "R min/nom", "R max/nom", "C min/nom", "C max/nom"],
                       [[layer, *(f"{value:.4g}" for value in values)] for layer, values in ratios.items()])
    lines += [f"Every value of one layer gives the same ratio to nom, to within {RATIO_SPREAD * 100:g} %.", ""]
    for rc in ("low", "high"):
        (resistance, by_r), (capacitance, by_c) = setting(ratios, rc, 0), setting(ratios, rc, 2)
        lines += [f"The {rc} wiring is R times {resistance:.4g}, set by {' and '.join(by_r)}, and C times "
                  f"{capacitance:.4g}, set by {' and '.join(by_c) if len(by_c) < len(ratios) else 'every layer'}.", ""]
    if all(values[2] == values[3] == 1 for values in ratios.values()):
        lines += ["The rules give the same capacitance at min, nom and max, so both copies keep the wire "
                  "capacitance that Magic extracts.", ""]
    return lines


def worst_section(results, table, study):
    body = []
    for row, case, value, misses in results:
        cases = len({item[0] for item in row_values(row, table, study)})
        verdict = "met" if not misses else f"missed at {len(misses)} of {cases}"
        if row.stretch:
            verdict += " (stretch)"
        body.append([f"``{row.name}``", f"``{row.figure}``", conditions(row), f"{row.limit_words()} {row.unit}",
                     f"{number(value)} {row.unit}", case.words(), verdict])
    return list_table(["Row", "Figure", "Judged at", "Limit", "Worst", "Worst case", "At every crossing"], body)


def scaled_section(corners, results, table, study):
    pairs = []
    for base in corners:
        if base.name in study.locked and not base.scaled:
            scaled = [corner for corner in corners
                      if corner.scaled and (corner.process, corner.temp) == (base.process, base.temp)]
            if scaled:
                pairs.append((base, *scaled))
    if not pairs:
        return ["No case was run on scaled wiring.", ""]
    body = []
    for row, *_ in results:
        items = row_values(row, table, study)
        cells = [f"{number(worst(row, [item for item in items if item[0].corner == corner.name])[1])} {row.unit}"
                 for pair in pairs for corner in pair]
        body.append([f"``{row.name}``", *cells])
    return list_table(["Row", *(f"``{corner.name}``" for pair in pairs for corner in pair)], body)


def misses_section(results, study):
    by_case = {}
    for row, _, _, misses in results:
        for case, value in misses:
            by_case.setdefault(case, []).append(f"``{row.name}`` {number(value)} {row.unit}"
                                                + (" (stretch)" if row.stretch else ""))
    if not by_case:
        return ["No case misses a row.", ""]
    gating = {case for row, _, _, misses in results if not row.stretch for case, _ in misses}
    lines = [f"{len(by_case)} of {len(study.cases())} cases miss at least one row, {len(gating)} of them a row "
             f"that is not a stretch row. Each value is the row's worst at that case.", ""]
    return lines + list_table(["Case", "Rows missed"],
                              [[case.words(), ", ".join(by_case[case])]
                               for case in sorted(by_case, key=lambda case: case.rank)])


def reported_section(table, study):
    """The reported figures at every case, each the greatest that the case printed."""
    names = [figure.split(".", 1)[1] for figure in study.report]
    body, greatest = [], {}
    for case in study.cases():
        cells = []
        for figure in study.report:
            found = table.get((figure, case))
            if not found:
                raise CrossingsError(f"no value of {figure} at {case.words()}")
            value = max(found)
            if figure not in greatest or value > greatest[figure][0]:
                greatest[figure] = (value, case)
            cells.append(number(value))
        body.append([case.words(), *cells])
    lines = ["The greatest: " + "; ".join(f"``{name}`` {number(greatest[figure][0])} at {greatest[figure][1].words()}"
                                          for name, figure in zip(names, study.report)) + ".", ""]
    return lines + list_table(["Case", *(f"``{name}``" for name in names)], body)


def sections(study, meta, corners, rows, table):
    """The generated part of each section of the block's crossings, {section: lines}."""
    if [corner.name for corner in corners] != list(study.names):
        raise CrossingsError("the stored corners are not the block's")
    # a scaled copy that signoff did not simulate would repeat its corner's figures exactly
    for earlier, later in same_figures(corners, table, study):
        raise CrossingsError(f"{later.name} gave the same figures as {earlier.name} at every setting, "
                             f"so its wiring ({later.wiring()}) reached no simulation")
    results = judge(judged_rows(rows, study), table, study)
    omitted = [f"- ``{row.name}`` (``{row.figure}``): {not_run_reason(row, study)}."
               for row in rows if not judged(row, study)]
    return {"run": run_section(meta), "cases": cases_section(corners, study), "wiring": wiring_section(meta, corners),
            "worst": worst_section(results, table, study), "scaled": scaled_section(corners, results, table, study),
            "misses": misses_section(results, study), "omitted": (omitted or ["Every row is run."]) + [""]} \
        | ({"reported": reported_section(table, study)} if study.report else {})


def fill(text, block, generated):
    """The document with the lines between each pair of the block's markers replaced by its generated lines.
    A marker without its pair, a pair given twice or nested, and a section of the block without markers fail."""
    lines, found, open_pair = [], set(), None
    for number, line in enumerate(text.splitlines(), start=1):
        match = MARKER.match(line)
        if match:
            pair, edge = match.group(1, 2), match.group(3)
            if edge == "begin":
                if open_pair:
                    raise CrossingsError(f"line {number}: {' '.join(pair)} begins inside {' '.join(open_pair)}")
                if pair in found:
                    raise CrossingsError(f"line {number}: {' '.join(pair)} is given twice")
                if pair[0] == block and pair[1] not in generated:
                    raise CrossingsError(f"line {number}: {pair[1]} is no generated section")
                found.add(pair)
                open_pair = pair
                lines.append(line)
                if pair[0] == block:
                    lines += ["", *generated[pair[1]]]
            else:
                if pair != open_pair:
                    raise CrossingsError(f"line {number}: {' '.join(pair)} ends without its begin")
                open_pair = None
                lines.append(line)
        elif not (open_pair and open_pair[0] == block):
            lines.append(line)
    if open_pair:
        raise CrossingsError(f"{' '.join(open_pair)} has no end")
    missing = [name for name in generated if (block, name) not in found]
    if missing:
        raise CrossingsError(f"no markers for {block} {', '.join(missing)}")
    return "\n".join(lines) + "\n"
