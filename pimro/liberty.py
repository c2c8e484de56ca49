import re
from pathlib import Path

import numpy as np

from .characterise import edge_scale, slowest
from .roles import RoleError, lef_macro

KIT_SUPPLIES = {"VGND": "primary_ground", "VNB": "pwell", "VPB": "nwell", "VPWR": "primary_power"}
WELL_OF = {"primary_ground": "pwell", "primary_power": "nwell"}


class LibertyError(Exception):
    pass


def number(value):
    return f"{value:.10f}" if abs(value) >= 1e-4 else f"{value:.6e}"


def index(values):
    return '"' + ", ".join(number(value) for value in values) + '"'


def values_block(array, indent):
    rows = [index(row) for row in np.atleast_2d(array)]
    separator = ", \\\n" + " " * (indent + 7)
    return f"values({separator.join(rows)});"


def lef_area(cell, lef):
    """Width times height from the cell's SIZE in a LEF file."""
    try:
        body, _ = lef_macro(cell, lef)
    except RoleError as error:
        raise LibertyError(str(error)) from None
    match = body and re.search(r"SIZE\s+([\d.]+)\s+BY\s+([\d.]+)", body)
    if not match:
        raise LibertyError(f"{lef}: no SIZE for MACRO {cell}")
    return float(match.group(1)) * float(match.group(2))


def state_key(state):
    return (state["related_pin"], state["pin"], state["timing_type"], state["when"])


def group_tables(group, tables_by_state, edge):
    """Slowest state at each point, for one output edge of a timing group."""
    chosen = []
    for state in group.states:
        key = (state.related_pin, state.pin, state.timing_type, state.when)
        if key not in tables_by_state:
            raise LibertyError(f"no tables for {state.related_pin}->{state.pin} {state.timing_type} "
                               f"when '{state.when}'")
        edges = tables_by_state[key]["tables"]
        if edge in edges:
            transition = edges[edge]["transition"]
            chosen.append((np.array(edges[edge]["delay"]), None if transition is None else np.array(transition)))
    if not chosen:
        return None
    delay, transition, _ = slowest(chosen)
    return delay, transition


def timing_group(group, tables_by_state, template, grid, indent=12):
    pad = " " * indent
    lines = [f"{pad}timing () {{"]
    blocks = {}
    for edge in ("rise", "fall"):
        picked = group_tables(group, tables_by_state, edge)
        if picked is None:
            continue
        blocks[f"cell_{edge}"] = picked[0]
        blocks[f"{edge}_transition"] = picked[1]
    if not blocks:
        raise LibertyError(f"timing group {group.related_pin}->{group.pin} {group.timing_sense} has no tables")
    for name in sorted(blocks):
        if blocks[name] is None:
            # A disabled output makes no edge of its own, because the net's next edge comes from whatever
            # drives it then. OpenSTA warns about a disable group without transitions, so a scalar zero is written.
            lines += [f'{pad}    {name} ("scalar") {{', f'{pad}        values("{number(0.0)}");', f"{pad}    }}"]
            continue
        lines += [
            f'{pad}    {name} ("{template}") {{',
            f"{pad}        index_1({index(grid['slews'])});",
            f"{pad}        index_2({index(grid['loads'])});",
            f"{pad}        {values_block(blocks[name], indent + 8)}",
            f"{pad}    }}",
        ]
    lines += [
        f'{pad}    related_pin : "{group.related_pin}";',
        f'{pad}    timing_sense : "{group.timing_sense}";',
        f'{pad}    timing_type : "{group.timing_type}";',
        f"{pad}}}",
    ]
    return lines


