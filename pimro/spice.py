import json
import math
import os
import re
import shutil
import subprocess
import time
from dataclasses import dataclass, field
from pathlib import Path

DECKS = Path(__file__).resolve().parent.parent / "decks"

# Lines that ngspice prints on a clean run and that match none of the failure words
BENIGN = (
    re.compile(r"^Note: Compatibility modes selected"),
    re.compile(r"^Note: .*Scale is set"),
)

FAILURE = re.compile(
    r"error|warning|fail|fatal|abort|can't|cannot|unknown|not found|no such|singular|"
    r"timestep too small|too many iterations|no convergence|undefined|nan\b|\binf\b",
    re.IGNORECASE,
)

ROW = re.compile(r"^PIMRO (.*)$")
MARK = re.compile(r"^PIMRO_RUN (\S+)")
FIELD = re.compile(r"(\w+)=(\S*)")

# Status block of a run: the vectors of its plot (`display`) and ngspice's transient time so far (`rusage
# trantime`), between these two marks
STATUS = re.compile(r"^PIMRO_STATUS (\S+)$")
STATUS_END = "PIMRO_STATUS_END"
STATUS_HEAD = "Here are the vectors currently active:"
PLOT = re.compile(r"^(Title|Name|Date): ")
# A long name reaches the colon without the padding
VECTOR = re.compile(r"^\S+?\s*: \w+, (real|complex), \d+ long( \[default scale\])?$")
ANALYSIS = re.compile(r"^Transient analysis time = (\S+)$")


class SpiceError(Exception):
    def __init__(self, message, runs=()):
        super().__init__(message)
        self.runs = tuple(runs)


class Interrupted(KeyboardInterrupt):
    """A batch that was refused or ended because an interrupt was asked for."""


# LIVE PROCESSES

LIVE = {}       # pid: Popen of every ngspice that run_batch has started and not yet reaped
ENDED = {}      # pid: Popen of every ngspice that interrupt() killed
stopping = False


def interrupt():
    """Refuse every batch from now on and kill each live ngspice by its process id."""
    global stopping
    stopping = True
    for pid, process in list(LIVE.items()):
        if process.poll() is None:
            process.kill()
            ENDED[pid] = process


def clear_interrupt():
    global stopping
    stopping = False
    ENDED.clear()


def on_interrupt(signum, frame):
    """SIGINT handler: the first signal raises KeyboardInterrupt in the main thread, later ones only kill
    processes again, so that the run record can still be written."""
    first = not stopping
    interrupt()
    if first:
        raise KeyboardInterrupt


def reap_ended(timeout=10):
    """Pids that interrupt() killed, and those of them still running after TIMEOUT seconds."""
    left = []
    for pid, process in list(ENDED.items()):
        try:
            process.wait(timeout)
        except subprocess.TimeoutExpired:
            left.append(pid)
    return sorted(ENDED), left


@dataclass
class BatchResult:
    rows: list = field(default_factory=list)
    seconds_load: float = 0.0
    seconds_total: float = 0.0
    transients: int = 0
    log: str = ""
    seconds_runs: dict = field(default_factory=dict)    # run: seconds from its mark to the next one
    stops_as_iterations: int = 0   # runs whose own stop ngspice printed as too many iterations


@dataclass(frozen=True)
class Ending:
    """Where a run must end and what its plot may hold."""
    saves: int                 # vectors of its save list
    stop_time: float = None    # s; None for an operating point
    level: float = None        # output level past which its own stop ends the transient
    rising: bool = True
    after: float = 0.0         # s; the stop holds only after this time


def pdk_root():
    root = os.environ.get("PDK_ROOT")
    if not root:
        raise SpiceError("PDK_ROOT is not set; it must point at the folder that holds sky130A")
    models = Path(root) / "sky130A" / "libs.tech" / "combined" / "sky130.lib.spice"
    if not models.is_file():
        raise SpiceError(f"{models}: model library not found")
    return Path(root)


