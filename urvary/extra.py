# -----------------------------------------------------------------------------
# extra.py: kit cells of a mapped design outside the fixed list
# -----------------------------------------------------------------------------

import itertools
import re
from pathlib import Path

from . import kit, measure, nominal, spice, sta


class ExtraError(RuntimeError):
    pass


SUPPLIES = {"VPWR": "primary_power", "VGND": "primary_ground",
            "VPB": "nwell", "VNB": "pwell"}
STORAGE = re.compile(r"\b(?:ff|latch|ff_bank|latch_bank|statetable)\s*\(")


# ------------------------------------------------------------- kit views ---


def spice_folder(kit_name: str = kit.KIT) -> Path:
    return kit.kit_dir(kit_name) / "libs.ref" / kit.LIBRARY / "spice"


def kit_netlist(cell_name: str, kit_name: str = kit.KIT) -> Path:
    """The kit SPICE file that holds the cell's .subckt."""
    folder = spice_folder(kit_name)
    pattern = re.compile(rf"^\.subckt\s+{re.escape(cell_name)}\s", re.M | re.I)
    for path in sorted(folder.glob("*.spice")):
        if pattern.search(path.read_text(errors="replace")):
            return path
    raise ExtraError(f"cell {cell_name} has no kit netlist in {folder}")


def subckt_ports(cell_name: str, kit_name: str = kit.KIT) -> list[str]:
    return measure.subckt_ports(kit_netlist(cell_name, kit_name), cell_name)


def kit_pins(cell_name: str, kit_name: str = kit.KIT) -> dict | None:
    """Signal pins of the cell in the kit Liberty, or None where it has no cell group.

    Only pin names, directions, function and three_state strings and the
    presence of storage groups are read. No number is taken.
    """
    text = kit.liberty_path(kit.HEADER_CORNER, kit_name).read_text()
    start = text.find(f'cell ("{cell_name}")')
    if start < 0:
        return None
    opening = text.index("{", start)
    body = text[opening:sta._group_end(text, opening)]

    pins = []
    for match in re.finditer(r'\bpin\s*\(\s*"?(\w+)"?\s*\)\s*\{', body):
        end = sta._group_end(body, match.end() - 1)
        flat = sta._flatten(body[match.end():end - 1])
        direction = re.search(r'\bdirection\s*:\s*"?(\w+)"?\s*;', flat)
        function = re.search(r'\bfunction\s*:\s*"([^"]*)"\s*;', flat)
        three_state = re.search(r'\bthree_state\s*:\s*"([^"]*)"\s*;', flat)
        pins.append({"name": match.group(1),
                     "direction": direction.group(1) if direction else None,
                     "function": function.group(1) if function else None,
                     "three_state": three_state.group(1) if three_state else None})
    return {"pins": pins, "storage": bool(STORAGE.search(body))}


# -------------------------------------------------------------- functions ---

TOKEN = re.compile(r"\s*(?:([A-Za-z_]\w*)|([01])|(.))")


