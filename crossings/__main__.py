import argparse
import sys
from pathlib import Path

from measure.provenance import ProvenanceError, provenance

from . import readme
from .run import simulate
from .table import TableError, check_bias_corners, load
from .view import ViewError, bias_view

ROOT = Path(__file__).resolve().parents[1]
CROSSINGS = "runs/crossings/crossings.toml"
BIAS = "runs/crossings/comparator_bias.toml"
COMPARATOR = "cells/hv_comp.spice"
VIEW_SCHEMATIC = "build/crossings/{cell}_bias.spice"
README = "runs/crossings/README.md"


def entry(path):
    config = load(ROOT / path)
    return {"name": Path(path).stem, "path": path, "config": config}


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m crossings")
    parser.add_argument("--signoff", default="signoff")
    parser.add_argument("--jobs", type=int, default=2)
    parser.add_argument("--out", default="build/crossings")
    args = parser.parse_args(argv)

    try:
        source = provenance(("cells", "tb"), "the cells or benches")
        crossings = entry(CROSSINGS)
        bias = entry(BIAS)
        check_bias_corners(bias["config"])
        if bias["config"]["library"]["schematic"] != VIEW_SCHEMATIC:
            raise TableError(f"{BIAS} must take its cells from {VIEW_SCHEMATIC}")
        view = ROOT / VIEW_SCHEMATIC.format(cell="hv_comp")
        view.parent.mkdir(parents=True, exist_ok=True)
        view.write_text(bias_view((ROOT / COMPARATOR).read_text()))
    except (OSError, KeyError, ProvenanceError, TableError, ViewError) as error:
        print(f"crossings: {error}", file=sys.stderr)
        return 1

    runs = []
    found = {crossings["name"]: {}, bias["name"]: {}}
    errors = {}
    for item in (crossings, bias):
        for corner in item["config"]["corner"]:
            run, results, error = simulate(item, corner["name"], args.signoff, args.jobs, args.out, ROOT)
            runs.append(run)
            print(f"crossings: {item['name']} at {corner['name']}, exit status {run.status}")
            if results is not None:
                found[item["name"]][corner["name"]] = results
            if error is not None:
                errors[(item["name"], corner["name"])] = error

    (ROOT / README).write_text(readme.text(crossings, bias, found, runs, source, errors))
    print(f"crossings: wrote {README}")
    print("\n".join(readme.summary(crossings, bias, found, runs, errors)))
    failed = errors or any(run.status != 0 for run in runs)
    return 1 if failed else 0


sys.exit(main())
