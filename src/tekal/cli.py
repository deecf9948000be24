# Tekal command line

import argparse
import sys
from pathlib import Path

from tekal.errors import TekalError

LAYOUT_CELLS = ("tgate", "tgate_ref", "tgate_cm", "capunit", "caparray", "preamp", "latch", "ota", "cmfb", "comparator", "integrator")


def _size(args):
    if args.kit != "ihp-sg13g2" and args.cell not in ("preamp", "latch"):
        raise TekalError(f"tekal size {args.cell} takes no --kit; it works from the spec and the gm/ID tables")
    if args.cell == "capunit":
        from tekal.sizing import capunit

        capunit.main(Path(args.spec), Path(args.out) if args.out else None)
    elif args.cell == "switch":
        from tekal.sizing import switch

        switch.main(Path(args.spec), Path(args.out) if args.out else None)
    elif args.cell == "ota":
        from tekal.sizing import ota

        ota.main(Path(args.spec), Path(args.out) if args.out else None)
    elif args.cell == "preamp":
        from tekal.sizing import preamp

        preamp.main(Path(args.spec), Path(args.out) if args.out else None, Path(args.limits), kit=args.kit)
    elif args.cell == "latch":
        from tekal.sizing import latch

        latch.main(Path(args.spec), Path(args.out) if args.out else None, Path(args.limits), kit=args.kit)
    else:
        raise TekalError(f"tekal size {args.cell} is not built yet; only 'switch', 'capunit', 'ota', 'preamp' and 'latch' are")


def _budget(args):
    from tekal import budget

    options = {key: getattr(args, key) for key in budget.OPTIONS}
    budget.main(Path(args.spec), Path(args.limits), options, Path(args.json) if args.json else None)


def _layout(args):
    from tekal.layout import build

    build.write_cell(args.cell, Path(args.design), Path(args.out), kit=args.kit, tap=not args.no_tap)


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


def _run(args):
    from tekal import run

    run.main(args.bench, args.corner, kit=args.kit, minutes=args.minutes, folder=args.folder, benches=args.benches,
             cells=args.cells_dir, design=args.design, limits=args.limits, seed=args.seed, short=args.short,
             extracted=[name for name in args.extracted.split(",") if name] if args.extracted else ())


def parser():
    top = argparse.ArgumentParser(prog="tekal", description=__doc__)
    commands = top.add_subparsers(dest="command", required=True)

    plan = commands.add_parser("budget", help="noise budget, references, minimum C_in and sizing targets")
    plan.add_argument("--spec", default="spec/modulator.toml")
    plan.add_argument("--limits", default="signoff/modulator.limits.toml", help="locked limits, for the corners")
    plan.add_argument("--fs", metavar="HZ", help="sampling rate (spec fs_hz)")
    plan.add_argument("--osr", metavar="N", help="oversampling ratio (spec osr)")
    plan.add_argument("--fsr", metavar="LOW:HIGH", help="differential input range in volts (spec u_in_min_v, u_in_max_v)")
    plan.add_argument("--dr", metavar="DB", help="dynamic range (spec dr_db, thesis 80 dB)")
    plan.add_argument("--ucm", metavar="V", help="common mode U_cm (spec u_cm_v, thesis 1.25 V)")
    plan.add_argument("--uref-top", metavar="V", help="top reference (spec u_ref_top_v, thesis 2.5 V)")
    plan.add_argument("--temperature", metavar="K", help="temperature of the C_in bound (spec temperature_k, thesis 448.15 K)")
    plan.add_argument("--reservation", metavar="FRACTION", help="quantization reservation (spec, thesis 0.14)")
    plan.add_argument("--share", metavar="FRACTION", help="thermal and quantization share of the budget (spec, thesis 0.80)")
    plan.add_argument("--order", metavar="N", help="modulator order of the SQNR (spec, thesis 1)")
    plan.add_argument("--json", metavar="PATH", help="also write the table as JSON")
    plan.set_defaults(run=_budget)

    size = commands.add_parser("size", help="size a cell from the specification")
    size.add_argument("cell", choices=["switch", "capunit", "ota", "preamp", "latch", "bandgap"])
    size.add_argument("--spec", default="spec/modulator.toml")
    size.add_argument("--out", default=None, help="output file (default design/<cell>.toml)")
    size.add_argument("--limits", default="signoff/modulator.limits.toml", help="locked limits, for preamp and latch")
    size.add_argument("--kit", default="ihp-sg13g2", help="kit of the models and mismatch data, for preamp and latch")
    size.set_defaults(run=_size)

    layout = commands.add_parser("layout", help="write the Magic Tcl script of a cell")
    layout.add_argument("cell", choices=LAYOUT_CELLS)
    layout.add_argument("--design", default="design")
    layout.add_argument("--out", default="build/layout")
    layout.add_argument("--kit", default="ihp-sg13g2")
    layout.add_argument("--no-tap", action="store_true", help="leave out the cell's own substrate tap (<cell>_notap.tcl)")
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

    simulate = commands.add_parser("run", help="run a bench at a corner with the kit's models, for design work")
    simulate.add_argument("bench")
    simulate.add_argument("--corner", required=True, help="a locked corner name, or PROCESS:VDD:TEMP such as ss:2.7:125")
    simulate.add_argument("--kit", default="ihp-sg13g2")
    simulate.add_argument("--minutes", type=int, default=10, help="time limit of the run")
    simulate.add_argument("--folder", default=None, help="empty run folder (default build/runs/BENCH-CORNER-N)")
    simulate.add_argument("--benches", default="benches")
    simulate.add_argument("--cells-dir", default="cells")
    simulate.add_argument("--design", default="design")
    simulate.add_argument("--limits", default="signoff/modulator.limits.toml", help="locked limits, for the corners")
    simulate.add_argument("--seed", type=int, default=0, help="mismatch sample with this seed, at a tt corner (0: none)")
    simulate.add_argument("--short", action="store_true", help="run the short form that signoff runs")
    simulate.add_argument("--extracted", metavar="CELL,CELL", default="",
                          help="take these cells from build/extracted/CELL.spice (signoff extract) in place of their schematics")
    simulate.set_defaults(run=_run)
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