def require_ngspice():
    """Every command that may simulate fails here, before any work, when ngspice cannot be started."""
    missing = [tool for tool in ("ngspice", "stdbuf") if shutil.which(tool) is None]
    if missing:
        raise SpiceError(f"{' and '.join(missing)} not found on PATH; this command runs ngspice 45 "
                         f"(with stdbuf from coreutils)")


def models_file():
    return pdk_root() / "sky130A" / "libs.tech" / "combined" / "sky130.lib.spice"


def spiceinit_text():
    source = pdk_root() / "sky130A" / "libs.tech" / "combined" / "spinit"
    lines = [line for line in source.read_text().splitlines() if line.startswith("set ")]
    return "\n".join(lines + ["set num_threads=1", ""])


# A tight truncation-error bound, because the default lets 20-80% edges under slow inputs read 30% long.
# reltol 1e-4 puts every transition within 1 ps or 1% of a 0.5 ps run for 12% more time (reports/deck_options.md).
OPTIONS = ".option method=gear reltol=1e-4 trtol=0.15"


def header(corner, netlists):
    lines = [f".lib {models_file()} {corner.process}", f".temp {corner.temp:g}", OPTIONS]
    lines += [f".include {Path(path).resolve()}" for path in netlists]
    return "\n".join(lines)


def render(template, **values):
    text = (DECKS / template).read_text()
    missing = sorted(set(re.findall(r"\{(\w+)\}", text)) - set(values))
    if missing:
        raise SpiceError(f"{DECKS / template}: no value for {', '.join(missing)}")
    return text.format(**values)


def number(text):
    """A finite float, or the text itself so that the row check names it."""
    try:
        value = float(text)
    except ValueError:
        return text
    return value if math.isfinite(value) else text


# A failed stepping method that the next method recovers, within RECOVERY lines
STEPPING_FAILED = re.compile(r"^Warning: (Dynamic gmin|True gmin|spice3 gmin) stepping failed$")
STEPPING_DONE = re.compile(r"^Note: (True gmin|spice3 gmin|Source) stepping completed$")
RECOVERY = 3


def recovered(lines, index):
    """Whether line INDEX is a stepping failure that a later stepping method recovered."""
    if not STEPPING_FAILED.match(lines[index].strip()):
        return False
    for line in lines[index + 1:index + 1 + RECOVERY]:
        if STEPPING_DONE.match(line.strip()):
            return True
        if STEPPING_FAILED.match(line.strip()) or not line.strip().startswith("Note:"):
            return False
    return False


def parse_output(text):
    """Rows and failure lines; each failure names the run (PIMRO_RUN mark) it follows.

    A run's status block adds its vector count (`vectors`) and its own transient time (`seconds_analysis`, the
    step of ngspice's running total since the block before) to the run's row.
    """
    rows, failures, status = [], [], {}
    run, block, total = None, None, 0.0
    lines = text.splitlines()
    for number_, line in enumerate(lines, 1):
        stripped = line.strip()
        if block is not None:
            if stripped == STATUS_END:
                problem = status_problem(block)
                if problem:
                    failures.append((block["run"], f"line {number_}: {problem}"))
                elif block["run"] in status:
                    failures.append((block["run"], f"line {number_}: a second status block"))
                else:
                    entry = {"vectors": block["vectors"]}
                    if block["analysis"] is not None:
                        entry["seconds_analysis"] = block["analysis"] - total
                        total = block["analysis"]
                    status[block["run"]] = entry
                block = None
            elif not read_status_line(block, stripped):
                failures.append((block["run"], f"line {number_}: garbled status line: {stripped}"))
                block["garbled"] = True
            continue
        opened = STATUS.match(stripped)
        if opened:
            block = {"run": opened.group(1), "head": False, "vectors": 0, "analysis": None, "garbled": False}
            continue
        mark = MARK.match(stripped)
        if mark:
            run = mark.group(1)
            continue
        match = ROW.match(stripped)
        if match:
            row = {key: number(value) for key, value in FIELD.findall(match.group(1))}
            rows.append(row)
            continue
        if any(pattern.search(line) for pattern in BENIGN) or recovered(lines, number_ - 1):
            continue
        if FAILURE.search(line):
            failures.append((run, f"line {number_}: {stripped}"))
    if block is not None:
        failures.append((block["run"], "status block not closed"))
    for row in rows:
        found = status.get(str(row.get("run")))
        if found:
            row.update(found)
    return rows, failures


