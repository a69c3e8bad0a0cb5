# -----------------------------------------------------------------------------
# measure.py: cell arcs, deck building and measurement names
# -----------------------------------------------------------------------------

import dataclasses
import math
import re
from dataclasses import dataclass
from importlib import resources
from pathlib import Path

from .kit import StepError
from .spice import Deck, Result, SpiceError

# ----------------------------------------------------------- cell library ---

OUTPUT = "Q"
TABLES = ("cell_rise", "cell_fall", "rise_transition", "fall_transition")
SHORT = {"cell_rise": "cr", "cell_fall": "cf", "rise_transition": "tr", "fall_transition": "tf"}
EDGE = {"cell_rise": "rise", "rise_transition": "rise",
        "cell_fall": "fall", "fall_transition": "fall"}


@dataclass(frozen=True)
class Arc:
    related_pin: str
    timing_type: str
    timing_sense: str
    tables: tuple[str, ...]
    # input edge that causes each output edge
    cause: tuple[tuple[str, str], ...]

    def input_edge(self, table: str) -> str:
        return dict(self.cause)[EDGE[table]]


@dataclass(frozen=True)
class Cell:
    name: str
    template: str
    storage: dict
    clock: str
    inputs: tuple[str, ...]
    arcs: tuple[Arc, ...]
    # levels of the other inputs while one input's capacitance is taken
    cap_state: tuple[tuple[str, dict], ...]
    output: str = OUTPUT
    function: str | None = None
    # levels of the other inputs while one input's arc is timed
    sides: tuple[tuple[str, dict], ...] = ()

    def arc(self, related_pin: str) -> Arc:
        for arc in self.arcs:
            if arc.related_pin == related_pin:
                return arc
        raise KeyError(f"{self.name} has no arc from {related_pin}")

    @property
    def footprint(self) -> str:
        return re.sub(r"_\d+$", "", self.name)


CELLS = {
    "sky130_fd_sc_hd__dfrtp_4": Cell(
        name="sky130_fd_sc_hd__dfrtp_4",
        template="flop_reset.sp",
        storage={"kind": "ff", "names": ["IQ", "IQ_N"], "clocked_on": "CLK",
                 "next_state": "D", "clear": "!RESET_B"},
        clock="CLK",
        inputs=("CLK", "D", "RESET_B"),
        arcs=(
            Arc("CLK", "rising_edge", "non_unate", TABLES,
                (("rise", "rise"), ("fall", "rise"))),
            Arc("RESET_B", "clear", "positive_unate", ("cell_fall", "fall_transition"),
                (("fall", "fall"),)),
        ),
        cap_state=(("CLK", {"D": 0, "RESET_B": 1}),
                   ("D", {"CLK": 0, "RESET_B": 1}),
                   ("RESET_B", {"CLK": 0, "D": 0})),
    ),
    "sky130_fd_sc_hd__dlxtp_1": Cell(
        name="sky130_fd_sc_hd__dlxtp_1",
        template="latch.sp",
        storage={"kind": "latch", "names": ["IQ", "IQ_N"], "enable": "GATE", "data_in": "D"},
        clock="GATE",
        inputs=("D", "GATE"),
        arcs=(
            Arc("GATE", "rising_edge", "non_unate", TABLES,
                (("rise", "rise"), ("fall", "rise"))),
            Arc("D", "combinational", "positive_unate", TABLES,
                (("rise", "rise"), ("fall", "fall"))),
        ),
        cap_state=(("D", {"GATE": 0}), ("GATE", {"D": 0})),
    ),
}


# Each side input is held at its non-controlling level, the only state in
# which the arc switches the output.
NEGATIVE = (("rise", "fall"), ("fall", "rise"))

