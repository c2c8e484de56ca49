import argparse
import json
import os
import signal
import sys
import threading
import traceback
from pathlib import Path

from . import flow, spice
from .arcs import ArcError
from .configure import ConfigureError
from .corners import CornerError
from .liberty import LibertyError
from .logic import LogicError
from .netlist import NetlistError
from .pending import PendingError
from .roles import RoleError
from .shipped import ShippedError
from .spice import SpiceError, require_ngspice
from .text import plural
from .wrappers import WrapperError

ERRORS = (ConfigureError, flow.FlowError, SpiceError, PendingError, ShippedError, NetlistError, LogicError, ArcError,
          LibertyError, RoleError, CornerError, WrapperError, OSError)
SCOPES = ("ci", "committed", "full")


def default_jobs():
    return max(1, len(os.sched_getaffinity(0)))


def jobs_count(text):
    """--jobs: a whole number of at least 1."""
    try:
        value = int(text)
    except ValueError:
        raise argparse.ArgumentTypeError(f"{text!r} is not a whole number") from None
    if value < 1:
        raise argparse.ArgumentTypeError(f"{value} is not a number of jobs; give 1 or more")
    return value


def add_jobs(parser):
    parser.add_argument("--jobs", type=jobs_count, default=default_jobs(), metavar="N",
                        help="ngspice processes at once, one thread each (default: the cores this process may use)")


# COMMANDS

def library(args):
    require_ngspice()
    record = flow.build_library(args.scope, args.out, args.jobs, tuple(args.library))
    print(json.dumps({key: record[key] for key in ("run", "ngspice_processes", "batches_reused", "transients",
                                                    "seconds_model_load", "seconds_analyses", "seconds_wall")}))
    for path in record["written"]:
        print(f"wrote {path}")


def confirm(args):
    require_ngspice()
    command = "pimro confirm " + " ".join(args.cell)
    run_id, folder = flow.new_run("confirm")
    try:
        specs = []
        for name in args.cell:
            library = "hd" if name.startswith("sky130_fd_sc_hd__") else "monitor"
            spec, recognition = flow.cell_spec(name, library, args.scope)
            specs.append((spec, flow.prepare(spec, recognition)))
        tally = flow.Tally("pimro confirm")
        flow.confirm(specs, folder, args.jobs, tally)
    except Exception as error:
        flow.record_failure(folder, run_id, command, error, cells=args.cell)
        raise
    flow.write_record(folder, command=command, run=run_id, seeds=[], corners=[flow.TYPICAL],
                      cells=args.cell, ngspice_processes=tally.processes, batches_reused=tally.reused,
                      transients=tally.transients, **tally.costs())
    processes = plural(tally.processes, "ngspice process", "ngspice processes")
    print(f"confirmed {', '.join(args.cell)} at {flow.TYPICAL}: {plural(len(tally.batches), 'batch', 'batches')}, "
          f"{plural(tally.transients, 'transient')} in {processes}, {plural(tally.reused, 'batch', 'batches')} "
          f"taken from the cache (run {run_id})")


def read(args):
    from .readout import describe
    for line in describe(args.netlist, args.cell, args.supply, args.bias, args.signal, args.ratioed):
        print(line)


def characterise(args):
    from . import characterise as ch
    from .roles import from_options
    require_ngspice()
    if bool(args.slews) != bool(args.loads):
        raise flow.FlowError("give both --slews and --loads, or neither (the hd grid)")
    grid = ch.Grid(tuple(args.slews), tuple(args.loads)) if args.slews else ch.HD_GRID
    for name, values in (("--slews", grid.slews), ("--loads", grid.loads)):
        if len(values) < 2 or any(b <= a for a, b in zip(values, values[1:])) or values[0] <= 0:
            raise flow.FlowError(f"{name} needs two or more positive values in rising order")
    command = "pimro " + " ".join(sys.argv[1:])
    record = flow.characterise_netlist(
        args.netlist, args.cell, args.corner, args.out, args.jobs,
        lambda cell: from_options(cell, args.supply, args.bias, args.signal, "command line"), grid, command,
        args.ratioed)
    print(f"characterised {record['cell']} at {record['corner']}: {plural(record['transients'], 'transient')} in "
          f"{plural(record['ngspice_processes'], 'ngspice process', 'ngspice processes')}, "
          f"{plural(record['batches_reused'], 'batch', 'batches')} taken from the cache (run {record['run']})")
    for path in record["written"]:
        print(f"wrote {path}")