def read_status_line(block, line):
    """Take one line of a status block; False when it is none of the lines that `display` and `rusage`
    print."""
    if not line or PLOT.match(line):
        return True
    if line == STATUS_HEAD:
        block["head"] = True
        return True
    if VECTOR.match(line):
        block["vectors"] += 1
        return True
    analysis = ANALYSIS.match(line)
    if analysis and block["analysis"] is None:
        value = number(analysis.group(1))
        if isinstance(value, float) and value >= 0:
            block["analysis"] = value
            return True
    return False


def status_problem(block):
    if block["garbled"]:
        return "status block not taken, it holds a garbled line"
    if not block["head"]:
        return "status block without the vector list"
    return None


def check_rows(rows, expect_runs):
    problems = []
    seen = [str(row.get("run")) for row in rows]
    if expect_runs is not None:
        for run in expect_runs:
            if seen.count(str(run)) != 1:
                problems.append((str(run), f"{seen.count(str(run))} result rows for run {run}, expected 1"))
        extra = sorted(set(seen) - {str(run) for run in expect_runs})
        if extra:
            problems.append((None, f"result rows for unknown runs {', '.join(extra)}"))
    for row in rows:
        run = str(row.get("run"))
        for key, value in row.items():
            if isinstance(value, str) and key != "run":
                problems.append((run, f"{key}={value} is not a number"))
        wanted, got = row.get("ask"), row.get("readback")
        if wanted is not None and isinstance(wanted, float):
            if not isinstance(got, float) or abs(got - wanted) > 1e-6 * max(1e-3, abs(wanted)):
                problems.append((run, f"altered value reads back {got}, asked {wanted}"))
    return problems


# Printed times and levels carry six digits
PRINTED = 1e-5


def ending_problems(row, ending):
    """Why the run of ROW ended where it should not have, or saved what it did not ask for; empty when it did
    neither."""
    problems = []
    vectors = row.get("vectors")
    # A transient's plot holds its time scale besides the saved vectors
    expected = ending.saves + (0 if ending.stop_time is None else 1)
    if not isinstance(vectors, int):
        problems.append("no vector count")
    elif vectors != expected:
        problems.append(f"{vectors} vectors in its plot, expected {expected} ({ending.saves} saved)")
    if ending.stop_time is None:
        return problems
    last, level = row.get("last_time"), row.get("last_level")
    if not isinstance(last, float):
        return problems + ["no last time point"]
    if last >= ending.stop_time * (1 - PRINTED):
        return problems
    # The stop holds from the first time point past AFTER, which six printed digits can show as AFTER itself
    # when the output has passed its level before the input's midpoint (a fast edge under a slow ramp).
    if ending.level is not None and isinstance(level, float) and last >= ending.after * (1 - PRINTED):
        margin = PRINTED * max(abs(ending.level), 1e-3)
        if (level >= ending.level - margin) if ending.rising else (level <= ending.level + margin):
            return problems
    own = "" if ending.level is None else (f"its stop (output {'above' if ending.rising else 'below'} "
                                           f"{ending.level:g} V after {ending.after:g} s) and ")
    return problems + [f"ended at {last:g} s with the output at {level} V, before {own}its stop time "
                       f"{ending.stop_time:g} s"]


# ngspice 45 prints this in place of "pause requested" when a stop condition ends a transient whose operating
# point needed gmin stepping (seen on pimro_npass_inv_vdd at 1.80 V; the same run without its stop gave the same
# delay, 179.081 ps, and no message). It is taken as that stop only when the run ended at its own stop.
STOPPED_AS_ITERATIONS = re.compile(r"^line \d+: doAnalyses: Too many iterations without convergence$")


def stopped_at_own_stop(row, ending):
    """Whether the run of ROW ended by its own stop condition, before its stop time, as ENDING asks."""
    if ending is None or ending.level is None or ending_problems(row, ending):
        return False
    last = row.get("last_time")
    return isinstance(last, float) and last < ending.stop_time * (1 - PRINTED)


