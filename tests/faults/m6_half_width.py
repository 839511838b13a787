import difflib
import tomllib
from pathlib import Path

root = Path(__file__).resolve().parents[2]
sizes = root / "designs" / "amplifier" / "sizes.toml"
preamble = """Deliberate test bug for the fault m6_half_width: never apply it to the product.
It halves the output finger width of M6 in the sizes, so the schematic and the layout
both draw M6 at half its width and the gain falls well below 0.9.
Written by tests/faults/m6_half_width.py from the sizes; run it again after make sizing.

"""


def patch():
    text = sizes.read_text()
    width = tomllib.loads(text)["m5_m6"]["output_w"]
    half = round(round(width * 100) * 5 / 1000, 3)
    lines = text.splitlines(keepends=True)
    start = lines.index("[m5_m6]\n")
    index = next(number for number in range(start, len(lines)) if lines[number].startswith("output_w = "))
    changed = lines[:index] + [f"output_w = {half!r}\n"] + lines[index + 1:]
    name = "designs/amplifier/sizes.toml"
    return preamble + "".join(difflib.unified_diff(lines, changed, f"a/{name}", f"b/{name}"))


if __name__ == "__main__":
    Path(__file__).with_suffix(".patch").write_text(patch())
