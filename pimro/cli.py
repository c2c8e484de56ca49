import argparse
import json
import os
import sys

from . import flow
from .pending import PendingError
from .shipped import ShippedError


def default_jobs():
    return max(1, len(os.sched_getaffinity(0)))


def library(args):
    record = flow.build_library(args.scope, args.out, args.jobs, tuple(args.library))
    print(json.dumps({key: record[key] for key in ("run", "ngspice_processes", "batches_reused", "transients",
                                                    "seconds_model_load", "seconds_analyses", "seconds_wall")}))
    for path in record["written"]:
        print(f"wrote {path}")


def confirm(args):
    specs = []
    for name in args.cell:
        library = "hd" if name.startswith("sky130_fd_sc_hd__") else "monitor"
        spec, recognition = flow.cell_spec(name, library)
        specs.append((spec, flow.prepare(spec, recognition)))
    run_id, folder = flow.new_run("confirm")
    tally = flow.Tally()
    flow.confirm(specs, folder, args.jobs, tally)
    flow.write_record(folder, command="pimro confirm " + " ".join(args.cell), run=run_id, seeds=[],
                      corners=[flow.TYPICAL], ngspice_processes=tally.processes, transients=tally.transients,
                      seconds_model_load=round(tally.seconds_load, 2),
                      seconds_ngspice=round(tally.seconds_total, 2))
    print(f"confirmed {', '.join(args.cell)} at {flow.TYPICAL} (run {run_id})")


def report(args):
    from .report import main as report_main
    report_main(args)


def verdict(args):
    """Each signoff output must end in SIGNOFF PASS or SIGNOFF OPEN."""
    failed = []
    for path in args.outputs:
        try:
            lines = [line for line in open(path).read().splitlines() if line.strip()]
        except OSError as error:
            failed.append(f"{path}: {error.strerror}")
            continue
        last = lines[-1] if lines else ""
        print(f"{path}: {last or 'no output'}")
        if not (last.startswith("SIGNOFF PASS") or last.startswith("SIGNOFF OPEN")):
            failed.append(f"{path}: last line is '{last}', not SIGNOFF PASS or SIGNOFF OPEN")
    if failed:
        raise flow.FlowError("\n".join(failed))


def compare(args):
    from .shipped import compare_scope
    folders = args.liberty or (["liberty", "build/liberty"] if args.scope == "committed" else ["build/liberty"])
    for line in compare_scope(args.scope, folders, args.pending):
        print(line)
    print(f"shipped structure: every difference of scope {args.scope} stands in {args.pending}")


def pending(args):
    from .pending import check
    check(args.path)


def paths(argv):
    """Timed paths at the corners that a scope writes; other options go to pimro.paths."""
    from . import paths as paths_module
    parser = argparse.ArgumentParser(prog="pimro paths", add_help=False)
    parser.add_argument("--scope", choices=("ci", "committed", "full"))
    known, rest = parser.parse_known_args(argv)
    if known.scope and "--corner" not in rest:
        corners = []
        for library in ("hd", "monitor"):
            corners += flow.scope_cells(library, known.scope)[2]
        rest += ["--corner", *dict.fromkeys(corners)]
    return paths_module.main(rest)


def main(argv=None):
    argv = sys.argv[1:] if argv is None else argv
    if argv[:1] == ["paths"]:
        try:
            return paths(argv[1:])
        except flow.FlowError as error:
            print(f"pimro paths: {error}", file=sys.stderr)
            return 1
    parser = argparse.ArgumentParser(prog="pimro")
    commands = parser.add_subparsers(dest="command", required=True)

    sub = commands.add_parser("library", help="recognise, confirm, characterise and write Liberty for a scope")
    sub.add_argument("--scope", default="ci", choices=("ci", "committed", "full"))
    sub.add_argument("--out", default="build/liberty")
    sub.add_argument("--library", nargs="+", default=["hd", "monitor"], choices=("hd", "monitor"))
    sub.add_argument("--jobs", type=int, default=default_jobs())
    sub.set_defaults(handler=library)

    sub = commands.add_parser("confirm", help="one confirming transient per arc and state at the typical corner")
    sub.add_argument("cell", nargs="+")
    sub.add_argument("--jobs", type=int, default=default_jobs())
    sub.set_defaults(handler=confirm)

    sub = commands.add_parser("report", help="write reports/library.md from the last library and signoff runs")
    sub.add_argument("--out", default="reports/library.md")
    sub.set_defaults(handler=report)

    sub = commands.add_parser("verdict", help="fail unless every signoff output ends in PASS or OPEN")
    sub.add_argument("outputs", nargs="+")
    sub.set_defaults(handler=verdict)

    sub = commands.add_parser("compare", help="compare the structure of the hd cells with the shipped Liberty")
    sub.add_argument("--scope", default="committed", choices=("ci", "committed", "full"))
    sub.add_argument("--liberty", nargs="+", help="folders of our Liberty, each with hd/CELL__CORNER.lib "
                     "(default: liberty and build/liberty for committed, else build/liberty)")
    sub.add_argument("--pending", default="signoff/pending")
    sub.set_defaults(handler=compare)

    sub = commands.add_parser("pending", help="print signoff/pending; fail when an accuracy gate stands on it")
    sub.add_argument("path", nargs="?", default="signoff/pending")
    sub.set_defaults(handler=pending)

    args = parser.parse_args(argv)
    try:
        args.handler(args)
    except (flow.FlowError, flow.SpiceError, PendingError, ShippedError, OSError) as error:
        print(f"pimro {args.command}: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