def parse_function(text: str):
    """A Liberty function as a nested tuple.

    Operators by rank: ! and postfix ' (not), & * and blank (and), ^ (xor),
    | and + (or).
    """
    tokens = []
    for match in TOKEN.finditer(text.strip()):
        name, constant, symbol = match.groups()
        if name:
            tokens.append(("pin", name))
        elif constant:
            tokens.append(("const", int(constant)))
        elif symbol and symbol in "!'&*^|+()":
            tokens.append(("op", symbol))
        elif symbol:
            raise ExtraError(f"function {text!r}: unknown symbol {symbol!r}")
    if not tokens:
        raise ExtraError("empty function")
    position = 0

    def peek():
        return tokens[position] if position < len(tokens) else ("end", None)

    def take():
        nonlocal position
        position += 1
        return tokens[position - 1]

    def either():
        node = exclusive()
        while peek() in (("op", "|"), ("op", "+")):
            take()
            node = ("or", node, exclusive())
        return node

    def exclusive():
        node = both()
        while peek() == ("op", "^"):
            take()
            node = ("xor", node, both())
        return node

    def both():
        node = negated()
        while True:
            if peek() in (("op", "&"), ("op", "*")):
                take()
            elif not (peek()[0] in ("pin", "const") or peek() in (("op", "!"), ("op", "("))):
                return node
            node = ("and", node, negated())

    def negated():
        if peek() == ("op", "!"):
            take()
            return ("not", negated())
        node = atom()
        while peek() == ("op", "'"):
            take()
            node = ("not", node)
        return node

    def atom():
        kind, value = peek()
        if kind == "end":
            raise ExtraError(f"function {text!r}: ends where an operand is expected")
        take()
        if kind in ("pin", "const"):
            return (kind, value)
        if (kind, value) == ("op", "("):
            node = either()
            if peek() != ("op", ")"):
                raise ExtraError(f"function {text!r}: unbalanced parentheses")
            take()
            return node
        raise ExtraError(f"function {text!r}: operand expected at {value!r}")

    tree = either()
    if position != len(tokens):
        raise ExtraError(f"function {text!r}: unexpected {tokens[position][1]!r}")
    return tree


def evaluate(tree, levels: dict) -> int:
    kind = tree[0]
    if kind == "pin":
        if tree[1] not in levels:
            raise ExtraError(f"function names pin {tree[1]}, which has no level")
        return int(levels[tree[1]])
    if kind == "const":
        return tree[1]
    if kind == "not":
        return 1 - evaluate(tree[1], levels)
    left, right = evaluate(tree[1], levels), evaluate(tree[2], levels)
    return {"and": left & right, "or": left | right, "xor": left ^ right}[kind]


def side_levels(function: str, inputs, pin: str) -> tuple[dict, str]:
    """Levels of the other inputs under which pin switches the output, and the sense there.

    The other inputs are counted up in binary in the order given, the first
    input most significant, and the first state that lets pin switch the
    output is taken. It is not searched for the slowest state.
    """
    tree = parse_function(function)
    others = [name for name in inputs if name != pin]
    for state in itertools.product((0, 1), repeat=len(others)):
        levels = dict(zip(others, state))
        low, high = evaluate(tree, {**levels, pin: 0}), evaluate(tree, {**levels, pin: 1})
        if low != high:
            return levels, "positive_unate" if high else "negative_unate"
    raise ExtraError(f"function {function!r}: no side state lets {pin} switch the output")


def timing_sense(function: str, inputs, pin: str) -> str:
    """positive_unate, negative_unate or non_unate over every state of the other inputs."""
    tree = parse_function(function)
    others = [name for name in inputs if name != pin]
    senses = set()
    for state in itertools.product((0, 1), repeat=len(others)):
        levels = dict(zip(others, state))
        low, high = evaluate(tree, {**levels, pin: 0}), evaluate(tree, {**levels, pin: 1})
        if low != high:
            senses.add("positive_unate" if high else "negative_unate")
    if not senses:
        raise ExtraError(f"function {function!r} does not depend on {pin}")
    return senses.pop() if len(senses) == 1 else "non_unate"


POSITIVE = (("rise", "rise"), ("fall", "fall"))


def gate_cell(name: str, inputs, output: str, function: str) -> measure.Cell:
    """A gate.sp cell whose arcs and side levels follow from its function."""
    inputs = tuple(inputs)
    for pin in parse_pins(function):
        if pin not in inputs:
            raise ExtraError(f"{name}: function {function!r} names {pin}, not an input")
    arcs, sides = [], []
    for pin in inputs:
        levels, measured = side_levels(function, inputs, pin)
        cause = POSITIVE if measured == "positive_unate" else measure.NEGATIVE
        arcs.append(measure.Arc(pin, "combinational", timing_sense(function, inputs, pin),
                                measure.TABLES, cause))
        sides.append((pin, levels))
    return measure.Cell(name=name, template="gate.sp", storage=None, clock=None,
                        inputs=inputs, output=output, function=function, arcs=tuple(arcs),
                        cap_state=tuple(sides), sides=tuple(sides))


