# Tekal command line

import argparse
import sys
from pathlib import Path

from tekal.errors import TekalError

LAYOUT_CELLS = ("tgate", "capunit", "caparray")


def _size(args):
    if args.cell == "capunit":
        from tekal.sizing import capunit

        capunit.main(Path(args.spec), Path(args.out) if args.out else None)
    elif args.cell == "switch":
        from tekal.sizing import switch

        switch.main(Path(args.spec), Path(args.out) if args.out else None)
    else:
        raise TekalError(f"tekal size {args.cell} is not built yet; only 'switch' and 'capunit' are")


def _layout(args):
    from tekal.layout import build

    build.write_cell(args.cell, Path(args.design), Path(args.out), kit=args.kit)


def _netlist(args):
    from tekal import netlist

    for cell in args.cells:
        path = netlist.render(cell, Path(args.design), Path(args.cells_dir))
        print(f"wrote {path}")


def _bench(args):
    from tekal import bench

    for name in args.benches:
        path = bench.render(name, Path(args.out))
        print(f"wrote {path}")


def parser():
    top = argparse.ArgumentParser(prog="tekal", description=__doc__)
    commands = top.add_subparsers(dest="command", required=True)

    size = commands.add_parser("size", help="size a cell from the specification")
    size.add_argument("cell", choices=["switch", "capunit", "ota", "preamp", "latch", "bandgap"])
    size.add_argument("--spec", default="spec/modulator.toml")
    size.add_argument("--out", default=None, help="output file (default design/<cell>.toml)")
    size.set_defaults(run=_size)

    layout = commands.add_parser("layout", help="write the Magic Tcl script of a cell")
    layout.add_argument("cell", choices=LAYOUT_CELLS)
    layout.add_argument("--design", default="design")
    layout.add_argument("--out", default="build/layout")
    layout.add_argument("--kit", default="ihp-sg13g2")
    layout.set_defaults(run=_layout)

    net = commands.add_parser("netlist", help="render cell schematics from templates and sizes")
    net.add_argument("cells", nargs="+")
    net.add_argument("--design", default="design")
    net.add_argument("--cells-dir", default="cells")
    net.set_defaults(run=_netlist)

    bench = commands.add_parser("bench", help="render bench decks for signoff")
    bench.add_argument("benches", nargs="+")
    bench.add_argument("--out", default="build/benches")
    bench.set_defaults(run=_bench)
    return top


def main(argv=None):
    args = parser().parse_args(argv)
    try:
        args.run(args)
    except TekalError as error:
        print(f"tekal: {error}", file=sys.stderr)
        return 2
    return 0


if __name__ == "__main__":
    sys.exit(main())
