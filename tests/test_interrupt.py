import json
import os
import re
import signal
import subprocess
import threading
import time
from pathlib import Path

import pytest

from pimro import cli, configure, flow, paths, spice
from pimro import characterise as ch

ROOT = Path(__file__).resolve().parent.parent
CASES = Path(__file__).parent / "cases"
PIMRO = ROOT / ".venv" / "bin" / "pimro"
NAND2 = ["characterise", str(CASES / "nand2_cell.spice"), "--cell", "nand2", "--corner", "tt_025C_1v80"]
INTERRUPTED = re.compile(r"pimro (\w+): interrupted, (\d+) ngspice process(?:es)? ended(?: \(pids ([\d, ]+)\))?; "
                         r"run record (\S+)")

GRID = ["--slews", "0.017", "0.29", "--loads", "0.0009", "0.041"]


def run(capsys, *argv):
    status = cli.main(list(argv))
    out, err = capsys.readouterr()
    return status, out, err


def other_lines(err):
    return [line for line in err.splitlines() if not re.match(r"pimro \w+: batch ", line)]


def ngspice_of(run_pid):
    """Pid and folder of every process working in a batch folder of the characterise run of RUN_PID."""
    found = {}
    pattern = re.compile(rf"/runs/characterise-\d{{8}}T\d{{6}}-{run_pid}(-\d+)?/batches/")
    for entry in Path("/proc").iterdir():
        if not entry.name.isdigit():
            continue
        try:
            folder = os.readlink(entry / "cwd")
        except OSError:
            continue
        if pattern.search(folder + "/"):
            found[int(entry.name)] = folder
    return found


def alive(pid):
    try:
        state = (Path("/proc") / str(pid) / "stat").read_text().rsplit(")", 1)[1].split()[0]
    except (OSError, IndexError):
        return False
    return state != "Z"


def read_record(line):
    path = Path(INTERRUPTED.fullmatch(line).group(4))
    return json.loads((path if path.is_absolute() else Path.cwd() / path).read_text())


# A REAL RUN, INTERRUPTED

@pytest.mark.spice
def test_sigint_ends_the_run_within_seconds(tmp_path):
    # The decks include the netlist by its path, so a copy in this test's own folder keeps the build cache from
    # answering any batch of the interrupted run with the rows of an earlier one.
    netlist = tmp_path / "nand2_cell.spice"
    netlist.write_text((CASES / "nand2_cell.spice").read_text())
    out = tmp_path / "out"
    process = subprocess.Popen([str(PIMRO), "characterise", str(netlist), *NAND2[2:], "--out", str(out), "--jobs", "2",
                                *GRID], cwd=ROOT,
                               stdout=subprocess.PIPE, stderr=subprocess.PIPE, text=True)
    try:
        # Up to 60 s for the first ngspice, which includes the confirming batch when it is not cached
        started = {}
        for _ in range(1200):
            started = ngspice_of(process.pid)
            if started or process.poll() is not None:
                break
            time.sleep(0.05)
        assert started, f"no ngspice of the run was seen: {process.communicate()[1]}"

        process.send_signal(signal.SIGINT)
        sent = time.monotonic()
        for _ in range(500):
            if not ngspice_of(process.pid):
                break
            time.sleep(0.01)
        gone = time.monotonic() - sent
        stdout, stderr = process.communicate(timeout=60)
        exited = time.monotonic() - sent
    finally:
        if process.poll() is None:
            process.kill()
            process.wait()

    print(f"ngspice of the run gone {gone:.3f} s after SIGINT, pimro exited after {exited:.3f} s")
    assert process.returncode == 130, stderr
    assert stdout == ""
    assert len(other_lines(stderr)) == 1 and stderr.splitlines()[-1] == other_lines(stderr)[0], stderr
    assert "Traceback" not in stderr
    line = other_lines(stderr)[0]
    assert INTERRUPTED.fullmatch(line) and line.startswith("pimro characterise: "), line

    assert gone < 3, f"ngspice still ran {gone:.1f} s after SIGINT"
    assert exited < 10, f"pimro exited {exited:.1f} s after SIGINT"
    assert not ngspice_of(process.pid)
    assert not any(alive(pid) for pid in started)

    record = read_record(line)
    assert record["status"] == "interrupted" and record["cell"] == "nand2"
    assert record["run"].endswith(f"-{process.pid}")
    assert set(started) <= set(record["ngspice_ended"])
    assert not any(alive(pid) for pid in record["ngspice_ended"])
    assert not out.exists() and not list(tmp_path.glob(".out.partial-*"))


# THE RUNNER AND THE BATCH POOL

@pytest.fixture
def fake_ngspice(tmp_path, monkeypatch):
    """An ngspice on PATH that logs its pid and sleeps for a minute, and a build folder of its own."""
    folder = tmp_path / "bin"
    folder.mkdir()
    log = tmp_path / "started"
    script = folder / "ngspice"
    script.write_text(f"#!/bin/sh\necho $$ >> {log}\nexec sleep 60\n")
    script.chmod(0o755)
    monkeypatch.setenv("PATH", f"{folder}:{os.environ['PATH']}")
    monkeypatch.setattr(flow, "BUILD", tmp_path / "build")
    spice.clear_interrupt()
    yield log
    spice.interrupt()
    spice.reap_ended()
    spice.clear_interrupt()