def parse_pins(function: str) -> list[str]:
    names = []

    def walk(tree):
        if tree[0] == "pin" and tree[1] not in names:
            names.append(tree[1])
        for child in tree[1:]:
            if isinstance(child, tuple):
                walk(child)
    walk(parse_function(function))
    return names


# --------------------------------------------------------- classification ---


def classify(cell_name: str, kit_name: str = kit.KIT) -> tuple[str, object]:
    """The kind of a kit cell outside the fixed list and what urvary needs to write it.

    ("gate", views) for a combinational cell, one Cell per output, a
    three-state output among them timed with its driver on; ("input", Cell)
    for a cell with inputs and no output; ("plain", pins record) for one with
    no arcs. Anything else stops with one line naming the cell.
    """
    ports = subckt_ports(cell_name, kit_name)
    view = kit_pins(cell_name, kit_name)
    signals = [port for port in ports if port not in SUPPLIES]

    # tap and fill cells have no Liberty group and only supply ports
    if view is None:
        if signals:
            raise ExtraError(f"cell {cell_name} has signal ports {', '.join(signals)} but "
                             "no cell group in the kit Liberty")
        return "plain", {"cell": cell_name, "ports": ports, "pins": []}

    if view["storage"]:
        raise ExtraError(f"cell {cell_name} is sequential and outside urvary's cells "
                         f"({', '.join(measure.SEQUENTIAL)})")
    inputs = [pin["name"] for pin in view["pins"] if pin["direction"] == "input"]
    outputs = [pin for pin in view["pins"] if pin["direction"] == "output"]
    unknown = [pin["name"] for pin in view["pins"] if pin["direction"] not in ("input", "output")]
    if unknown:
        raise ExtraError(f"cell {cell_name}: pin {unknown[0]} is neither input nor output")
    if set(signals) != {pin["name"] for pin in view["pins"]}:
        raise ExtraError(f"cell {cell_name}: kit netlist ports {', '.join(signals)} differ "
                         "from its Liberty pins")

    if not inputs:
        for pin in outputs:
            if pin["function"] not in ("0", "1"):
                raise ExtraError(f"cell {cell_name}: output {pin['name']} has no input and "
                                 f"function {pin['function']!r}, not a constant")
        return "plain", {"cell": cell_name, "ports": ports,
                         "pins": [{"name": pin["name"], "direction": "output",
                                   "function": pin["function"]} for pin in outputs]}
    if not outputs:
        return "input", input_cell(cell_name, inputs)
    for pin in outputs:
        if not pin["function"]:
            raise ExtraError(f"cell {cell_name}: output {pin['name']} has no function")
    enabled = [pin for pin in outputs if pin["three_state"]]
    if enabled and len(outputs) > 1:
        raise ExtraError(f"cell {cell_name} has a three-state output among {len(outputs)} "
                         "outputs; only a three-state cell with one output is handled")
    if enabled:
        pin = enabled[0]
        return "gate", (three_state_cell(cell_name, inputs, pin["name"], pin["function"],
                                         pin["three_state"]),)
    return "gate", tuple(gate_cell(cell_name, inputs, pin["name"], pin["function"])
                         for pin in outputs)


def enable_levels(name: str, controls, three_state: str, driving: bool) -> dict:
    """First levels of the control pins at which the output drives, or floats."""
    tree = parse_function(three_state)
    for state in itertools.product((0, 1), repeat=len(controls)):
        levels = dict(zip(controls, state))
        if evaluate(tree, levels) == (0 if driving else 1):
            return levels
    raise ExtraError(f"{name}: three_state {three_state!r} is never "
                     f"{'false' if driving else 'true'}")


