"""Command line: umtess gds|lef|verilog ..."""

import argparse
from pathlib import Path

from umtess.cells import DRAWERS
from umtess.rules import DEFAULT_TABLE, load_rules


def _cells(names):
    unknown = [n for n in names if n not in DRAWERS]
    if unknown:
        raise SystemExit(f"umtess: unknown cell {', '.join(unknown)}")
    return names or list(DRAWERS)


def gds(args):
    rules = load_rules(args.rules)
    out = Path(args.out)
    out.mkdir(parents=True, exist_ok=True)
    for name in _cells(args.cells):
        DRAWERS[name](rules).write(out / f"{name}.gds")


def lef(args):
    from umtess import lef as writer

    rules = load_rules(args.rules)
    out = Path(args.out)
    out.mkdir(parents=True, exist_ok=True)
    (out / "umtess_site.lef").write_text(writer.site_lef(rules))
    for name in _cells(args.cells):
        (out / f"{name}.lef").write_text(writer.cell_lef(DRAWERS[name](rules)))


def verilog(args):
    from umtess import verilog as models

    models.write(args.out, _cells(args.cells))


def area(args):
    from umtess import area as areas

    Path(args.out).write_text(areas.report())


def main(argv=None):
    parser = argparse.ArgumentParser(prog="umtess")
    parser.add_argument("--rules", default=str(DEFAULT_TABLE))
    commands = parser.add_subparsers(dest="command", required=True)
    for name, function in (("gds", gds), ("lef", lef), ("verilog", verilog)):
        sub = commands.add_parser(name)
        sub.add_argument("out")
        sub.add_argument("cells", nargs="*")
        sub.set_defaults(function=function)
    sub = commands.add_parser("area")
    sub.add_argument("out")
    sub.set_defaults(function=area)
    args = parser.parse_args(argv)
    args.function(args)
    return 0
