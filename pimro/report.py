import json
import re
from pathlib import Path

from .flow import BUILD, CONFIGURATIONS, FlowError, commit_id

KIT_MEDIAN_LIMIT = 10.0        # percent, reference_extracted_pct of the locked limits


def latest_record(command, scope=None):
    records = []
    for path in sorted((BUILD / "runs").glob(f"{command}-*/record.json")):
        record = json.loads(path.read_text())
        if scope is None or record.get("scope") == scope:
            records.append(record)
    if not records:
        raise FlowError(f"build/runs: no {command} record" + (f" for scope {scope}" if scope else ""))
    if records[-1].get("status") != "passed":
        raise FlowError(f"build/runs/{records[-1].get('run')}: the last {command} run is {records[-1].get('status')}, "
                        f"so there is no library to report; run it again")
    return records[-1]


def signoff_result(name, scope):
    """Last line and figures of one saved signoff run (build/signoff-NAME-SCOPE.txt and .json)."""
    text = BUILD / f"signoff-{name}-{scope}.txt"
    data = BUILD / f"signoff-{name}-{scope}.json"
    for path in (text, data):
        if not path.is_file():
            raise FlowError(f"{path}: not found; run signoff for scope {scope} first")
    lines = [line for line in text.read_text().splitlines() if line.strip()]
    if not lines or not lines[-1].startswith("SIGNOFF "):
        raise FlowError(f"{text}: no verdict line")
    return lines[-1], json.loads(data.read_text())


def kit_medians(figures):
    medians = {}
    for key, value in figures.items():
        if key.startswith("kit_median_error_") and key.endswith("_extracted_pct"):
            medians[key[len("kit_median_error_"):-len("_extracted_pct")]] = value
    return medians


FURTHEST = re.compile(r"(\S+) is furthest, at ([\d.]+%)")


def furthest_cells(data):
    """Corner -> the cell that signoff's reference check names as furthest from the kit, with its error."""
    found = {}
    for item in data.get("checks", {}).get("reference", {}).get("items", []):
        match = FURTHEST.search(item.get("text", ""))
        if match and item["name"].endswith("/extracted"):
            found[item["name"].split("/")[0]] = f"{match[1]} ({match[2]})"
    return found


def paths_rows():
    path = BUILD / "paths" / "paths.json"
    if not path.is_file():
        raise FlowError(f"{path}: not found; run pimro paths first")
    data = json.loads(path.read_text())
    if data.get("errors") or not data.get("rows"):
        raise FlowError(f"{path}: no timed path, or a corner that did not run")
    return data["run"], data["rows"]


def write_report(out, scopes=("full", "committed")):
    library = latest_record("library", "full")
    lines = [
        "Written by `pimro report`.",
        "",
        "# Library",
        "",
        f"Run `{library['run']}` (`{library['command']}`, commit {library['commit'][:12]}) characterised "
        f"{', '.join(library['cells'])}. The signoff runs below followed it on the same build.",
        "",
        "## Signoff verdicts",
        "",
        "| configuration | scope | verdict |",
        "|---|---|---|",
    ]
    results = {}
    for scope in scopes:
        for name in CONFIGURATIONS.values():
            verdict, data = signoff_result(name, scope)
            results[(name, scope)] = data
            lines.append(f"| {name} | {scope} | {verdict} |")

    lines += ["", "The full scope also holds the corners that are left out of the written library, so it shows "
              "their misses. The ci and committed scopes hold the written library only.", "",
              "## Kit median error", "",
              "Median error of our delay and slew tables against the kit's tables of the same corner, "
              f"from signoff's reference check in the full scope (limit {KIT_MEDIAN_LIMIT:g}%).", "",
              "| corner | median error % | furthest cell | in the written library |", "|---|---|---|---|"]
    medians = kit_medians(results[("hd_cells", "full")]["figures"])
    if not medians:
        raise FlowError("signoff hd_cells full: no kit median figure")
    furthest = furthest_cells(results[("hd_cells", "full")])
    for corner, value in sorted(medians.items()):
        kept = "yes" if value <= KIT_MEDIAN_LIMIT else "no, listed in signoff/pending"
        lines.append(f"| {corner} | {value:.2f} | {furthest.get(corner, 'not given')} | {kept} |")

    paths_run, rows = paths_rows()
    worst = max(rows, key=lambda row: abs(row["error_pct"]))
    lines += ["", "## Timed paths", "",
              f"Run `{paths_run}` compared {len(rows)} arrivals between OpenSTA and ngspice at the written "
              f"corners (limit 10%). The worst is {worst['error_pct']:+.2f}% ({worst['library']} "
              f"{worst['corner']} {worst['design']} {worst['path']} {worst['input_edge']} to "
              f"{worst['output_edge']}: STA {worst['sta_ns']:.4f} ns, ngspice {worst['spice_ns']:.4f} ns).", ""]

    total = library["seconds_ngspice"]
    share = 100.0 * library["seconds_model_load"] / total if total else float("nan")
    lines += ["## ngspice time", "",
              "| processes | transients | model load s | analyses s | share in model load |",
              "|---|---|---|---|---|",
              f"| {library['ngspice_processes']} | {library['transients']} | {library['seconds_model_load']:.1f} | "
              f"{library['seconds_analyses']:.1f} | {share:.0f}% |", ""]
    costs = library.get("seconds_per_nldm_transient")
    analyses = library.get("seconds_per_nldm_analysis")
    if not costs or not analyses:
        raise FlowError(f"run {library['run']}: no cost per transient in its record")
    lines += ["## Cost of one transient", "",
              f"Mean time of one NLDM run (with `stop when`), from its mark in the ngspice output to the next, and "
              f"ngspice's own analysis time of its transient (`rusage trantime`), over every grid point, state and "
              f"corner that run `{library['run']}` simulated, {library['jobs']} jobs at once.", "",
              "| cell | ms per run | ms of analysis |", "|---|---|---|"]
    lines += [f"| {cell} | {1000 * seconds:.1f} | {1000 * analyses[cell]:.1f} |"
              for cell, seconds in sorted(costs.items())]
    lines.append("")
    Path(out).write_text("\n".join(lines))
    return out