def three_state_cell(name: str, inputs, output: str, function: str,
                     three_state: str) -> measure.Cell:
    """A gate.sp cell of a three-state output, its data inputs timed with the driver on.

    The control pins (those of the three_state expression) get no arc of
    their own here: the enable and disable arcs are not characterised.
    """
    inputs = tuple(inputs)
    controls = parse_pins(three_state)
    data = tuple(pin for pin in inputs if pin not in controls)
    for pin in controls:
        if pin not in inputs:
            raise ExtraError(f"{name}: three_state {three_state!r} names {pin}, not an input")
    shared = [pin for pin in parse_pins(function) if pin in controls]
    if shared:
        raise ExtraError(f"{name}: {shared[0]} is in both the function and the three_state "
                         "expression")
    on = enable_levels(name, controls, three_state, driving=True)
    view = gate_cell(name, data, output, function)
    sides = tuple((pin, {**levels, **on}) for pin, levels in view.sides)
    held = {pin: 0 for pin in data}
    caps = sides + tuple((pin, {**held, **{other: level for other, level in on.items()
                                           if other != pin}}) for pin in controls)
    return measure.dataclasses.replace(view, inputs=inputs, sides=sides, cap_state=caps)


def off_cell(view: measure.Cell, three_state: str) -> measure.Cell:
    """The cell of a pin_cap.sp run that charges a three-state output with the driver off."""
    controls = parse_pins(three_state)
    off = enable_levels(view.name, controls, three_state, driving=False)
    levels = {**{pin: 0 for pin in view.inputs if pin not in controls}, **off}
    return measure.Cell(name=view.name, template="pin_cap.sp", storage=None, clock=None,
                        inputs=view.inputs + (view.output,), output="", arcs=(),
                        cap_state=((view.output, levels),))


def input_cell(name: str, inputs) -> measure.Cell:
    """A cell with inputs and no output, for its capacitance deck only."""
    inputs = tuple(inputs)
    states = tuple((pin, {other: 0 for other in inputs if other != pin}) for pin in inputs)
    return measure.Cell(name=name, template="pin_cap.sp", storage=None, clock=None,
                        inputs=inputs, output="", arcs=(), cap_state=states)


# ---------------------------------------------------------- written files ---


def plain_record(record: dict, corner: str, vdd: float, temp: float, run: dict) -> dict:
    """Nominal record of a cell without arcs, in the form liberty writes."""
    cell_name = record["cell"]
    pg_pins = [{"name": port, "pg_type": SUPPLIES[port]} for port in record["ports"]
               if port in SUPPLIES]
    return {"cell": cell_name, "corner": corner, "vdd": vdd, "temp": temp,
            "area": kit.cell_area(cell_name), "footprint": re.sub(r"_\d+$", "", cell_name),
            "storage": None, "pins": record["pins"], "pg_pins": pg_pins, "arcs": [],
            "run": run}


def capacitances(cell_def: measure.Cell, corner: str, vdd: float, temp: float, build: Path,
                 netlist: Path, title: str) -> dict:
    """Rise and fall capacitance of each slotted pin of cell_def, from pin_cap.sp."""
    header = kit.load_header(build)
    netlist = kit.step_file(netlist, "extract")
    conditions = measure.Conditions.from_header(header, corner, vdd, temp,
                                                build / "kit" / "models_tt.spice",
                                                nominal.NOMINAL_STEP)
    before = measure.EXTRA.get(cell_def.name)
    measure.EXTRA[cell_def.name] = cell_def
    try:
        deck, _ = measure.cap_deck(cell_def.name, netlist, conditions, nominal.CAP_SLEW, title)
        return measure.read_caps(spice.run_deck(deck, build), cell_def.name, conditions)
    finally:
        if before is None:
            measure.EXTRA.pop(cell_def.name, None)
        else:
            measure.EXTRA[cell_def.name] = before