def logged(log):
    return [int(word) for word in log.read_text().split()] if log.exists() else []


def test_no_batch_starts_after_an_interrupt(fake_ngspice, tmp_path):
    spice.interrupt()
    with pytest.raises(spice.Interrupted, match="not started"):
        spice.run_batch("* deck\n", tmp_path / "batch")
    assert not (tmp_path / "batch").exists() and not logged(fake_ngspice)


def test_batch_starting_as_the_interrupt_lands_is_killed(fake_ngspice, tmp_path, monkeypatch):
    start = subprocess.Popen

    def late(*args, **kwargs):
        spice.interrupt()
        return start(*args, **kwargs)

    monkeypatch.setattr(spice.subprocess, "Popen", late)
    began = time.monotonic()
    with pytest.raises(spice.Interrupted, match="ended by the interrupt"):
        spice.run_batch("* deck\n", tmp_path / "batch")
    assert time.monotonic() - began < 5
    (pid,) = spice.ENDED
    assert not alive(pid) and not spice.LIVE


def test_execute_kills_live_batches_and_starts_no_queued_one(fake_ngspice, tmp_path):
    spec = ch.CellSpec("fake", "user", "fake.spice", (), (), ())
    batches = [flow.Batch(f"nldm_fake_{index}", spec, [], f"* deck {index}\n") for index in range(4)]
    main = threading.main_thread().ident

    def send():
        for _ in range(400):
            if len(logged(fake_ngspice)) >= 2:
                break
            time.sleep(0.025)
        signal.pthread_kill(main, signal.SIGINT)

    previous = signal.signal(signal.SIGINT, spice.on_interrupt)
    try:
        sender = threading.Thread(target=send)
        sender.start()
        began = time.monotonic()
        with pytest.raises(KeyboardInterrupt):
            flow.execute(batches, tmp_path / "run", 2, flow.Tally("pimro test"))
        returned = time.monotonic() - began
        sender.join()
    finally:
        signal.signal(signal.SIGINT, previous)

    for _ in range(400):
        if not any(thread.name.startswith("ThreadPoolExecutor") for thread in threading.enumerate()):
            break
        time.sleep(0.025)
    assert returned < 10
    assert len(logged(fake_ngspice)) == 2
    assert sorted(spice.ENDED) == sorted(logged(fake_ngspice))
    assert not any(alive(pid) for pid in spice.ENDED) and not spice.LIVE
    assert not (flow.BUILD / "cache").exists()


# RECORDS OF INTERRUPTED COMMANDS

def interrupt(*args, **kwargs):
    raise KeyboardInterrupt


def check_interrupted(status, err, command):
    assert status == 130
    (line,) = other_lines(err)
    match = INTERRUPTED.fullmatch(line)
    assert match and match.group(1) == command, line
    assert "Traceback" not in err
    record = read_record(line)
    assert record["status"] == "interrupted" and record["error"] == "interrupted"
    return record


def test_interrupted_characterise_records_its_cell(capsys, monkeypatch, tmp_path):
    monkeypatch.setattr(flow, "confirm", interrupt)
    handler = signal.getsignal(signal.SIGINT)
    status, _, err = run(capsys, *NAND2, "--out", str(tmp_path / "out"))
    record = check_interrupted(status, err, "characterise")
    assert record["cell"] == "nand2" and record["out"] == str(tmp_path / "out")
    assert not (tmp_path / "out").exists()
    assert signal.getsignal(signal.SIGINT) is handler


def test_interrupted_library_records_its_scope(capsys, monkeypatch, tmp_path):
    monkeypatch.setattr(flow, "_build_library", interrupt)
    record = check_interrupted(*run(capsys, "library", "--out", str(tmp_path / "out"))[::2], "library")
    assert record["scope"] == "ci"


def test_interrupted_confirm_gets_a_record(capsys, monkeypatch):
    monkeypatch.setattr(flow, "confirm", interrupt)
    status, _, err = run(capsys, "confirm", "pimro_inv")
    record = check_interrupted(status, err, "confirm")
    assert record["command"] == "pimro confirm pimro_inv"


def test_interrupted_configure_records_its_stages(capsys, monkeypatch):
    monkeypatch.setattr(configure, "configure", interrupt)
    record = check_interrupted(*run(capsys, "configure", "--stage", "pimro_inv")[::2], "configure")
    assert record["stages"] == ["pimro_inv"]


def test_interrupted_paths_gets_a_record(capsys, monkeypatch):
    monkeypatch.setattr(paths, "run_paths", interrupt)
    status, _, err = run(capsys, "paths", "--library", "hd", "--corner", "tt_025C_1v80", "--jobs", "1")
    record = check_interrupted(status, err, "paths")
    assert record["command"].startswith("pimro paths --library hd")


