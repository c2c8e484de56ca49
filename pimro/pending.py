import re
from pathlib import Path

ROW = re.compile(r"^(\S+)\s{2,}(\S.*)$")

# Accuracy gates: the kit median, unseen points (signoff arcs), timed paths and ring prediction.
# None of them may stand on the pending list.
GATES = (
    re.compile(r"^[^:]+:reference(:|$)"),
    re.compile(r"^[^:]+:arcs(:|$)"),
    re.compile(r"^pimro:paths(:|$)"),
    re.compile(r"^pimro:ring_prediction(:|$)"),
)


class PendingError(Exception):
    pass


def read_pending(path):
    path = Path(path)
    if not path.is_file():
        raise PendingError(f"{path}: not found")
    rows = []
    for number, line in enumerate(path.read_text().splitlines(), 1):
        if not line.strip() or line.lstrip().startswith("#"):
            continue
        match = ROW.match(line)
        if not match:
            raise PendingError(f"{path}:{number}: a row is KEY, two or more spaces, then the reason")
        rows.append((number, match.group(1), match.group(2).strip()))
    return rows


def gate_rows(rows):
    return [(number, key, reason) for number, key, reason in rows if any(gate.match(key) for gate in GATES)]


def check(path):
    """Print the list; raise when an accuracy gate stands on it."""
    rows = read_pending(path)
    for _, key, reason in rows:
        print(f"{key:48s}  {reason}")
    print(f"{len(rows)} pending rows")
    gates = gate_rows(rows)
    if gates:
        named = "; ".join(f"line {number}: {key}" for number, key, _ in gates)
        raise PendingError(f"{path}: an accuracy gate stands on the pending list ({named})")
    return rows