def configure(args):
    from .configure import main as configure_main
    require_ngspice()
    configure_main(args.stage, args.jobs, args.check, "pimro " + " ".join(sys.argv[1:]))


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
        raise flow.FlowError("; ".join(failed))


def compare(args):
    from .shipped import compare_scope
    folders = args.liberty or (["liberty", "build/liberty"] if args.scope == "committed" else ["build/liberty"])
    for line in compare_scope(args.scope, folders, args.pending):
        print(line)
    print(f"shipped structure: every difference of scope {args.scope} stands in {args.pending}")


def pending(args):
    from .pending import check
    check(args.path)


def rings(args):
    from .rings import main as rings_main
    require_ngspice()
    rings_main(args)


def paths(args):
    """Timed paths at the corners that a scope writes, or at the corners given."""
    from . import paths as paths_module
    require_ngspice()
    if args.scope and not args.corner:
        corners = []
        for library in args.library:
            corners += flow.scope_cells(library, args.scope)[2]
        args.corner = list(dict.fromkeys(corners))
    return paths_module.main(args, "pimro " + " ".join(sys.argv[1:]))


def point(args):
    from .point import main as point_main
    require_ngspice()
    point_main(args)


def wrappers(args):
    from .wrappers import main as wrappers_main
    wrappers_main(args.check)


# PARSER