CELLS.update({
    "sky130_fd_sc_hd__inv_1": Cell(
        name="sky130_fd_sc_hd__inv_1", template="gate.sp", storage=None, clock=None,
        inputs=("A",), output="Y", function="!A",
        arcs=(Arc("A", "combinational", "negative_unate", TABLES, NEGATIVE),),
        cap_state=(("A", {}),), sides=(("A", {}),),
    ),
    "sky130_fd_sc_hd__nand2_1": Cell(
        name="sky130_fd_sc_hd__nand2_1", template="gate.sp", storage=None, clock=None,
        inputs=("A", "B"), output="Y", function="!(A&B)",
        arcs=(Arc("A", "combinational", "negative_unate", TABLES, NEGATIVE),
              Arc("B", "combinational", "negative_unate", TABLES, NEGATIVE)),
        cap_state=(("A", {"B": 1}), ("B", {"A": 1})),
        sides=(("A", {"B": 1}), ("B", {"A": 1})),
    ),
    "sky130_fd_sc_hd__nor2_1": Cell(
        name="sky130_fd_sc_hd__nor2_1", template="gate.sp", storage=None, clock=None,
        inputs=("A", "B"), output="Y", function="!(A|B)",
        arcs=(Arc("A", "combinational", "negative_unate", TABLES, NEGATIVE),
              Arc("B", "combinational", "negative_unate", TABLES, NEGATIVE)),
        cap_state=(("A", {"B": 0}), ("B", {"A": 0})),
        sides=(("A", {"B": 0}), ("B", {"A": 0})),
    ),
})

SEQUENTIAL    = ("sky130_fd_sc_hd__dfrtp_4", "sky130_fd_sc_hd__dlxtp_1")
COMBINATIONAL = ("sky130_fd_sc_hd__inv_1", "sky130_fd_sc_hd__nand2_1",
                 "sky130_fd_sc_hd__nor2_1")


class CellError(KeyError):
    """A cell name that urvary has no arcs for."""

    def __str__(self) -> str:
        return self.args[0]


def check_cells(names) -> None:
    unknown = [name for name in names if name not in CELLS]
    if unknown:
        raise CellError(f"unknown cell {', '.join(unknown)}; urvary knows "
                        f"{', '.join(CELLS)}")


# Gates of a mapped design outside the fixed list, defined at run time from
# their kit function. They get nominal tables for the operating points only.
EXTRA: dict[str, Cell] = {}


def cell(name: str) -> Cell:
    if name in EXTRA:
        return EXTRA[name]
    check_cells([name])
    return CELLS[name]


# ------------------------------------------------------------- conditions ---

DATA_LEAD  = 0.4e-9    # s, data settled before a measured edge at 1.8 V
RESET_LEAD = 0.6e-9    # s, reset released before the first edge at 1.8 V


@dataclass(frozen=True)
class Conditions:
    """Everything about a corner that a deck needs."""
    corner: str
    vdd: float
    temp: float
    models: Path
    ramp_fraction: float      # share of the full ramp between the slew thresholds
    slew_derate: float
    input_pct: float
    output_pct: float
    lower_pct: float
    upper_pct: float
    step: float               # transient step, s
    fast: float = 20e-12      # full ramp of inputs that are not swept, s
    seed: int | None = None
    data_lead: float = DATA_LEAD
    reset_lead: float = RESET_LEAD

    @classmethod
    def from_header(cls, header: dict, corner: str, vdd: float, temp: float,
                    models: Path, step: float, seed: int | None = None) -> "Conditions":
        from .kit import ramp_fraction
        return cls(corner=corner, vdd=vdd, temp=temp, models=Path(models).resolve(),
                   ramp_fraction=ramp_fraction(header),
                   slew_derate=header["slew_derate_from_library"],
                   input_pct=header["input_threshold_pct_rise"],
                   output_pct=header["output_threshold_pct_rise"],
                   lower_pct=header["slew_lower_threshold_pct_rise"],
                   upper_pct=header["slew_upper_threshold_pct_rise"],
                   step=step, seed=seed)

    def full_ramp(self, slew_ns: float) -> float:
        """Full 0 to 100 % ramp, s, for a Liberty slew in ns."""
        return slew_ns * 1e-9 * self.slew_derate / self.ramp_fraction

    def level(self, pct: float) -> float:
        return self.vdd * pct / 100.0


def apply_leads(conditions: Conditions, nominal: dict) -> Conditions:
    """Conditions with the stimulus leads that urvary nominal took for the cell."""
    leads = nominal.get("leads")
    if not isinstance(leads, dict) or not {"data_s", "reset_s"} <= leads.keys():
        cell_name, corner = nominal.get("cell", "the cell"), nominal.get("corner", "the corner")
        raise StepError(f"nominal record of {cell_name} at {corner} holds no stimulus leads: "
                        f"run urvary nominal --corner {corner} {cell_name} again")
    return dataclasses.replace(conditions, data_lead=leads["data_s"],
                               reset_lead=leads["reset_s"])


