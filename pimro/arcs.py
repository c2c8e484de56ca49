import itertools
import json
from dataclasses import asdict, dataclass, replace
from pathlib import Path

from pimro.logic import StaticPath, when_string

EDGES = {
    "positive_unate": (("rise", "rise"), ("fall", "fall")),
    "negative_unate": (("rise", "fall"), ("fall", "rise")),
}
SENSE = {"rise": "positive_unate", "fall": "negative_unate"}


class ArcError(Exception):
    pass


@dataclass(frozen=True)
class ArcState:
    cell: str
    related_pin: str
    pin: str
    timing_type: str
    timing_sense: str
    side: tuple[tuple[str, int], ...]
    when: str
    edges: tuple[tuple[str, str], ...]


@dataclass
class TimingGroup:
    related_pin: str
    pin: str
    timing_type: str
    timing_sense: str
    states: list[ArcState]


def side_levels(state):
    return dict(state.side)


def enumerate_arcs(recognition):
    inputs, states = recognition.inputs, []
    for pin in recognition.outputs:
        truth = recognition.truth[pin]
        for related in inputs:
            others = [name for name in inputs if name != related]
            for levels in itertools.product((0, 1), repeat=len(others)):
                side = tuple(zip(others, levels))
                low, high = (truth[_vector(inputs, dict(side) | {related: bit})] for bit in (0, 1))
                if "X" in (low, high):
                    raise ArcError(f"{recognition.cell}: {pin} is X with {related} at {low}/{high} and "
                                   f"{when_string(side) or 'no side inputs'}, arcs need a decided output")
                if low == high:
                    continue
                state = ArcState(recognition.cell, related, pin, "combinational", "", side, when_string(side), ())
                if "Z" not in (low, high):
                    sense = "positive_unate" if high == "1" else "negative_unate"
                    states.append(replace(state, timing_sense=sense, edges=EDGES[sense]))
                    continue
                driven = high if low == "Z" else low
                enabling = "rise" if low == "Z" else "fall"
                disabling = "fall" if enabling == "rise" else "rise"
                states.append(replace(state, timing_type="three_state_enable", timing_sense=SENSE[enabling],
                                      edges=((enabling, "rise" if driven == "1" else "fall"),)))
                states.append(replace(state, timing_type="three_state_disable", timing_sense=SENSE[disabling],
                                      edges=((disabling, "fall" if driven == "1" else "rise"),)))
    return states


def _vector(inputs, levels):
    return tuple(levels[name] for name in inputs)


def group_states(states):
    groups = {}
    for state in states:
        key = (state.related_pin, state.pin, state.timing_type, state.timing_sense)
        groups.setdefault(key, TimingGroup(*key, []))
        groups[key].states.append(state)
    return list(groups.values())


# ARC LIST FILES

def write_arcs_json(path, recognition, states):
    header = asdict(recognition)
    header["truth"] = {pin: {"".join(map(str, vector)): level for vector, level in table.items()}
                       for pin, table in recognition.truth.items()}
    header["static"] = {"".join(map(str, vector)): asdict(path) for vector, path in recognition.static.items()}
    document = {"recognition": header, "arcs": [asdict(state) for state in states]}
    Path(path).write_text(json.dumps(document, indent=1) + "\n")


def read_arcs_json(path):
    try:
        document = json.loads(Path(path).read_text())
        header = document["recognition"]
        header["truth"] = {pin: {tuple(int(bit) for bit in key): level for key, level in table.items()}
                           for pin, table in header["truth"].items()}
        header["swept"] = [tuple(vector) for vector in header.get("swept", [])]
        header["static"] = {tuple(int(bit) for bit in key): StaticPath(
            tuple(item["devices"]), item["power"], item["ground"], item["amps"],
            tuple(tuple(pair) for pair in item["volts"])) for key, item in header.get("static", {}).items()}
        states = [ArcState(**(entry | {"side": tuple(tuple(pair) for pair in entry["side"]),
                                       "edges": tuple(tuple(pair) for pair in entry["edges"])}))
                  for entry in document["arcs"]]
    except (OSError, ValueError, KeyError, TypeError, AttributeError) as error:
        raise ArcError(f"{path}: cannot read arc list ({error})") from None
    return header, states
