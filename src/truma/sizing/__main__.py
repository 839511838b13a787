import argparse
import importlib.util
import sys
from pathlib import Path

import hashlib

from truma.sizing import method, ngspice, reference, report


def load_design(path):
    spec = importlib.util.spec_from_file_location("amplifier", path)
    if spec is None:
        raise SystemExit(f"cannot read the amplifier description {path}")
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m truma.sizing")
    parser.add_argument("--design", type=Path, default=Path("designs/amplifier/amplifier.py"))
    parser.add_argument("--sizes", type=Path, default=Path("designs/amplifier/sizes.toml"))
    parser.add_argument("--doc", type=Path, default=Path("doc/sizing.rst"))
    parser.add_argument("--work", type=Path, default=Path("build/sizing"))
    args = parser.parse_args(argv)
    design = load_design(args.design)
    flow = method.Flow(design, args.work)
    try:
        sizes = flow.run()
    except ngspice.SizingError as error:
        print(f"sizing failed: {error}", file=sys.stderr)
        return 1
    text = report.sizes_toml(sizes)
    earlier = args.doc.read_text() if args.doc.exists() else None
    kept = reference.carried(earlier, hashlib.sha256(text.encode()).hexdigest()[:12])
    args.sizes.write_text(text)
    args.doc.write_text(report.document(design, sizes, flow.record, len(ngspice.made), kept))
    args.doc.with_name("sizing_curves.svg").write_text(report.curves_svg(
        {device: curve for device, curve in zip(("nfet_01v8_lvt", "pfet_01v8_lvt"), flow.record.curves.values())}))
    print(f"sized in {len(ngspice.made)} ngspice runs; wrote {args.sizes} and {args.doc}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