@dataclass(frozen=True)
class Point:
    """One transient: an arc at one input slew and load."""
    arc: str           # related pin
    slew: float        # ns, Liberty units
    load: float        # pF
    window: float      # s, time allowed for the output after the input ramp ends
    step: float = 0.0  # s, largest time step; 0 takes the conditions' step


# ----------------------------------------------------------------- ports ---


def subckt_ports(netlist: Path, cell_name: str) -> list[str]:
    text = Path(netlist).read_text()
    match = re.search(rf"^\.subckt\s+{re.escape(cell_name)}\s+(.*)$", text, re.M | re.I)
    if not match:
        raise SpiceError(f"{netlist} has no .subckt {cell_name}")
    return match.group(1).split()


def port_nodes(ports: list[str]) -> str:
    supply = {"VGND": "vgnd", "VNB": "vgnd", "VPB": "vpwr", "VPWR": "vpwr"}
    return " ".join(supply.get(port, port.lower()) for port in ports)


def _template(name: str) -> str:
    return resources.files("urvary").joinpath("decks", name).read_text()


def _fill(text: str, fields: dict) -> str:
    for key, value in fields.items():
        text = text.replace(f"@{key}@", str(value))
    left = re.findall(r"@[A-Z]+@", text)
    if left:
        raise SpiceError(f"deck template field left unfilled: {left[0]}")
    return text


# ------------------------------------------------------------ arc timing ---


def _times(cell_def: Cell, point: Point, conditions: Conditions) -> tuple:
    """Deck parameters, state checks and stop time of one point."""
    ramp = conditions.full_ramp(point.slew)
    fast = conditions.fast
    window = point.window
    far = 1.0           # events past the stop time
    release = 0.2e-9    # tinit of the templates
    setup = conditions.data_lead

    # The latch D arc reopens its gate one data lead before the first edge, so
    # the reset lead is kept past the data lead and the gate's closing ramp.
    first = release + max(conditions.reset_lead, setup + fast)

    # At 1.0 V a data fall 0.1 ns after the closing edge moved the next
    # clock-to-Q by 2 %, so the hold grows with the lead (0.1 ns at 1.8 V).
    hold = setup / 4

    # clocked arcs: Q rises on the first edge and falls on the second
    if point.arc == cell_def.clock:
        edge_1 = first + ramp
        closing = edge_1 + ramp + window
        data_fall = closing + ramp + hold
        edge_2 = data_fall + fast + setup
        stop = edge_2 + ramp + window
        checks = [("s1", edge_1, 0), ("s2", edge_2, 1)]
        node = point.arc.lower()
        edges = {"rise": (node, "rise", edge_1 - 1e-12, "rise"),
                 "fall": (node, "rise", edge_2 - 1e-12, "fall")}

    if cell_def.template == "gate.sp":
        return _gate_times(cell_def, point, conditions, release, far)

    if cell_def.template == "flop_reset.sp" and point.arc == "CLK":
        params = {"trc": ramp, "tc1": edge_1, "tcf": closing, "tc2": edge_2, "trr": fast,
                  "trst": far, "td1": edge_1 - setup, "td2": data_fall}
    elif cell_def.template == "flop_reset.sp" and point.arc == "RESET_B":
        # The clear arc has no `when`, so it must hold in both clock states.
        # Under a slow RESET_B edge Q falls much more slowly with CLK low, and
        # CLK high is never slower by more than the direct-SPICE bound (flow
        # document, section 3), so CLK returns low once Q is set, and RESET_B
        # falls one data lead after that edge.
        tc1 = first
        tcf = tc1 + fast + window
        trst = tcf + fast + setup
        stop = trst + ramp + window
        params = {"trc": fast, "tc1": tc1, "tcf": tcf, "tc2": 0.9, "trr": ramp,
                  "trst": trst, "td1": tc1 - setup, "td2": 0.85}
        checks = [("s1", trst, 1)]
        edges = {"fall": ("reset_b", "fall", trst - 1e-12, "fall")}
    elif cell_def.template == "latch.sp" and point.arc == "GATE":
        params = {"trg": ramp, "tg1": edge_1, "tgf": closing, "tg2": edge_2, "tgf2": far,
                  "trd": fast, "td1": edge_1 - setup, "td2": data_fall}
    elif cell_def.template == "latch.sp" and point.arc == "D":
        td1 = first
        td2 = td1 + ramp + window
        stop = td2 + ramp + window
        params = {"trg": fast, "tg1": td1 - setup, "tgf": 0.8, "tg2": 0.9, "tgf2": 0.95,
                  "trd": ramp, "td1": td1, "td2": td2}
        checks = [("s1", td1, 0), ("s2", td2, 1)]
        edges = {"rise": ("d", "rise", td1 - 1e-12, "rise"),
                 "fall": ("d", "fall", td2 - 1e-12, "fall")}
    else:
        raise KeyError(f"no stimulus for {cell_def.name} arc {point.arc}")
    return params, checks, stop, edges


