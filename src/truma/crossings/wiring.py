import os
import re
from pathlib import Path

from truma.crossings.study import CrossingsError, parse_number, read_text
from truma.tech import sky130 as tech

# per-layer sheet resistance and capacitance; the calibre and magic rule sets hold spacing-dependent
# coupling tables instead, whose min and max scatter on both sides of nom
RULES = f"sky130A/libs.tech/openlane/rules.openrcx.{tech.name}.{{corner}}.spef_extractor"
RULE_CORNERS = {"low": "min", "high": "max"}
# ratios of one layer that differ by more than this are not one factor
RATIO_SPREAD = 1e-4


def read_rules(path):
    """{table header: (width, rows)} of an OpenRCX rules file, every table from its 'Metal' line to END DIST."""
    tables = {}
    header = rows = None
    for number, line in enumerate(read_text(path).splitlines(), start=1):
        where = f"{path}: line {number}"
        words = line.split()
        if rows is not None:
            if words == ["END", "DIST"]:
                if len(rows) != count:
                    raise CrossingsError(f"{where}: {header} has {len(rows)} rows, not {count}")
                tables[header] = (width, rows)
                header = rows = None
            elif len(words) != 4:
                raise CrossingsError(f"{where}: {len(words)} numbers, not 4")
            else:
                rows.append([parse_number(word, where) for word in words])
        elif words[:1] == ["Metal"]:
            header = " ".join(words)
        elif words[:2] == ["DIST", "count"]:
            if len(words) != 5 or words[3] != "width" or not header or len(header.split()) < 4:
                raise CrossingsError(f"{where}: {line.strip()!r} follows no table of one metal")
            if header in tables:
                raise CrossingsError(f"{where}: {header} is given twice")
            count, width, rows = int(parse_number(words[2], where)), parse_number(words[4], where), []
    if rows is not None:
        raise CrossingsError(f"{path}: {header} has no END DIST")
    if not tables:
        raise CrossingsError(f"{path}: no table")
    return tables


def layer_ratios(corner, nominal, metal, where):
    """(resistance, capacitance) of one metal in one rules file over the nominal file. A DIST row is
    distance, coupling, fringe and resistance, or in a RESOVER table two distances, 0 and resistance."""
    found = {"resistance": [], "capacitance": []}
    for header, (width, rows) in nominal.items():
        words = header.split()
        if words[1] != str(metal):
            continue
        if header not in corner or corner[header][0] != width or len(corner[header][1]) != len(rows):
            raise CrossingsError(f"{where}: {header} differs in width or rows from the nominal rules")
        resistance = words[2] == "RESOVER"
        for own, other in zip(rows, corner[header][1]):
            if own[:3 if resistance else 1] != other[:3 if resistance else 1]:
                raise CrossingsError(f"{where}: {header} has other distances than the nominal rules")
            pairs = [(own[3], other[3], "resistance")] if resistance else [(own[1], other[1], "capacitance"),
                                                                            (own[2], other[2], "capacitance")]
            for value, scaled, kind in pairs:
                if value:
                    found[kind].append(scaled / value)
                elif scaled:
                    raise CrossingsError(f"{where}: {header} has {scaled:g} where the nominal rules have 0")
    ratios = []
    for kind, values in found.items():
        if not values:
            raise CrossingsError(f"{where}: no {kind} of metal {metal}")
        if max(values) - min(values) > RATIO_SPREAD * max(values):
            raise CrossingsError(f"{where}: the {kind} of metal {metal} ranges from {min(values):.4g} to "
                                 f"{max(values):.4g} of nominal, which is no single ratio")
        # six digits, as the stored values hold them
        ratios.append(float(f"{sum(values) / len(values):.6g}"))
    return tuple(ratios)