def input_record(cell_name: str, corner: str, vdd: float, temp: float, build: Path,
                 run: dict, netlist: Path) -> dict:
    """Nominal record of a cell with inputs only, its capacitances from pin_cap.sp."""
    cell_def = measure.cell(cell_name)
    caps = capacitances(cell_def, corner, vdd, temp, build, netlist,
                        f"{cell_name} pin capacitance {corner}")
    ports = subckt_ports(cell_name)
    return {"cell": cell_name, "corner": corner, "vdd": vdd, "temp": temp,
            "area": kit.cell_area(cell_name), "footprint": cell_def.footprint,
            "storage": None,
            "pins": [{"name": pin, "direction": "input", **caps[pin]} for pin in cell_def.inputs],
            "pg_pins": [{"name": port, "pg_type": SUPPLIES[port]} for port in ports
                        if port in SUPPLIES],
            "arcs": [], "run": run}


def output_indices(cell_name: str, kit_name: str = kit.KIT) -> dict:
    """Index values of the kit's delay tables, keyed by output and then related pin."""
    text = kit.liberty_path(kit.HEADER_CORNER, kit_name).read_text()
    start = text.find(f'cell ("{cell_name}")')
    if start < 0:
        raise ExtraError(f"no cell {cell_name} in the {kit.HEADER_CORNER} Liberty")
    opening = text.index("{", start)
    body = text[opening:sta._group_end(text, opening)]

    indices: dict = {}
    for match in re.finditer(r'\bpin\s*\(\s*"?(\w+)"?\s*\)\s*\{', body):
        group = body[match.end():sta._group_end(body, match.end() - 1)]
        for timing in re.finditer(r'timing \(\) \{(.*?)timing_type : "(\w+)";', group, re.S):
            related = re.search(r'related_pin : "(\w+)";', timing.group(1))
            table = re.search(r'cell_(?:rise|fall) \("\w+"\) \{\s*index_1\("([^"]*)"\);\s*'
                              r'index_2\("([^"]*)"\);', timing.group(1))
            if related and table:
                indices.setdefault(match.group(1), {})[related.group(1)] = (
                    kit._numbers(table.group(1)), kit._numbers(table.group(2)))
    return indices


def characterise(views, corner: str, vdd: float, temp: float, build: Path, run: dict,
                 netlist: Path) -> dict:
    """Nominal record of a gate, each output timed in a run of its own.

    The input capacitances are those of the first output's run, whose side
    levels follow that output's function.
    """
    indices = output_indices(views[0].name) if len(views) > 1 else {}
    for view in views:
        if len(views) > 1 and view.output not in indices:
            raise ExtraError(f"{view.name}: output {view.output} has no delay tables in the "
                             "kit Liberty")

    merged = None
    for view in views:
        measure.EXTRA[view.name] = view
        result = nominal.characterise(view.name, corner, vdd, temp, build, run, netlist,
                                      indices.get(view.output))
        for entry in result["refinement"]:
            entry["pin"] = view.output
        if merged is None:
            merged = result
            continue
        merged["arcs"] += result["arcs"]
        merged["pins"] += [pin for pin in result["pins"] if pin["direction"] == "output"]
        merged["refinement"] += result["refinement"]
        merged["leads"] = max(merged["leads"], result["leads"], key=lambda lead: lead["ratio"])
    measure.EXTRA[views[0].name] = views[0]

    # three-state output charged with the driver off
    for view in views:
        three_state = next(pin["three_state"] for pin in kit_pins(view.name)["pins"]
                           if pin["name"] == view.output)
        if not three_state:
            continue
        caps = capacitances(off_cell(view, three_state), corner, vdd, temp, build, netlist,
                            f"{view.name} {view.output} capacitance, driver off, {corner}")
        output = next(pin for pin in merged["pins"] if pin["name"] == view.output)
        output.update(three_state=three_state, **caps[view.output])
    return merged


def design_arcs(cells: dict) -> dict:
    """Delay arcs of generated gates in the form of sta.ARCS, every output's in turn."""
    return {name: tuple((arc.related_pin, view.output, ("rise", "fall"))
                        for view in views for arc in view.arcs)
            for name, views in cells.items()}


def tie_outputs(records: dict) -> dict:
    """Output pins of each cell without arcs; empty for tap, fill, decap and diode cells."""
    return {name: tuple(pin["name"] for pin in record["pins"] if pin["direction"] == "output")
            for name, record in records.items()}