def _gate_times(cell_def: Cell, point: Point, conditions: Conditions, release: float,
                far: float) -> tuple:
    """The timed input rises, then falls, with every side input at its level."""
    ramp = conditions.full_ramp(point.slew)
    arc_def = cell_def.arc(point.arc)
    sides = dict(cell_def.sides)[point.arc]
    rise_1 = release + conditions.fast
    fall_2 = rise_1 + ramp + point.window
    stop = fall_2 + ramp + point.window

    params = {}
    for pin in cell_def.inputs:
        prefix = pin.lower()
        if pin == point.arc:
            levels, times = (0.0, conditions.vdd), (rise_1, fall_2, ramp)
        else:
            level = sides[pin] * conditions.vdd
            levels, times = (level, level), (far, far + 0.1, conditions.fast)
        params.update({f"{prefix}_v0": levels[0], f"{prefix}_v1": levels[1],
                       f"{prefix}_t1": times[0], f"{prefix}_t2": times[1],
                       f"{prefix}_tr": times[2]})

    # output edge that each input edge causes
    caused = {cause: edge for edge, cause in arc_def.cause}
    first, second = caused["rise"], caused["fall"]
    node = point.arc.lower()
    edges = {first: (node, "rise", rise_1 - 1e-12, first),
             second: (node, "fall", fall_2 - 1e-12, second)}
    checks = [("s1", rise_1, int(first == "fall")), ("s2", fall_2, int(second == "fall"))]
    return params, checks, stop, edges


def gate_sources(cell_def: Cell) -> str:
    """A parameterised source on every input, so that one deck times every arc."""
    lines = []
    for pin in cell_def.inputs:
        node = pin.lower()
        lines.append(f".param {node}_v0 = 0 {node}_v1 = 0 {node}_t1 = 1 {node}_t2 = 1.1 "
                     f"{node}_tr = {{fast}}")
        lines.append(f"v{node} {node} 0 pwl(0 {{{node}_v0}} {{{node}_t1}} {{{node}_v0}} "
                     f"{{{node}_t1+{node}_tr}} {{{node}_v1}} {{{node}_t2}} {{{node}_v1}} "
                     f"{{{node}_t2+{node}_tr}} {{{node}_v0}})")
    return "\n".join(lines)


def names(prefix: str, cell_def: Cell, arc: str) -> list[str]:
    arc_def = cell_def.arc(arc)
    checks = ["s1"] if (cell_def.template, arc) == ("flop_reset.sp", "RESET_B") else ["s1", "s2"]
    return [f"{prefix}_{SHORT[table]}" for table in arc_def.tables] + \
           [f"{prefix}_{check}" for check in checks]


def _measure(name: str, line: str) -> str:
    return (f"meas tran {name} {line}\n"
            f"if {name} > -1\n"
            f"  echo \"{name} = $&{name}\"\n"
            f"else\n"
            f"  echo \"{name} failed\"\n"
            f"end\n")