def driver_waveform(shape, slews):
    """The template and normalized_driver_waveform of SHAPE (time, share of the swing) at each slew index (ns):
    each row gives the times of the shares for a 20% to 80% transition of its slew."""
    template = f"driver_waveform_{len(slews)}x{len(shape)}"
    shares = [share for _, share in shape]
    times = np.array([[time * edge_scale(shape, slew) for time, _ in shape] for slew in slews])
    return [
        f'    lu_table_template ("{template}") {{',
        '        variable_1 : "input_net_transition";',
        '        variable_2 : "normalized_voltage";',
        f"        index_1({index(slews)});",
        f"        index_2({index(shares)});",
        "    }",
        f'    normalized_driver_waveform ("{template}") {{',
        f"        index_1({index(slews)});",
        f"        index_2({index(shares)});",
        f"        {values_block(times, 8)}",
        "    }",
    ]


def _head(name, corner, supplies, templates=(), max_transition=None, ramp=True):
    """Library attributes up to its first cell, with TEMPLATES after the operating conditions. A library with no
    table (MAX_TRANSITION None) declares no default_max_transition, and one whose TEMPLATES hold a driver
    waveform (RAMP false) does not say ramp."""
    vdd = corner.vdd
    lines = [
        f'library ("{name}") {{',
        '    technology("cmos");',
        '    delay_model : "table_lookup";',
        '    bus_naming_style : "%s[%d]";',
        '    time_unit : "1ns";',
        '    voltage_unit : "1V";',
        '    leakage_power_unit : "1nW";',
        '    current_unit : "1mA";',
        '    pulling_resistance_unit : "1kohm";',
        '    capacitive_load_unit(1.0000000000, "pf");',
        *([] if max_transition is None else [f"    default_max_transition : {number(max_transition)};"]),
        f'    default_operating_conditions : "{corner.name}";',
        f'    operating_conditions ("{corner.name}") {{',
        f"        voltage : {number(vdd)};",
        "        process : 1.0000000000;",
        f"        temperature : {number(corner.temp)};",
        '        tree_type : "balanced_tree";',
        "    }",
        *templates,
    ]
    for net, kind in supplies.items():
        lines.append(f'    voltage_map("{net}", {number(vdd if kind in ("primary_power", "nwell") else 0.0)});')
    lines += [
        *(['    driver_model : "ramp";'] if ramp else []),
        f"    nom_process : 1.0000000000;",
        f"    nom_temperature : {number(corner.temp)};",
        f"    nom_voltage : {number(vdd)};",
    ]
    for kind in ("input_threshold_pct", "output_threshold_pct"):
        for edge in ("fall", "rise"):
            lines.append(f"    {kind}_{edge} : 50.000000000;")
    lines.append("    slew_derate_from_library : 1.0000000000;")
    for edge in ("fall", "rise"):
        lines.append(f"    slew_lower_threshold_pct_{edge} : 20.000000000;")
        lines.append(f"    slew_upper_threshold_pct_{edge} : 80.000000000;")
    return lines


def _pg_pins(supplies):
    pin_of = {kind: pin for pin, kind in supplies.items()}
    lines = []
    for pg, kind in supplies.items():
        lines += [f'        pg_pin ("{pg}") {{', f'            pg_type : "{kind}";']
        if kind in WELL_OF and WELL_OF[kind] in pin_of:
            lines.append(f'            related_bias_pin : "{pin_of[WELL_OF[kind]]}";')
        elif kind not in WELL_OF:
            lines.append('            physical_connection : "device_layer";')
        lines += [f'            voltage_name : "{pg}";', "        }"]
    return lines


def write_generator(path, cell, corner, supplies, output, area, command, run):
    """One library holding a bias generator at one corner: its supplies and its analog output, with no function,
    timing or power, so that a ring netlist that places it can be linked."""
    supplies = dict(sorted(supplies))
    pin_of = {kind: pin for pin, kind in supplies.items()}
    missing = [kind for kind in ("primary_power", "primary_ground") if kind not in pin_of]
    if missing:
        raise LibertyError(f"{cell}: no {' or '.join(missing)} supply")
    lines = [f"/* Written by pimro ({command}, run {run}); the generator's level is judged by signoff's bench. */",
             *_head(f"{cell}__{corner.name}", corner, supplies),
             f'    cell ("{cell}") {{', f"        area : {number(area)};", *_pg_pins(supplies),
             f'        pin ("{output}") {{', '            direction : "output";',
             f'            related_ground_pin : "{pin_of["primary_ground"]}";',
             f'            related_power_pin : "{pin_of["primary_power"]}";', "        }", "    }", "}", ""]
    path = Path(path)
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text("\n".join(lines))
    return path