def test_interrupt_traceback_only_under_debug(capsys, monkeypatch):
    monkeypatch.setattr(flow, "confirm", interrupt)
    status, _, err = run(capsys, "--debug", "confirm", "pimro_inv")
    assert status == 130 and "Traceback" in err and INTERRUPTED.fullmatch(err.splitlines()[-1])


def test_runs_within_one_second_get_folders_of_their_own(monkeypatch, tmp_path):
    monkeypatch.setattr(flow, "BUILD", tmp_path)
    first, second = flow.new_run("confirm"), flow.new_run("confirm")
    assert first[1] != second[1] and first[1].is_dir() and second[1].is_dir()


# THE OUTPUT FOLDER, CHECKED FIRST

def test_out_naming_a_file_fails_before_any_simulation(tmp_path):
    taken = tmp_path / "taken"
    taken.write_text("a file\n")
    began = time.monotonic()
    result = subprocess.run([str(PIMRO), *NAND2, "--out", str(taken), "--jobs", "2"], cwd=ROOT,
                            capture_output=True, text=True, timeout=120)
    assert time.monotonic() - began < 5
    assert result.returncode == 1
    assert result.stderr.splitlines() == [f"pimro characterise: {taken}: exists and is not a folder"]
    assert taken.read_text() == "a file\n"


@pytest.fixture
def denied(monkeypatch):
    """Folders that os.access reports as not writable, as it does for any user but root on a mode 555
    folder. CI runs as root, which writes into a folder whatever its mode bits, so the check is tested
    through os.access, which it calls."""
    folders = set()
    access = os.access

    def fake(path, mode, *args, **kwargs):
        if mode & os.W_OK and Path(path).absolute() in folders:
            return False
        return access(path, mode, *args, **kwargs)

    monkeypatch.setattr(os, "access", fake)
    return folders


@pytest.mark.parametrize("layout, out, deny, message", [
    ({}, "new/deeper/out", None, None),
    ({"out/": None}, "out", None, None),
    ({"out": "a file"}, "out", None, "{out}: exists and is not a folder"),
    ({"file": "a file"}, "file/out", None, "{root}/file: not a folder, so {out} cannot be made"),
    ({"file": "a file"}, "file/new/out", None, "{root}/file: not a folder, so {out} cannot be made"),
    ({"out/": None}, "out", "out", "{out}: folder is not writable"),
    ({"out/": None}, "out", ".", "{root}: folder is not writable (the files for {out} are staged there)"),
    ({}, "new/out", ".", "{root}: folder is not writable (the files for {out} are staged there)"),
    ({"new/": None}, "new/out", "new", "{root}/new: folder is not writable (the files for {out} are staged "
                                       "there)"),
    ({"new/": None}, "new/out", ".", None),
])
def test_out_is_checked_before_the_run(tmp_path, denied, layout, out, deny, message):
    for name, text in layout.items():
        if text is None:
            (tmp_path / name).mkdir(parents=True)
        else:
            (tmp_path / name).write_text(text)
    if deny:
        denied.add((tmp_path / deny).absolute())
    out = tmp_path / out
    before = sorted(tmp_path.rglob("*"))
    if message is None:
        flow.check_out(out)
    else:
        with pytest.raises(flow.FlowError) as error:
            flow.check_out(out)
        assert str(error.value) == message.format(root=tmp_path, out=out)
    assert sorted(tmp_path.rglob("*")) == before


@pytest.mark.parametrize("inside, deny, message", [
    ({"hd": "a file"}, None, "{out}/hd: exists and is not a folder"),
    ({"monitor": "a file"}, None, "{out}/monitor: exists and is not a folder"),
    ({"hd": None, "monitor": None}, "monitor", "{out}/monitor: folder is not writable"),
    ({"hd": None, "monitor": None}, "hd", "{out}/hd: folder is not writable"),
    ({"hd": None, "other": "a file"}, None, None),
])
def test_library_folders_inside_out_are_checked(tmp_path, denied, inside, deny, message):
    out = tmp_path / "out"
    out.mkdir()
    for name, text in inside.items():
        if text is None:
            (out / name).mkdir()
        else:
            (out / name).write_text(text)
    if deny:
        denied.add(out / deny)
    if message is None:
        flow.check_out(out, ("hd", "monitor"))
    else:
        with pytest.raises(flow.FlowError) as error:
            flow.check_out(out, ("hd", "monitor"))
        assert str(error.value) == message.format(out=out)


def test_library_out_naming_a_file_fails_first(capsys, monkeypatch, tmp_path):
    monkeypatch.setattr(flow, "BUILD", tmp_path / "build")
    monkeypatch.setattr(flow, "scope_cells", lambda *args: pytest.fail("scope read before --out was checked"))
    taken = tmp_path / "taken"
    taken.write_text("a file\n")
    status, _, err = run(capsys, "library", "--out", str(taken))
    assert status == 1 and err.splitlines() == [f"pimro library: {taken}: exists and is not a folder"]
    (record,) = (tmp_path / "build" / "runs").glob("library-*/record.json")
    assert json.loads(record.read_text())["status"] == "failed"