def point_block(prefix: str, cell_def: Cell, point: Point, conditions: Conditions) -> str:
    params, checks, stop, edges = _times(cell_def, point, conditions)
    arc_def = cell_def.arc(point.arc)
    vin = conditions.level(conditions.input_pct)
    vout = conditions.level(conditions.output_pct)
    low = conditions.level(conditions.lower_pct)
    high = conditions.level(conditions.upper_pct)

    output = cell_def.output.lower()
    lines = [f"* {prefix}: {point.arc} to {cell_def.output}, slew {point.slew:.6g} ns, "
             f"load {point.load:.6g} pF"]
    lines.append(f"alterparam cl = {point.load * 1e-12:.6e}")
    for key, value in params.items():
        lines.append(f"alterparam {key} = {value:.6e}")
    lines.append("reset")

    # a stop time off the step grid can end the run with "timestep too small"
    step = point.step or conditions.step
    stop = math.ceil(stop / step - 1e-6) * step
    lines.append(f"tran {step:.3e} {stop:.9e}")
    text = "\n".join(lines) + "\n"

    for table in arc_def.tables:
        edge = EDGE[table]
        node, in_edge, start, out_edge = edges[edge]
        name = f"{prefix}_{SHORT[table]}"
        if table.startswith("cell_"):
            line = (f"trig v({node}) val={vin:.6g} td={start:.6e} {in_edge}=1 "
                    f"targ v({output}) val={vout:.6g} td={start:.6e} {out_edge}=1")
        elif out_edge == "rise":
            line = (f"trig v({output}) val={low:.6g} td={start:.6e} rise=1 "
                    f"targ v({output}) val={high:.6g} td={start:.6e} rise=1")
        else:
            line = (f"trig v({output}) val={high:.6g} td={start:.6e} fall=1 "
                    f"targ v({output}) val={low:.6g} td={start:.6e} fall=1")
        text += _measure(name, line)

    for check, time, _ in checks:
        text += _measure(f"{prefix}_{check}", f"find v({output}) at={time:.6e}")
    return text


# ----------------------------------------------------------------- decks ---


def arc_deck(cell_name: str, netlist: Path, conditions: Conditions,
             points: list[Point], title: str) -> Deck:
    cell_def = cell(cell_name)
    blocks, expect = [], []
    for number, point in enumerate(points):
        prefix = f"p{number}"
        blocks.append(point_block(prefix, cell_def, point, conditions))
        expect += names(prefix, cell_def, point.arc)
    options = f".option seed={conditions.seed}" if conditions.seed is not None else ""
    text = _fill(_template(cell_def.template), {
        "TITLE": title,
        "MODELS": conditions.models,
        "NETLIST": Path(netlist).resolve(),
        "OPTIONS": options,
        "TEMP": f"{conditions.temp:g}",
        "VDD": f"{conditions.vdd:g}",
        "FAST": f"{conditions.fast:.3e}",
        "PORTS": port_nodes(subckt_ports(netlist, cell_name)),
        "CELL": cell_name,
        "POINTS": "\n".join(blocks),
        **({"SOURCES": gate_sources(cell_def), "OUTPUT": cell_def.output.lower()}
           if cell_def.template == "gate.sp" else {}),
    })
    return Deck(text, expect, title)


def read_points(result: Result, cell_name: str, points: list[Point],
                conditions: Conditions) -> list[dict]:
    """Per point, table values in ns, or the names that failed."""
    cell_def = cell(cell_name)
    readings = []
    for number, point in enumerate(points):
        prefix = f"p{number}"
        _, checks, _, _ = _times(cell_def, point, conditions)
        reading = {"values": {}, "failed": []}
        for table in cell_def.arc(point.arc).tables:
            name = f"{prefix}_{SHORT[table]}"
            if name in result.failed:
                reading["failed"].append(table)
                continue
            value = result.values[name]
            if table.endswith("transition"):
                value /= conditions.slew_derate
            reading["values"][table] = value * 1e9

        # output must sit at the expected rail before each measured edge
        for check, _, level in checks:
            name = f"{prefix}_{check}"
            volts = result.values.get(name)
            expected = level * conditions.vdd
            if volts is None or abs(volts - expected) > 0.1 * conditions.vdd:
                reading["failed"].append(f"state {check}")
        readings.append(reading)
    return readings


# -------------------------------------------------------- pin capacitance ---