def failing_items(data):
    """(check, item, text) of every item that did not pass, in check order."""
    found = []
    for check, entry in data.get("checks", {}).items():
        for item in entry.get("items", []):
            if item.get("status") not in ("pass", "n/a"):
                found.append((check, item.get("name", ""), item.get("text", "")))
    return found


def write_monitor_report(out):
    """Counts, costs and signoff verdict of the last full build of the monitor library."""
    library = latest_record("library", "full")
    if "monitor" not in library.get("corners", {}):
        raise FlowError(f"build/runs/{library['run']}: the last full library run built no monitor cell")
    verdict, data = signoff_result("monitor_stages", "full")
    left_out = library.get("left_out", {})
    lines = [
        f"Written by `pimro report --monitor` from run `{library['run']}` and the signoff run that followed it.", "",
        "# Monitor library, full scope", "",
        f"Run `{library['run']}` (`{library['command']}`, commit {library['commit'][:12]}) characterised "
        f"{len(library['cells'])} configurations at {', '.join(library['corners']['monitor'])} and wrote "
        f"{library['counts']['libraries']} Liberty files, the bias generators included.", "",
        "| figure | value |", "|---|---|",
        f"| configurations characterised | {len(library['cells'])} |",
        f"| configurations left out by their rings | {len(left_out)} |",
        f"| transients | {library['transients']:,} |",
        f"| ngspice processes | {library['ngspice_processes']:,} |",
        f"| batches reused from earlier runs of the same decks | {library.get('batches_reused', 0):,} |",
        f"| ngspice time, s | {library['seconds_ngspice']:,.0f} |",
        f"| model load, s | {library['seconds_model_load']:,.0f} ({100 * library['model_load_share']:.0f}%) |",
        f"| transient analysis that ngspice reports, s | {library['seconds_transient_analysis']:,.0f} |",
        f"| wall, s ({library['jobs']} jobs) | {library['seconds_wall']:,.0f} |", "",
    ]
    if left_out:
        lines += ["Left out of the written library, with the error of the ring that missed:", ""]
        lines += [f"- {name}: {100 * entry['error']:+.1f}% (run {entry['run']})"
                  for name, entry in sorted(left_out.items())]
        lines.append("")
    lines += ["## Signoff", "", f"`signoff run signoff/monitor_stages.toml -D scope=full`: {verdict}", ""]
    failed = failing_items(data)
    if failed:
        lines += ["| check | item | text |", "|---|---|---|"]
        lines += [f"| {check} | {name} | {text.replace('|', '/')} |" for check, name, text in failed]
        lines.append("")
    Path(out).write_text("\n".join(lines))
    return out


def main(args):
    if args.monitor:
        write_monitor_report(args.out or "reports/monitor_library.md")
        print(f"wrote {args.out or 'reports/monitor_library.md'} (commit {commit_id()[:12]})")
        return
    args.out = args.out or "reports/library.md"
    write_report(args.out)
    print(f"wrote {args.out} (commit {commit_id()[:12]})")