def parser():
    top = argparse.ArgumentParser(
        prog="pimro", description="Recognise, characterise and write Liberty for cells from their transistor "
        "netlists, with ngspice on sky130A.", epilog="Errors print one line, pimro COMMAND: message; "
        "--debug (anywhere on the line) adds the traceback.")
    top.add_argument("--debug", action="store_true", help="print the traceback of an error")
    commands = top.add_subparsers(dest="command", required=True, metavar="COMMAND")

    sub = commands.add_parser("read", help="print the components, functions and arcs of a netlist's cell",
                              description="With no --cell, list the subcircuits of NETLIST.")
    sub.add_argument("netlist", help="SPICE file of subcircuits built from sky130_fd_pr X instances")
    sub.add_argument("--cell", help="subcircuit to read")
    add_roles(sub, "PIN takes VPWR and VGND in turn and every assignment is shown")
    sub.set_defaults(handler=read)

    sub = commands.add_parser("characterise", help="confirm, characterise and write Liberty for one cell of a "
                              "netlist at one corner")
    sub.add_argument("netlist", help="SPICE file of subcircuits built from sky130_fd_pr X instances")
    sub.add_argument("--cell", required=True, help="subcircuit to characterise")
    sub.add_argument("--corner", required=True, help="a corner of the locked limits files, e.g. tt_025C_1v80")
    sub.add_argument("--out", required=True, help="folder for CELL__CORNER.lib, CELL.arcs.json and "
                     "CELL__CORNER.tables.json")
    sub.add_argument("--slews", type=float, nargs="+", metavar="NS",
                     help="input transition index in ns (default: the hd grid)")
    sub.add_argument("--loads", type=float, nargs="+", metavar="PF",
                     help="output load index in pF (default: the hd grid)")
    add_roles(sub, "not taken: tie bias pins in a wrapper subcircuit")
    add_jobs(sub)
    sub.set_defaults(handler=characterise)

    sub = commands.add_parser("configure", help="settle every bias assignment of the monitor stages at 1.80, 1.50 "
                              "and 1.20 V and write stages/configurations.toml and reports/configurations.md")
    sub.add_argument("--stage", nargs="+", default=[], metavar="NAME",
                     help="stages to settle (default: every stage of stages/ports.toml); with some stages only, "
                     "the files are written into the run folder")
    sub.add_argument("--check", action="store_true",
                     help="write nothing outside the run folder and fail when the kept configurations differ "
                     "from stages/configurations.toml")
    add_jobs(sub)
    sub.set_defaults(handler=configure)

    sub = commands.add_parser("library", help="recognise, confirm, characterise and write Liberty for a scope")
    sub.add_argument("--scope", default="ci", choices=SCOPES, help="cells and corners of signoff/NAME.SCOPE.toml")
    sub.add_argument("--out", default="build/liberty", help="folder for LIBRARY/CELL__CORNER.lib")
    sub.add_argument("--library", nargs="+", default=["hd", "monitor"], choices=("hd", "monitor"),
                     help="libraries to build")
    add_jobs(sub)
    sub.set_defaults(handler=library)

    sub = commands.add_parser("confirm", help="one confirming transient per arc and state at the typical corner")
    sub.add_argument("cell", nargs="+", help="hd cells (sky130_fd_sc_hd__NAME) or monitor cells")
    sub.add_argument("--scope", default="ci", choices=SCOPES,
                     help="scope file whose [[cell]] entries give the fixtures of monitor cells")
    add_jobs(sub)
    sub.set_defaults(handler=confirm)

    sub = commands.add_parser("paths", help="timed paths: OpenSTA against ngspice",
                              description="Map small designs with each library, time them with OpenSTA and "
                              "simulate the same netlists in ngspice.")
    sub.add_argument("--scope", choices=SCOPES, help="time the corners that the scope writes")
    sub.add_argument("--library", nargs="+", default=list(flow.CONFIGURATIONS), choices=sorted(flow.CONFIGURATIONS),
                     help="libraries whose designs are timed")
    sub.add_argument("--corner", nargs="+", help="corners to time (default: every corner of each library)")
    sub.add_argument("--liberty", default=str(flow.BUILD / "liberty"), help="folder holding LIBRARY/CELL__CORNER.lib")
    sub.add_argument("--out", default=str(flow.BUILD / "paths"),
                     help="folder for report.md, paths.json and one work folder per library and corner")
    add_jobs(sub)
    sub.set_defaults(handler=paths)

    sub = commands.add_parser("wrappers", help="write the wrapper netlist of every library assignment, the full "
                              "monitor scope and the generator entries from stages/configurations.toml")
    sub.add_argument("--check", action="store_true",
                     help="write nothing and fail when the committed files differ from what would be written")
    sub.set_defaults(handler=wrappers)

    sub = commands.add_parser("report", help="write reports/library.md from the last library and signoff runs")
    sub.add_argument("--out", help="report file (default: reports/library.md, or reports/monitor_library.md with "
                     "--monitor)")
    sub.add_argument("--monitor", action="store_true",
                     help="report the full monitor scope alone: counts, costs and the signoff verdict")
    sub.set_defaults(handler=report)

    sub = commands.add_parser("verdict", help="fail unless every signoff output ends in PASS or OPEN")
    sub.add_argument("outputs", nargs="+", help="saved outputs of signoff run")
    sub.set_defaults(handler=verdict)

    sub = commands.add_parser("compare", help="compare the structure of the hd cells with the shipped Liberty")
    sub.add_argument("--scope", default="committed", choices=SCOPES, help="cells of signoff/hd_cells.SCOPE.toml")
    sub.add_argument("--liberty", nargs="+", help="folders of our Liberty, each with hd/CELL__CORNER.lib "
                     "(default: liberty and build/liberty for committed, else build/liberty)")
    sub.add_argument("--pending", default="signoff/pending", help="the pending list")
    sub.set_defaults(handler=compare)

    sub = commands.add_parser("rings", help="run the ring oscillators of stages/rings.toml, predict each period from "
                              "the Liberty and fail when one misses by more than 10%%")
    sub.add_argument("--rings", default="stages/rings.toml", help="ring list")
    sub.add_argument("--liberty", nargs="+", default=["build/liberty/monitor"], metavar="DIR",
                     help="folders searched in turn for CELL__CORNER.lib")
    sub.add_argument("--netlists", nargs="+", default=[], metavar="DIR",
                     help="folders searched for CELL.spice before stages/wrappers and stages")
    sub.add_argument("--out", default="reports/rings.md", help="report file")
    add_jobs(sub)
    sub.set_defaults(handler=rings)

    sub = commands.add_parser("point", help="one point of a cell's tables against a direct ngspice run, printed as "
                              "NAME = VALUE lines for a signoff bench",
                              description="The output edges of the cell's one arc at one input transition, each "
                              "output loaded by its input's capacitance of that edge. Under signoff the corner, "
                              "models, netlist and folder come from SIGNOFF_CORNER, SIGNOFF_HEADER, "
                              "SIGNOFF_NETLIST and SIGNOFF_DIR.")
    sub.add_argument("cell", help="a cell with one input and one output (a monitor configuration)")
    sub.add_argument("--liberty", required=True, help="the cell's Liberty, or a folder holding CELL__CORNER.lib")
    sub.add_argument("--corner", help="default: SIGNOFF_CORNER")
    sub.add_argument("--slew", type=float, metavar="NS",
                     help="input transition (default: the input's max_transition)")
    sub.set_defaults(handler=point)

    sub = commands.add_parser("pending", help="print signoff/pending; fail when an accuracy gate stands on it")
    sub.add_argument("path", nargs="?", default="signoff/pending", help="the pending list")
    sub.set_defaults(handler=pending)
    return top