def write_liberty(path, cell, corner, recognition, groups, tables, area, command, analog=()):
    """One library holding one cell at one corner. ANALOG pins (VBN, VBP) are inputs with no timing."""
    grid = tables["grid"]
    template = f"delay_{len(grid['slews'])}x{len(grid['loads'])}"
    tables_by_state = {state_key(state): state for state in tables["states"]}
    supplies = dict(sorted((recognition.supplies or KIT_SUPPLIES).items()))
    pin_of = {kind: pin for pin, kind in supplies.items()}
    # A cell characterised with a shaped input edge declares it, so that a timer or signoff drives it the same way
    shape = tables.get("waveform")
    waveform = [] if shape is None else driver_waveform(shape, grid["slews"])
    lines = [f"/* Written by pimro from its own ngspice runs ({command}, run {tables['run']}). */",
             *_head(f"{cell}__{corner.name}", corner, supplies, [
                 f'    lu_table_template ("{template}") {{',
                 '        variable_1 : "input_net_transition";',
                 '        variable_2 : "total_output_net_capacitance";',
                 f"        index_1({index(grid['slews'])});",
                 f"        index_2({index(grid['loads'])});",
                 "    }",
                 *waveform,
             ], grid["slews"][-1], ramp=shape is None)]

    lines += [f'    cell ("{cell}") {{']
    leakage = tables["leakage"]
    if not leakage:
        raise LibertyError(f"{cell}: no leakage measured")
    for entry in leakage:
        lines += ["        leakage_power () {", f"            value : {number(entry['value'])};"]
        if entry["when"]:
            lines.append(f'            when : "{entry["when"]}";')
        lines.append("        }")
    lines += [f"        area : {number(area)};",
              f"        cell_leakage_power : {number(sum(e['value'] for e in leakage) / len(leakage))};"]
    lines += _pg_pins(supplies)
    related = [f'            related_ground_pin : "{pin_of["primary_ground"]}";',
               f'            related_power_pin : "{pin_of["primary_power"]}";']
    for pin in recognition.inputs:
        caps = tables["pin_capacitance"].get(pin)
        if caps is None:
            raise LibertyError(f"{cell}: no capacitance measured for input {pin}")
        lines += [
            f'        pin ("{pin}") {{',
            f"            capacitance : {number(max(caps['rise'], caps['fall']))};",
            '            direction : "input";',
            f"            fall_capacitance : {number(caps['fall'])};",
            f"            max_transition : {number(grid['slews'][-1])};",
            *related,
            f"            rise_capacitance : {number(caps['rise'])};",
            "        }",
        ]
    # A generator drives each bias pin, and no arc or capacitance is written for it.
    for pin in analog:
        lines += [f'        pin ("{pin}") {{', '            direction : "input";', *related, "        }"]
    for pin in recognition.outputs:
        lines.append(f'        pin ("{pin}") {{')
        if recognition.three_state.get(pin):
            caps = tables["output_capacitance"].get(pin)
            if caps is None:
                raise LibertyError(f"{cell}: no capacitance measured for three-state output {pin}")
            lines.append(f"            capacitance : {number(max(caps['rise'], caps['fall']))};")
        lines += [
            '            direction : "output";',
            f'            function : "{recognition.function[pin]}";',
            f"            max_capacitance : {number(grid['loads'][-1])};",
            *related,
        ]
        if recognition.three_state.get(pin):
            lines.append(f'            three_state : "{recognition.three_state[pin]}";')
        for group in groups:
            if group.pin == pin:
                lines += timing_group(group, tables_by_state, template, grid)
        lines.append("        }")
    lines += ["    }", "}", ""]
    path = Path(path)
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text("\n".join(lines))
    return path