def cap_deck(cell_name: str, netlist: Path, conditions: Conditions, slew: float,
             title: str) -> tuple[Deck, dict]:
    """One transient toggling every input in turn; charge of each edge."""
    cell_def = cell(cell_name)
    ramp = conditions.full_ramp(slew)
    settle = 1e-9
    sources, blocks, expect, windows = [], [], [], {}
    time = 1e-9
    order = [pin for pin, _ in cell_def.cap_state]

    # each pin rises then falls in its own slot, the others held at their levels
    schedule = {}
    for pin, _ in cell_def.cap_state:
        schedule[pin] = (time, time + ramp + settle)
        time += 2 * (ramp + settle) + 1e-9
    stop = time

    for pin in cell_def.inputs:
        levels = {float(state[pin]) for other, state in cell_def.cap_state
                  if other != pin and pin in state}

        # a pin without a slot of its own is held at its one level throughout
        if pin not in schedule:
            if len(levels) != 1:
                raise SpiceError(f"{cell_name}/{pin}: no slot and no single level to hold")
            sources.append(f"v{pin.lower()} {pin.lower()} 0 {levels.pop() * conditions.vdd:g}")
            continue

        rise, fall = schedule[pin]
        if len(levels) > 1:
            wave = _stepped_wave(cell_def, pin, schedule, ramp, conditions)
        else:
            v0 = (levels.pop() if levels else 0.0) * conditions.vdd
            wave = [(0.0, v0), (rise - 0.5e-9, v0), (rise - 0.5e-9 + conditions.fast, 0.0),
                    (rise, 0.0), (rise + ramp, conditions.vdd),
                    (fall, conditions.vdd), (fall + ramp, 0.0),
                    (fall + ramp + settle * 0.5, 0.0),
                    (fall + ramp + settle * 0.5 + conditions.fast, v0)]
        text = " ".join(f"{t:.6e} {v:.6g}" for t, v in wave)
        sources.append(f"v{pin.lower()} {pin.lower()} 0 pwl({text})")
        windows[pin] = (rise, rise + ramp + settle, fall, fall + ramp + settle * 0.5)

    for pin in order:
        rise_from, rise_to, fall_from, fall_to = windows[pin]
        for edge, start, end in (("r", rise_from, rise_to), ("f", fall_from, fall_to)):
            name = f"c_{pin.lower()}_{edge}"
            blocks.append(_measure(name, f"integ i(v{pin.lower()}) from={start:.6e} to={end:.6e}")
                          .replace(f"if {name} > -1", f"if {name} > -1e30"))
            expect.append(name)

    options = f".option seed={conditions.seed}" if conditions.seed is not None else ""
    text = _fill(_template("pin_cap.sp"), {
        "TITLE": title,
        "MODELS": conditions.models,
        "NETLIST": Path(netlist).resolve(),
        "OPTIONS": options,
        "TEMP": f"{conditions.temp:g}",
        "VDD": f"{conditions.vdd:g}",
        "RAMP": f"{ramp:.6e}",
        "SOURCES": "\n".join(sources),
        "PORTS": port_nodes(subckt_ports(netlist, cell_name)),
        "CELL": cell_name,
        "LOAD": f"cload {cell_def.output.lower()} 0 1f" if cell_def.output else "* no output",
        "POINTS": f"tran {conditions.step:.3e} {stop:.6e}\n" + "".join(blocks),
    })
    return Deck(text, expect, title), windows


def _stepped_wave(cell_def: Cell, pin: str, schedule: dict, ramp: float,
                  conditions: Conditions) -> list:
    """Waveform of an input whose side level differs between the other inputs' slots.

    The input moves to its level 0.5 ns before each slot starts, outside every
    integration window, and within its own slot rises and falls from 0 V.
    """
    wave, level = [], None
    for other, state in cell_def.cap_state:
        start, fall = schedule[other]
        target = 0.0 if other == pin else float(state.get(pin, 0)) * conditions.vdd
        edge = start - 0.5e-9
        if level is None:
            wave.append((0.0, target))
        else:
            wave += [(edge, level), (edge + conditions.fast, target)]
        level = target
        if other == pin:
            wave += [(start, 0.0), (start + ramp, conditions.vdd),
                     (fall, conditions.vdd), (fall + ramp, 0.0)]
    return wave


def read_caps(result: Result, cell_name: str, conditions: Conditions) -> dict:
    """Rise and fall capacitance of each input, pF."""
    if result.failed:
        raise SpiceError(f"{cell_name} capacitance run failed: {', '.join(result.failed)}")
    caps = {}
    for pin, _ in cell(cell_name).cap_state:
        # the source delivers charge on a rising edge, so its current is negative then
        rise = -result.values[f"c_{pin.lower()}_r"] / conditions.vdd * 1e12
        fall = result.values[f"c_{pin.lower()}_f"] / conditions.vdd * 1e12
        if rise <= 0 or fall <= 0:
            raise SpiceError(f"{cell_name}/{pin}: charge of the wrong sign "
                             f"(rise {rise:.4g} pF, fall {fall:.4g} pF)")
        caps[pin] = {"rise_capacitance": rise, "fall_capacitance": fall,
                     "capacitance": (rise + fall) / 2}
    return caps