def read_ratios(folder=None, layers=tech.routing):
    """{layer: (R low, R high, C low, C high)} over nominal for every layer that a block routes on."""
    if folder is None:
        if not os.environ.get("PDK_ROOT"):
            raise CrossingsError("PDK_ROOT is not set")
        folder = Path(os.environ["PDK_ROOT"])
    rules = {corner: read_rules(Path(folder) / RULES.format(corner=corner))
             for corner in ("nom", *RULE_CORNERS.values())}
    ratios = {}
    for layer in layers:
        low, high = (layer_ratios(rules[RULE_CORNERS[rc]], rules["nom"], tech.rcx_metals[layer],
                                  RULES.format(corner=RULE_CORNERS[rc])) for rc in ("low", "high"))
        ratios[layer] = (low[0], high[0], low[1], high[1])
    return ratios


def factors(ratios, rc):
    """(R, C) of the low or high wiring: the least low ratio or the greatest high ratio over the layers."""
    if not ratios:
        raise CrossingsError("no layer ratios")
    pick, offset = (min, 0) if rc == "low" else (max, 1)
    chosen = tuple(pick(values[offset + index] for values in ratios.values()) for index in (0, 2))
    if any((value > 1) if rc == "low" else (value < 1) for value in chosen):
        raise CrossingsError(f"the {rc} wiring scales by {chosen}, which lies on the wrong side of 1")
    return chosen


def format_ratios(ratios):
    if not ratios:
        return "none"
    return "; ".join(f"{layer} " + " ".join(f"{value:.6g}" for value in values) for layer, values in ratios.items())


def parse_ratios(text, where):
    ratios = {}
    if text == "none":
        return ratios
    for part in text.split(";"):
        words = part.split()
        if len(words) != 5 or words[0] in ratios:
            raise CrossingsError(f"{where}: {part.strip()!r} is not LAYER and four ratios")
        ratios[words[0]] = tuple(parse_number(word, where) for word in words[1:])
    return ratios


# the ties that signoff adds are no wiring and keep their values
TIE = re.compile(r"(Rtie|Rlabel|Rfloat)\d+|Rsubstrate")


def scale_netlist(text, resistance, capacitance, where):
    """Magic's extraction with every wire resistor (Rw) and capacitor (Cw) scaled, every other line kept."""
    lines, counts = [], {"R": 0, "C": 0}
    for number, line in enumerate(text.splitlines(), start=1):
        words = line.split()
        if not words or words[0].startswith("*") or words[0].lower() in (".subckt", ".ends", ".global") \
                or words[0][0] in "Xx" or TIE.fullmatch(words[0]):
            lines.append(line)
            continue
        wire = re.fullmatch(r"([RC])w\d+", words[0])
        if not wire:
            raise CrossingsError(f"{where}: line {number}: {words[0]!r} is no device, wire or tie")
        if len(words) != 4:
            raise CrossingsError(f"{where}: line {number}: {len(words)} fields, not 4")
        value = parse_number(words[3], f"{where}: line {number}")
        if value <= 0:
            raise CrossingsError(f"{where}: line {number}: value {words[3]!r} is not positive")
        factor = resistance if wire[1] == "R" else capacitance
        lines.append(f"{words[0]} {words[1]} {words[2]} {value * factor:.6g}")
        counts[wire[1]] += 1
    if not any(line.lower().startswith(".subckt ") for line in lines):
        raise CrossingsError(f"{where}: no .subckt")
    if not counts["R"] or not counts["C"]:
        raise CrossingsError(f"{where}: {counts['R']} wire resistors and {counts['C']} wire capacitors, "
                             f"so it is no extraction with resistance")
    return "\n".join(lines) + "\n"


def wiring(text):
    """The values of the wire resistors and capacitors and the devices' models and sizes, each sorted,
    since Magic numbers the nodes of a net differently from run to run."""
    found = {"R": [], "C": [], "X": []}
    for line in text.splitlines():
        words = line.split()
        if words and re.fullmatch(r"[RC]w\d+", words[0]):
            found[words[0][0]].append(words[-1])
        elif words and words[0][0] in "Xx":
            found["X"].append(" ".join(words[5:]))
    return {kind: sorted(values) for kind, values in found.items()}


