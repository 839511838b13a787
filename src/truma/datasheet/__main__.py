import argparse
import importlib.util
import sys
from pathlib import Path

from truma.datasheet.document import document, plots, symbol_svg
from truma.datasheet.sheet import DatasheetError, check_inputs, corner_names, design_commit, read_report


def load_design(path):
    spec = importlib.util.spec_from_file_location("amplifier", path)
    if spec is None or not Path(path).exists():
        raise DatasheetError(f"cannot read the description {path}")
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


def main(arguments=None, root=None):
    root = Path.cwd() if root is None else Path(root)
    parser = argparse.ArgumentParser(prog="python -m truma.datasheet")
    parser.add_argument("--design", type=Path, default=Path("designs/amplifier/amplifier.py"))
    parser.add_argument("--configuration", type=Path, default=Path("signoff/amplifier.toml"))
    parser.add_argument("--run", type=Path, default=Path("build/signoff/amplifier"))
    parser.add_argument("--output-run", type=Path, default=Path("build/datasheet"),
                        help="the signoff sim run of the output bench")
    parser.add_argument("--model-run", type=Path, default=Path("build/model/run"), help="make model's run")
    parser.add_argument("--out", type=Path, default=Path("doc/datasheet.rst"))
    options = parser.parse_args(arguments)
    try:
        design = load_design(root / options.design)
        commit, date = design_commit(root)
        check_inputs(root, read_report(root / options.run / "report.json"))
        model = (root / options.design).parent / "model"
        text = document(root, design, options.configuration, root / options.run, commit, date,
                        root / options.model_run / "tracking.csv", model / "speed.csv", root / "doc" / "sizing.rst")
        figures = plots(root / options.run, corner_names(root, options.configuration), root / options.output_run)
        symbol = (root / options.design).parent / "xschem" / f"{design.name}.sym"
        figures["symbol.svg"] = symbol_svg(symbol.read_text())
    except (DatasheetError, OSError) as error:
        print(f"datasheet: {error}", file=sys.stderr)
        return 1
    out = root / options.out
    folder = out.with_suffix("")
    folder.mkdir(parents=True, exist_ok=True)
    for name, svg in figures.items():
        (folder / name).write_text(svg)
    out.write_text(text)
    print(f"datasheet: wrote {options.out} and {len(figures)} plots in {folder.relative_to(root)}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