def supply_pin(text):
    """--supply: PIN or PIN=TYPE."""
    from .roles import parse_supply
    try:
        parse_supply(text)
    except RoleError as error:
        raise argparse.ArgumentTypeError(str(error)) from None
    return text


def add_roles(sub, bias_help):
    sub.add_argument("--supply", nargs="+", metavar="PIN[=TYPE]", type=supply_pin,
                     help="supply pins, TYPE one of power, ground, nwell, pwell, else found from the devices "
                     "(default: those of VPWR, VGND, VPB and VNB that are ports)")
    sub.add_argument("--bias", nargs="+", default=[], metavar="PIN", help=f"bias pins; {bias_help}")
    sub.add_argument("--signal", nargs="+", default=[], metavar="PIN",
                     help="channel inputs: signal pins that reach a source or drain and no gate")
    sub.add_argument("--ratioed", action="store_true",
                     help="accept input vectors that leave a conducting path from a supply to ground (ratioed "
                     "logic); each is settled in ngspice and must reach a logic level")


def one_line(error):
    lines = [line.strip() for line in str(error).splitlines() if line.strip()] or [type(error).__name__]
    more = f" (and {len(lines) - 1} more lines; --debug prints them)" if len(lines) > 1 else ""
    return lines[0] + more


def interrupted_line(command, records):
    ended, left = spice.reap_ended()
    line = f"{command}: interrupted, {plural(len(ended), 'ngspice process', 'ngspice processes')} ended"
    if ended:
        line += f" (pids {', '.join(map(str, ended))})"
    if left:
        line += f", {len(left)} still running (pids {', '.join(map(str, left))})"
    if not records:
        return line + "; no run record written"
    shown = []
    for path in records:
        try:
            shown.append(str(path.relative_to(Path.cwd())))
        except ValueError:
            shown.append(str(path))
    return line + f"; run record {', '.join(shown)}"


def main(argv=None):
    argv = list(sys.argv[1:] if argv is None else argv)
    debug = "--debug" in argv
    argv = [word for word in argv if word != "--debug"]
    command = f"pimro {argv[0]}" if argv and not argv[0].startswith("-") else "pimro"
    first_run = len(flow.RUNS)
    spice.clear_interrupt()
    installed = threading.current_thread() is threading.main_thread()
    if installed:
        previous = signal.signal(signal.SIGINT, spice.on_interrupt)
    try:
        args = parser().parse_args(argv)
        status = args.handler(args)
        if status:
            return status
    except KeyboardInterrupt:
        if debug:
            traceback.print_exc()
        spice.interrupt()
        try:
            records = flow.close_interrupted(first_run, "pimro " + " ".join(argv))
        except OSError as error:
            print(f"{interrupted_line(command, [])}: {one_line(error)}", file=sys.stderr)
            return 130
        print(interrupted_line(command, records), file=sys.stderr)
        return 130
    except ERRORS as error:
        if debug:
            traceback.print_exc()
        print(f"{command}: {one_line(error)}", file=sys.stderr)
        return 1
    except Exception as error:
        if debug:
            traceback.print_exc()
        print(f"{command}: internal error, {type(error).__name__}: {one_line(error)}", file=sys.stderr)
        return 1
    finally:
        if installed:
            signal.signal(signal.SIGINT, signal.SIG_DFL if previous is None else previous)
    return 0


if __name__ == "__main__":
    sys.exit(main())
