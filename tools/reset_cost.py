#!/usr/bin/env python3
import argparse
import json
import re
import statistics
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

from pimro import flow, spice

RUNS = flow.BUILD / "runs"
ANALYSIS = re.compile(r"^Transient analysis time = (\S+)$")
DECK_RUN = re.compile(r'^echo "PIMRO_RUN (\S+)"$', re.M)


def cut(deck, runs):
    """DECK with only the run blocks of RUNS."""
    head, rest = deck.split('echo "PIMRO_START"\n', 1)
    blocks = [block.split("quit\n")[0] for block in rest.split('echo "PIMRO_RUN ')[1:]]
    kept = [block for block in blocks if block.split('"')[0] in runs]
    if len(kept) != len(runs):
        raise SystemExit(f"{len(kept)} of {len(runs)} runs found in the deck")
    return head + 'echo "PIMRO_START"\n' + "".join('echo "PIMRO_RUN ' + block for block in kept) + "quit\n.endc\n.end\n"


def reset_analysis(log):
    """Run -> ngspice's transient time of a deck with reset before every run, which starts its count anew."""
    found, run = {}, None
    for line in log.splitlines():
        mark = spice.MARK.match(line.strip())
        if mark:
            run = mark.group(1)
            continue
        match = ANALYSIS.match(line.strip())
        if match and run is not None and run not in found:
            found[run] = float(match.group(1))
    return found


def compare(name, former, current, folder):
    """The runs of FORMER's deck NAME (with reset) beside the same runs cut from the deck of CURRENT that
    holds them, both at once, with ms per run and ms of analysis of each."""
    deck = (former / "batches" / name / "deck.sp").read_text()
    runs = DECK_RUN.findall(deck)
    deck = re.sub(r"^(tran .*)$", r"\1\nrusage trantime", deck, flags=re.M)
    unit = name.split("_", 1)[1].rsplit("_", 1)[0]       # CELL_CORNER of nldm_CELL_CORNER_STATE
    holders = [path for path in (current / "batches").glob(f"*{unit}*/deck.sp")
               if set(runs) <= set(DECK_RUN.findall(path.read_text()))]
    if len(holders) != 1:
        raise SystemExit(f"{name}: {len(holders)} decks of {current.name} hold its runs, expected 1")
    with ThreadPoolExecutor(max_workers=2) as pool:
        with_reset = pool.submit(spice.run_batch, deck, folder / f"{name}_reset", runs)
        without = pool.submit(spice.run_batch, cut(holders[0].read_text(), set(runs)), folder / f"{name}_alter",
                              runs)
        with_reset, without = with_reset.result(), without.result()
    analysis = reset_analysis(with_reset.log)
    rows = {row["run"]: row for row in without.rows}
    delays = {row["run"]: row["delay"] for row in with_reset.rows}
    return {
        "runs": len(runs),
        "ms_per_run_reset": 1000 * statistics.mean(with_reset.seconds_runs[run] for run in runs),
        "ms_analysis_reset": 1000 * statistics.mean(analysis[run] for run in runs),
        "ms_per_run_alter": 1000 * statistics.mean(without.seconds_runs[run] for run in runs),
        "ms_analysis_alter": 1000 * statistics.mean(rows[run]["seconds_analysis"] for run in runs),
        "largest_delay_difference": max(abs(rows[run]["delay"] / delays[run] - 1) for run in runs),
    }


def main():
    parser = argparse.ArgumentParser(
        description="Time NLDM runs with reset (the decks of a former library run) beside the same runs without it "
                    "(the decks of a later one), two processes at once, so that both see the same machine load.")
    parser.add_argument("former", help="run folder name under build/runs, built with alterparam and reset")
    parser.add_argument("current", help="run folder name under build/runs, built without reset")
    parser.add_argument("batches", nargs="+", help="NLDM batch folders of the former run")
    args = parser.parse_args()
    run_id, folder = flow.new_run("reset-cost")
    found = {}
    for name in args.batches:
        found[name] = compare(name, RUNS / args.former, RUNS / args.current, folder)
        print(f"reset_cost: {name} {json.dumps(found[name])}", file=sys.stderr, flush=True)
    flow.write_record(folder, command="tools/reset_cost.py " + " ".join(sys.argv[1:]), run=run_id,
                      former=args.former, current=args.current, batches=found)
    print(f"run {run_id}")


if __name__ == "__main__":
    main()