def excuse_stops(failures, rows, endings):
    """FAILURES less the iteration lines that stand for a run's own stop, and how many were taken so."""
    by_run = {str(row.get("run")): row for row in rows}
    kept, excused = [], 0
    for run, what in failures:
        if run is not None and STOPPED_AS_ITERATIONS.match(what) and run in by_run and \
                stopped_at_own_stop(by_run[run], (endings or {}).get(run)):
            excused += 1
            continue
        kept.append((run, what))
    return kept, excused


def check_endings(rows, endings):
    problems = []
    for row in rows:
        run = str(row.get("run"))
        if run in endings:
            problems += [(run, problem) for problem in ending_problems(row, endings[run])]
    return problems


def run_batch(deck, folder, expect_runs=None, timeout=3600, endings=None):
    """Run one ngspice process on DECK in FOLDER and return its PIMRO rows.

    ENDINGS (run: Ending) are checked against the last time point, the output level there and the vector count
    that each of those runs prints.
    """
    require_ngspice()
    if stopping:
        raise Interrupted(f"{folder}/deck.sp: not started, the run was interrupted")
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    (folder / ".spiceinit").write_text(spiceinit_text())
    (folder / "deck.sp").write_text(deck)
    environment = dict(os.environ, OMP_NUM_THREADS="1")

    start = time.monotonic()
    loaded = None
    lines = []
    marks = []          # (run, seconds since start) of every PIMRO_RUN mark
    # A session of its own keeps a terminal's Ctrl-C away from ngspice, so that only interrupt() ends it and
    # the batch is reported as interrupted, not as failed.
    process = subprocess.Popen(
        ["stdbuf", "-oL", "-eL", "ngspice", "-b", "deck.sp"], cwd=folder, stdout=subprocess.PIPE,
        stderr=subprocess.STDOUT, text=True, env=environment, start_new_session=True,
    )
    LIVE[process.pid] = process
    try:
        # An interrupt between the check above and the registration has not seen this process.
        if stopping:
            process.kill()
            ENDED[process.pid] = process
        for line in process.stdout:
            lines.append(line)
            if loaded is None and line.startswith("PIMRO_START"):
                loaded = time.monotonic() - start
            mark = MARK.match(line.strip())
            if mark:
                marks.append((mark.group(1), time.monotonic() - start))
            if time.monotonic() - start > timeout:
                process.kill()
                raise SpiceError(f"{folder}/deck.sp: ngspice ran past {timeout} s")
        status = process.wait()
    finally:
        if process.poll() is None:
            process.kill()
            process.wait()
        LIVE.pop(process.pid, None)
    if status != 0 and process.pid in ENDED:
        raise Interrupted(f"{folder}/deck.sp: ngspice ended by the interrupt")
    total = time.monotonic() - start
    text = "".join(lines)
    (folder / "ngspice.log").write_text(text)

    rows, failures = parse_output(text)
    failures, excused = excuse_stops(failures, rows, endings)
    failures += check_rows(rows, expect_runs)
    # A run that ended early fails its measurements too, so its ending is named first.
    if endings is not None:
        failures = check_endings(rows, endings) + failures
    if status != 0:
        failures.append((None, f"ngspice exit status {status}"))
    if loaded is None:
        failures.append((None, "control block never started (deck did not load)"))
    if failures:
        shown = "\n  ".join(f"run {run}: {what}" if run else what for run, what in failures[:12])
        more = f"\n  ... {len(failures) - 12} more" if len(failures) > 12 else ""
        raise SpiceError(f"{folder}/deck.sp failed (log {folder}/ngspice.log):\n  {shown}{more}",
                         runs=[run for run, _ in failures if run])
    ends = [seconds for _, seconds in marks[1:]] + [total]
    spans = {run: end - begun for (run, begun), end in zip(marks, ends)}
    (folder / "seconds.json").write_text(json.dumps(spans, indent=0) + "\n")
    return BatchResult(rows, loaded, total, len(rows), text, spans, excused)
