import argparse
import importlib.util
import sys
from pathlib import Path

from truma.datasheet.document import BLOCKS, document, receiver_section, symbol_svg
from truma.datasheet.sheet import DatasheetError, check_inputs, corner_names, design_commit, read_report


def load_design(path):
    spec = importlib.util.spec_from_file_location(Path(path).stem, path)
    if spec is None or not Path(path).exists():
        raise DatasheetError(f"cannot read the description {path}")
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


def main(arguments=None, root=None):
    root = Path.cwd() if root is None else Path(root)
    parser = argparse.ArgumentParser(prog="python -m truma.datasheet")
    parser.add_argument("--block", choices=sorted(BLOCKS), default="amplifier")
    parser.add_argument("--design", type=Path, help="default designs/BLOCK/BLOCK.py")
    parser.add_argument("--configuration", type=Path, help="default signoff/BLOCK.toml")
    parser.add_argument("--run", type=Path, help="default build/signoff/BLOCK")
    parser.add_argument("--output-run", type=Path, default=Path("build/datasheet"),
                        help="the signoff sim run of the amplifier's output bench")
    parser.add_argument("--receiver-run", type=Path, default=Path("build/signoff/receiver"),
                        help="the signoff run of signoff/receiver.toml")
    parser.add_argument("--model-run", type=Path, default=Path("build/model/run"), help="make model's run")
    parser.add_argument("--out", type=Path, help="default doc/datasheet.rst, or doc/comparator_datasheet.rst")
    options = parser.parse_args(arguments)
    block = BLOCKS[options.block]
    design_path = options.design or Path("designs") / block.name / f"{block.name}.py"
    configuration = options.configuration or Path("signoff") / f"{block.name}.toml"
    run = root / (options.run or Path("build/signoff") / block.name)
    target = options.out or Path("doc") / f"{block.folder}.rst"
    try:
        design = load_design(root / design_path)
        commit, date = design_commit(root, block.name)
        check_inputs(root, read_report(run / "report.json"))
        tracking = speed = sizing = None
        if block.model:
            tracking = root / options.model_run / "tracking.csv"
            speed = (root / design_path).parent / "model" / "speed.csv"
        if block.reference:
            sizing = root / "doc" / "sizing.rst"
        receiver_run = root / options.receiver_run
        check_inputs(root, read_report(receiver_run / "report.json"))
        receiver = receiver_section(root, receiver_run, *design_commit(root, "receiver"))
        text = document(root, block, design, configuration, run, commit, date, tracking, speed, sizing, receiver)
        figures = block.plots(run, corner_names(root, configuration), root / options.output_run)
        figures["symbol.svg"] = symbol_svg((root / block.symbol).read_text())
    except (DatasheetError, OSError) as error:
        print(f"datasheet: {error}", file=sys.stderr)
        return 1
    out = root / target
    folder = out.with_suffix("")
    folder.mkdir(parents=True, exist_ok=True)
    for name, svg in figures.items():
        (folder / name).write_text(svg)
    out.write_text(text)
    print(f"datasheet: wrote {target} and {len(figures)} plots in {folder.relative_to(root)}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
