# -----------------------------------------------------------------------------
# paths.py: timed paths rerun in ngspice against OpenSTA
# -----------------------------------------------------------------------------

import hashlib
import json
import math
import re
from dataclasses import dataclass, field
from pathlib import Path

import numpy as np

from .sta import design_variables, run_script

from . import measure, montecarlo, spice

# ------------------------------------------------------------------ constants

SAMPLES          = 1000
SEED_BASE        = 9000
LIMIT            = 0.10                # of the ngspice figure, on mean and on sigma
STEP             = montecarlo.MC_STEP  # s
WINDOW_FACTOR    = 2.0                 # window after the launch edge, in late arrivals
WINDOW_MARGIN    = 0.5e-9              # s
WINDOW_GRID      = 0.5e-9              # s
WINDOW_RETRY     = montecarlo.WINDOW_RETRY
SHORT_OHMS       = 1.0
STA_MATCH        = 3e-6                # ns; sta prints six digits
GENERATOR        = "urvary path"

# Flop CLK to Q into the latch D pin. write_path_spice in sta 3.1.0 crashes on
# every path through a second sequential arc (latch D to Q, or RESET_B to Q
# with the clear arcs enabled), so the path stops at the latch input.
PATH_ARGS = ("-from", "stage0/CLK", "-to", "latch0/D", "-unconstrained")

PATH_TCL = Path(__file__).parent / "tcl" / "path.tcl"
POWER    = "VPWR"
GROUND   = "VGND"
SUPPLIES = {"VPWR": 1, "VPB": 1, "VGND": 0, "VNB": 0}


class PathError(RuntimeError):
    """A path that cannot be exported, simulated or judged."""


@dataclass(frozen=True)
class Launch:
    clock: str
    data: str
    held: tuple[tuple[str, int], ...]


# write_path_spice ties the side inputs of the launching cell to ground when
# their logic value is unknown, which holds dfrtp_4 in reset. urvary toggles the
# data pin between two launch edges instead and holds the others at the level
# given.
LAUNCH = {
    "sky130_fd_sc_hd__dfrtp_4": Launch("CLK",  "D", (("RESET_B", 1),)),
    "sky130_fd_sc_hd__dlxtp_1": Launch("GATE", "D", ()),
}

EDGES = {"^": "rise", "v": "fall"}


# -----------------------------------------------------------------------------
# Cell subcircuits for write_path_spice
# -----------------------------------------------------------------------------

def core_wrapper(netlists: list[Path]) -> str:
    """Each cell's devices in CELL_core, called from a wrapper named CELL."""
    blocks = ["* cell subcircuits for write_path_spice, written by urvary"]
    for netlist in netlists:
        netlist = Path(netlist)
        if not netlist.is_file():
            raise PathError(f"extracted netlist missing: {netlist}")
        cell_name = netlist.stem
        lines = netlist.read_text().splitlines()
        starts = [n for n, line in enumerate(lines) if line.lower().startswith(".subckt")]
        ends = [n for n, line in enumerate(lines) if line.lower().startswith(".ends")]
        if len(starts) != 1 or len(ends) != 1 or ends[0] < starts[0]:
            raise PathError(f"{netlist}: expected exactly one .subckt and one .ends")
        words = lines[starts[0]].split()
        if len(words) < 3 or words[1] != cell_name:
            raise PathError(f"{netlist}: subcircuit is not {cell_name}")
        ports = " ".join(words[2:])
        core = f"{cell_name}_core"

        # sta 3.1.0 takes the called subcircuit from the last word of the line
        # after an X line, so a comment naming the core follows the call. The
        # core comes first, where sta's scan for calls never reads its devices.
        blocks += [f".subckt {core} {ports}", *lines[starts[0] + 1:ends[0]], f".ends {core}",
                   f".subckt {cell_name} {ports}", f"xcore {ports} {core}",
                   f"* calls {core}", f".ends {cell_name}"]
    return "\n".join(blocks) + "\n"


def write_core_wrapper(netlists: list[Path], target: Path) -> Path:
    target.parent.mkdir(parents=True, exist_ok=True)
    target.write_text(core_wrapper(netlists))
    return target


# -----------------------------------------------------------------------------
# OpenSTA
# -----------------------------------------------------------------------------

def run_sta(liberty_files, netlist, sdc, top, path_args, mode, quantile, export=None,
            subckt=None, model=None, sta="sta") -> str:
    """Run path.tcl once and return its report text."""
    variables = design_variables(liberty_files, netlist, sdc, top, PATH_TCL, PathError)
    return run_script(PATH_TCL, {
        **variables,
        "URVARY_PATH": " ".join(path_args),
        "URVARY_MODE": mode,
        "URVARY_QUANTILE": f"{quantile:g}",
        "URVARY_EXPORT": str(Path(export).resolve()) if export else "",
        "URVARY_SUBCKT": str(Path(subckt).resolve()) if subckt else "",
        "URVARY_MODEL": str(Path(model).resolve()) if model else "",
        "URVARY_POWER": POWER,
        "URVARY_GROUND": GROUND,
    }, sta, PathError)


# ---------------------------------------------------------------- report

NUMBER = r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?"
LABELS = (r"clock \S+ \((?:rise|fall) edge\)|clock source latency|"
          r"clock network delay \((?:propagated|ideal)\)|clock reconvergence pessimism|"
          r"output external delay|input external delay|time given to startpoint|"
          r"library setup time|library hold time|time borrowed from endpoint|"
          r"clock uncertainty")

REPORT = {
    "pocv":        re.compile(rf"urvary pocv (\w+) ({NUMBER})"),
    "paths":       re.compile(r"urvary paths (\d+)"),
    "begin":       re.compile(r"urvary report"),
    "finish":      re.compile(r"urvary report end"),
    "export":      re.compile(r"urvary export (\S+)"),
    "end":         re.compile(r"urvary end"),
    "startpoint":  re.compile(r"Startpoint: \S+ \(.*\)"),
    "endpoint":    re.compile(r"Endpoint: (\S+) \(.*\)"),
    "group":       re.compile(r"Path Group: \S+"),
    "type":        re.compile(r"Path Type: max"),
    "columns":     re.compile(r"\s+Slew\s+Delay\s+Variation\s+Time\s+Description"),
    "rule":        re.compile(r"-{20,}"),
    "blank":       re.compile(r""),
    "pin":         re.compile(rf"\s+({NUMBER})\s+({NUMBER})\s+({NUMBER}) ([v^]) (\S+) "
                              rf"\(([\w]+)\)"),
    "sigma":       re.compile(rf"\s+({NUMBER})\s+sigma"),
    "label":       re.compile(rf"\s+({NUMBER})\s+({NUMBER})   (?:[v^] )?(?:{LABELS})"),
    "arrival":     re.compile(rf"\s+({NUMBER})   data arrival time"),
    "required":    re.compile(rf"\s+({NUMBER})   data required time"),
    "slack":       re.compile(rf"\s+({NUMBER})   slack \((?:MET|VIOLATED)\)"),
    "unconstrained": re.compile(r"\(Path is unconstrained\)"),
}


@dataclass
class Row:
    pin: str
    edge: str
    cell: str
    slew: float
    time: float
    sigma: float | None = None


@dataclass
class StaPath:
    mode: str
    quantile: float
    rows: list[Row] = field(default_factory=list)
    arrival: float = math.nan
    clock_edge: float | None = None
    export: str | None = None

    @property
    def launch(self) -> Row:
        return self.rows[0]

    @property
    def end(self) -> Row:
        return self.rows[-1]

    @property
    def delay(self) -> float:
        """Arrival at the path end relative to the launch clock edge, ns."""
        return self.arrival - self.launch.time

    @property
    def stage_sigmas(self) -> list[float]:
        return [row.sigma for row in self.rows if row.sigma is not None]

    def signature(self) -> list[tuple[str, str, str]]:
        return [(row.pin, row.edge, row.cell) for row in self.rows]


def _fail(number, line, reason):
    raise PathError(f"sta report line {number}: {reason}: {line!r}")


def parse_report(text: str) -> StaPath:
    """The one reported path; any line out of place stops the run."""
    path = None
    paths = None
    state = "head"      # head, report, arrival, required, tail, done
    pending_sigma = None

    for number, line in enumerate(text.splitlines(), start=1):
        line = line.rstrip()
        kind, match = None, None
        for name, pattern in REPORT.items():
            match = pattern.fullmatch(line)
            if match:
                kind = name
                break
        if kind is None:
            _fail(number, line, "unrecognised line")
        if state == "done":
            _fail(number, line, "text after the end line")

        # framing
        if kind == "pocv":
            if path is not None:
                _fail(number, line, "second mode line")
            path = StaPath(match.group(1), float(match.group(2)))
            continue
        if path is None:
            _fail(number, line, "report does not start with the mode line")
        if kind == "paths":
            paths = int(match.group(1))
            if paths != 1:
                _fail(number, line, "the path arguments must select exactly one path")
            continue
        if kind == "begin":
            if paths != 1 or state != "head":
                _fail(number, line, "report out of place")
            state = "report"
            continue
        if kind == "finish":
            if state not in ("tail", "required"):
                _fail(number, line, "report ends before its data arrival time")
            state = "closed"
            continue
        if kind == "export":
            if state != "closed":
                _fail(number, line, "export out of place")
            path.export = match.group(1)
            continue
        if kind == "end":
            if state != "closed":
                _fail(number, line, "end line before the report closes")
            state = "done"
            continue
        if state not in ("report", "arrival", "required", "tail"):
            _fail(number, line, "report text outside the report")

        # header and rules
        if kind in ("startpoint", "endpoint", "group", "type", "columns", "rule", "blank",
                    "unconstrained"):
            if kind == "columns":
                state = "arrival"
            continue

        # arrival rows
        if state == "arrival":
            if kind == "pin":
                row = Row(match.group(5), EDGES[match.group(4)], match.group(6),
                          float(match.group(1)), float(match.group(3)), pending_sigma)
                pending_sigma = None
                path.rows.append(row)
            elif kind == "sigma":
                if pending_sigma is not None:
                    _fail(number, line, "two sigma lines for one stage")
                pending_sigma = float(match.group(1))
            elif kind == "label":
                if line.strip().endswith("edge)") and path.clock_edge is None:
                    path.clock_edge = float(match.group(2))
            elif kind == "arrival":
                if pending_sigma is not None:
                    _fail(number, line, "sigma line without its stage")
                path.arrival = float(match.group(1))
                state = "required"
            else:
                _fail(number, line, "line out of place before the data arrival time")
            continue

        # required time and slack
        if kind in ("label", "required", "arrival", "slack"):
            state = "tail"
            continue
        _fail(number, line, "line out of place after the data arrival time")

    if path is None:
        raise PathError("empty sta report")
    if paths is None:
        raise PathError("sta report has no path count")
    if state != "done":
        raise PathError("sta report is truncated (no end line)")
    if len(path.rows) < 2 or math.isnan(path.arrival):
        raise PathError("sta report holds no path")
    if path.launch.cell != "in":
        raise PathError(f"path starts at {path.launch.pin}, not at an input port")
    if abs(path.end.time - path.arrival) > STA_MATCH:
        raise PathError("data arrival time differs from the last pin of the path")
    if path.clock_edge is not None and abs(path.launch.time - path.clock_edge) > STA_MATCH:
        raise PathError("clock source latency is not zero, so the port is not the edge")
    return path


def sta_figures(liberty_files, netlist, sdc, top, folder: Path, subckt: Path, model: Path,
                path_args=PATH_ARGS, sta="sta") -> dict:
    """Nominal, POCV mean and sigma of the path, and its SPICE export."""
    folder.mkdir(parents=True, exist_ok=True)
    export = folder / "path"
    for stale in folder.glob("path_*"):
        stale.unlink()

    runs = {}
    for name, mode, quantile, prefix in (("nominal", "scalar", 0.0, None),
                                         ("mean", "normal", 0.0, export),
                                         ("upper", "normal", 1.0, None)):
        text = run_sta(liberty_files, netlist, sdc, top, path_args, mode, quantile,
                       prefix, subckt, model, sta)
        (folder / f"sta_{name}.rpt").write_text(text)
        runs[name] = parse_report(text)
        if runs[name].mode != mode or runs[name].quantile != quantile:
            raise PathError(f"sta ran in mode {runs[name].mode} quantile "
                            f"{runs[name].quantile:g}, not {mode} {quantile:g}")

    nominal, mean, upper = runs["nominal"], runs["mean"], runs["upper"]
    if not (nominal.signature() == mean.signature() == upper.signature()):
        raise PathError("sta reported different paths in its three runs")
    if nominal.stage_sigmas:
        raise PathError("sta printed sigma in scalar mode")
    if not mean.stage_sigmas or mean.stage_sigmas != upper.stage_sigmas:
        raise PathError("sta printed no stage sigma, or different ones, in normal mode")

    # In normal mode sta adds stage variances, so the arrival at quantile 1 less
    # the one at 0 must be their root sum of squares.
    sigma = round(upper.delay - mean.delay, 6)
    root_sum = math.sqrt(sum(value ** 2 for value in mean.stage_sigmas))
    if abs(sigma - root_sum) > STA_MATCH * (1 + len(mean.stage_sigmas)):
        raise PathError(f"sta path sigma {sigma:.6f} ns is not the root sum of squares "
                        f"{root_sum:.6f} ns of its stage sigmas")

    spice_file = folder / "path_1.sp"
    if mean.export is None or not spice_file.is_file() or (folder / "path_2.sp").exists():
        raise PathError(f"write_path_spice did not write exactly one path in {folder}")
    return {
        "clock":          mean.launch.pin,
        "start":          mean.rows[1].pin,
        "end":            mean.end.pin,
        "edge":           mean.end.edge,
        "launch_edge":    mean.launch.edge,
        "launch_slew_ns": mean.launch.slew,
        "end_cell":       mean.end.cell,
        "pins":           [f"{row.pin} {row.edge}" for row in mean.rows],
        "nominal_ns":     round(nominal.delay, 6),
        "mean_ns":        round(mean.delay, 6),
        "sigma_ns":       sigma,
        "stage_sigma_ns": mean.stage_sigmas,
        "spice":          str(spice_file),
    }


# -----------------------------------------------------------------------------
# Exported deck
# -----------------------------------------------------------------------------

@dataclass
class Exported:
    title: str
    subckt: Path
    clock: str
    clock_points: list[tuple[float, float]]
    body: list[str]
    top_nodes: set[str]
    instances: dict[str, str]
    sources: dict[tuple[str, str], int]
    gates: list[tuple[str, str, str]]


EXPORT = {
    "title":    re.compile(r"\* Path from \S+ [v^] to \S+ [v^]"),
    "include":  re.compile(r'\.include "([^"]+)"'),
    "tran":     re.compile(rf"\.tran {NUMBER} {NUMBER}"),
    "print":    re.compile(r"\.print tran( v\(\S+\))+"),
    "source":   re.compile(r"v1 (\S+) 0 pwl\("),
    "point":    re.compile(rf"\+({NUMBER}) ({NUMBER})"),
    "close":    re.compile(r"\+\)"),
    "stage":    re.compile(r"x(stage\d+)( \S+)+ (stage\d+)"),
    "subckt":   re.compile(r"\.subckt (\S+)( \S+)+"),
    "ends":     re.compile(r"\.ends"),
    "gate":     re.compile(r"\* Gate (\S+) (\w+) -> (\w+)"),
    "instance": re.compile(r"x(\S+)((?: \S+)+) (\w+)"),
    "volts":    re.compile(rf"(v\d+) (\S+)/(\w+) 0 ({NUMBER})"),
    "short":    re.compile(r"(R\d+) (\S+) (\S+) 1\.000e-04"),
    "resistor": re.compile(rf"R\d+ \S+ \S+ {NUMBER}"),
    "capacitor": re.compile(rf"C\d+ \S+ \S+ {NUMBER}"),
    "comment":  re.compile(r"\*.*"),
    "end":      re.compile(r"\.end"),
    "blank":    re.compile(r""),
}


def parse_export(text: str, folder: Path) -> Exported:
    """Read a write_path_spice deck; a line of unknown form stops the run."""
    lines = text.splitlines()
    if not lines or not EXPORT["title"].fullmatch(lines[0]):
        raise PathError("exported deck does not start with its title line")
    includes, clock, points, body = [], None, [], []
    top_nodes, instances, sources, gates = set(), {}, {}, []
    inside, in_source, ended, seen = None, False, False, set()
    no_parasitics = False

    for number, line in enumerate(lines[1:], start=2):
        def fail(reason):
            raise PathError(f"exported deck line {number}: {reason}: {line!r}")

        if ended:
            fail("text after .end")
        if in_source:
            match = EXPORT["point"].fullmatch(line)
            if match:
                points.append((float(match.group(1)), float(match.group(2))))
            elif EXPORT["close"].fullmatch(line):
                in_source = False
                body += ["+)"]
                continue
            else:
                fail("unreadable clock waveform point")
            body.append(line)
            continue

        kind = next((name for name, pattern in EXPORT.items()
                     if name != "title" and pattern.fullmatch(line)), None)
        if kind is None:
            fail("unrecognised line")
        match = EXPORT[kind].fullmatch(line)

        if kind in ("include", "tran", "print"):
            if inside or (kind in seen and kind != "include"):
                fail(f"{kind} out of place")
            seen.add(kind)
            if kind == "include":
                includes.append(match.group(1))
            continue
        if kind == "source" and not inside:
            if clock is not None:
                fail("second input source")
            clock, in_source = match.group(1), True
            top_nodes.add(clock)
            body.append(line)
            continue
        if kind == "stage" and not inside:
            top_nodes.update(line.split()[1:-1])
            body.append(line)
            continue
        if kind == "subckt":
            if inside:
                fail("nested subcircuit")
            inside = match.group(1)
            body.append(line)
            continue
        if kind == "ends":
            if not inside:
                fail(".ends outside a subcircuit")
            inside, no_parasitics = None, False
            body.append(line)
            continue
        if kind == "end":
            if inside:
                fail(".end inside a subcircuit")
            ended = True
            continue
        if kind == "blank":
            body.append(line)
            continue
        if kind == "gate":
            if not inside:
                fail("gate stage outside a subcircuit")
            gates.append(match.groups())
            body.append(line)
            continue
        if kind == "comment":
            if line.startswith("* Net "):
                no_parasitics = line == "* Net has no parasitics."
            body.append(line)
            continue
        if not inside:
            fail("circuit line outside the stage subcircuits")

        if kind == "instance":
            instances[match.group(1)] = match.group(3)
        elif kind == "volts":
            sources[(match.group(2), match.group(3))] = len(body)
        elif kind == "short":
            # Nets without parasitics are tied with 0.1 milliohm, which made ngspice
            # take seven times more Newton iterations. 1 ohm moved the nominal
            # path delay by 0.004 ps.
            if not no_parasitics:
                fail("short resistor outside a net without parasitics")
            line = f"{match.group(1)} {match.group(2)} {match.group(3)} {SHORT_OHMS:g}"
        elif kind in ("resistor", "capacitor"):
            pass
        else:
            fail("line out of place in a subcircuit")
        body.append(line)

    if not ended:
        raise PathError("exported deck has no .end")
    if inside:
        raise PathError(f"exported deck ends inside subcircuit {inside}")
    if len(includes) != 2 or not {"tran", "print"} <= seen:
        raise PathError("exported deck lacks its model and subcircuit includes or .tran")
    if clock is None or len(points) < 4:
        raise PathError("exported deck has no clock waveform")
    subckt = Path(includes[1])
    if not subckt.is_absolute():
        subckt = (Path(folder) / subckt).resolve()
    if not subckt.is_file():
        raise PathError(f"exported subcircuit file missing: {subckt}")
    return Exported(lines[0], subckt, clock, points, body, top_nodes,
                    instances, sources, gates)


def clock_edges(points: list[tuple[float, float]]) -> list[tuple[float, float, str]]:
    """Ramps of a PWL waveform as (start, end, rise or fall)."""
    edges = []
    for (t0, v0), (t1, v1) in zip(points, points[1:]):
        if t1 < t0:
            raise PathError("clock waveform goes back in time")
        if v1 != v0:
            edges.append((t0, t1, "rise" if v1 > v0 else "fall"))
    return edges


# ----------------------------------------------------------------- deck


@dataclass(frozen=True)
class Plan:
    """Times of one path deck, s."""
    trigger: float      # just before the measured launch edge
    toggle: float       # data pin of the launching cell changes
    stop: float


def plan(exported: Exported, figures: dict, conditions: measure.Conditions,
         window: float) -> Plan:
    edges = clock_edges(exported.clock_points)
    launch = [edge for edge in edges if edge[2] == figures["launch_edge"]]
    if len(launch) < 2:
        raise PathError("the clock waveform has fewer than two launch edges")
    first, second = launch[0], launch[1]
    between = [edge for edge in edges if first[1] <= edge[0] and edge[1] <= second[0]]
    if not between:
        raise PathError("no opposite clock edge between the two launch edges")

    # exported ramp must be the Liberty's ramp driver for the reported slew
    ramp = second[1] - second[0]
    expected = conditions.full_ramp(figures["launch_slew_ns"])
    if abs(ramp - expected) > 2e-12:
        raise PathError(f"exported clock ramp {ramp * 1e12:.1f} ps is not the "
                        f"{expected * 1e12:.1f} ps full ramp of the reported slew")

    stop = second[1] + window
    stop = math.ceil(stop / conditions.step - 1e-6) * conditions.step
    return Plan(trigger=second[0] - 1e-12, toggle=(between[-1][1] + second[0]) / 2, stop=stop)


def _launch_lines(exported: Exported, figures: dict, conditions: measure.Conditions,
                  times: Plan) -> dict[int, str]:
    """Replacement lines for the launching cell's side inputs, by body index."""
    if not exported.gates:
        raise PathError("exported deck has no gate stage")
    instance, pin, _ = exported.gates[0]
    if len(exported.gates) > 1:
        extra = ", ".join(f"{name} {source} -> {target}"
                          for name, source, target in exported.gates[1:])
        raise PathError(f"gate stages after the launch are not sensitised by urvary: {extra}")
    cell_name = exported.instances.get(instance)
    if cell_name not in LAUNCH or LAUNCH[cell_name].clock != pin:
        raise PathError(f"path starts at {instance}/{pin} ({cell_name}), which is not a "
                        "clock pin of a launching cell")
    launch = LAUNCH[cell_name]
    vdd = conditions.vdd

    # the first launch edge stores the opposite of the measured edge
    final = vdd if figures["edge"] == "rise" else 0.0
    start = vdd - final
    lines = {}
    for name, level in ((launch.data, None), *launch.held):
        index = exported.sources.get((instance, name))
        if index is None:
            raise PathError(f"exported deck has no source on {instance}/{name}")
        source = exported.body[index].split()[0]
        node = f"{instance}/{name}"
        if level is None:
            lines[index] = (f"{source} {node} 0 pwl(0 {start:g} {times.toggle:.6e} {start:g} "
                            f"{times.toggle + conditions.fast:.6e} {final:g})")
        else:
            lines[index] = f"{source} {node} 0 {level * vdd:g}"
    return lines


def _end_instance(exported: Exported, figures: dict, conditions: measure.Conditions) -> list[str]:
    """The instance of the path's end pin, which write_path_spice leaves out."""
    instance, pin = figures["end"].rsplit("/", 1)
    cell_name = figures["end_cell"]
    if cell_name in ("in", "out"):
        raise PathError("a path ending at a port needs its port load, which is not written")
    if instance in exported.instances:
        return []
    cell_def = measure.cell(cell_name)
    if pin not in cell_def.inputs:
        raise PathError(f"path end {figures['end']} is not an input of {cell_name}")
    ports = measure.subckt_ports(exported.subckt, cell_name)

    # other inputs low, as write_path_spice ties the side loads it writes
    nodes, lines = [], ["* end pin load, left out by write_path_spice"]
    for port in ports:
        node = figures["end"] if port == pin else f"urvary_{instance}/{port}"
        if node != figures["end"] and node in exported.top_nodes:
            raise PathError(f"node {node} already used in the exported deck")
        nodes.append(node)
        if port in SUPPLIES:
            lines.append(f"vurvary_{port.lower()} {node} 0 {SUPPLIES[port] * conditions.vdd:g}")
        elif port != pin and port in cell_def.inputs:
            lines.append(f"vurvary_{port.lower()} {node} 0 0")
    lines.insert(1, f"xurvary_{instance} {' '.join(nodes)} {cell_name}")
    return lines


def path_deck(exported: Exported, figures: dict, conditions: measure.Conditions,
              window: float, title: str) -> spice.Deck:
    times = plan(exported, figures, conditions, window)
    replaced = _launch_lines(exported, figures, conditions, times)
    body = [replaced.get(index, line) for index, line in enumerate(exported.body)]

    vin = conditions.level(conditions.input_pct)
    vout = conditions.level(conditions.output_pct)
    end_node = figures["end"]
    launch = figures["launch_edge"]
    edge = figures["edge"]
    before = conditions.vdd - (conditions.vdd if edge == "rise" else 0.0)

    control = [
        ".control",
        f"tran {conditions.step:.3e} {times.stop:.9e}",
        measure._measure("delay", f"trig v({exported.clock}) val={vin:.6g} "
                                  f"td={times.trigger:.6e} {launch}=1 targ v({end_node}) "
                                  f"val={vout:.6g} td={times.trigger:.6e} {edge}=1").rstrip(),
        measure._measure("before", f"find v({end_node}) at={times.trigger:.6e}").rstrip(),
        measure._measure("after", f"find v({end_node}) at={times.stop:.6e}").rstrip(),
        ".endc",
    ]
    seed = f".option seed={conditions.seed}" if conditions.seed is not None else "* no seed"
    text = "\n".join([
        f"* {title}",
        seed,
        f'.include "{conditions.models}"',
        f'.include "{exported.subckt}"',
        f".temp {conditions.temp:g}",
        f"* exported by write_path_spice as: {exported.title[2:]}",
        f"* launch {launch} at {exported.clock}, start state {before:g} V",
        *body,
        *_end_instance(exported, figures, conditions),
        *control,
        ".end",
    ]) + "\n"
    return spice.Deck(text, ["delay", "before", "after"], title)



def read_delay(result: spice.Result, figures: dict, conditions: measure.Conditions) -> float:
    """Path delay of one run in ns, or NaN when it failed."""
    if result.failed:
        return math.nan
    vdd = conditions.vdd
    final = vdd if figures["edge"] == "rise" else 0.0
    if abs(result.values["before"] - (vdd - final)) > 0.1 * vdd:
        return math.nan
    if abs(result.values["after"] - final) > 0.1 * vdd:
        return math.nan
    return result.values["delay"] * 1e9


# -----------------------------------------------------------------------------
# Monte Carlo
# -----------------------------------------------------------------------------

def simulate(exported: Exported, figures: dict, conditions_of, build: Path, samples: int,
             seed_base: int = SEED_BASE, jobs: int | None = None) -> dict:
    """Nominal delay and one delay per sample, ns; a failed sample stops the run."""
    if samples < 2:
        raise PathError("a path sigma needs at least two samples")
    # The window is rounded up to a coarse grid, so that a small change of the
    # Liberty leaves the decks, and with them the cache keys, unchanged.
    late = figures["mean_ns"] + 3 * figures["sigma_ns"]
    window = WINDOW_FACTOR * late * 1e-9 + WINDOW_MARGIN
    window = math.ceil(window / WINDOW_GRID - 1e-6) * WINDOW_GRID
    runs = [(None, conditions_of(None))] + \
           [(k, conditions_of(seed_base + k)) for k in range(samples)]

    def decks(stretch, chosen):
        return [path_deck(exported, figures, conditions, stretch * window,
                          _title(figures, k, conditions))
                for k, conditions in chosen]

    results = spice.run_decks(decks(1.0, runs), build, jobs)
    delays = [read_delay(result, figures, conditions)
              for result, (_, conditions) in zip(results, runs)]

    # a run without a crossing is repeated once, whole, with a longer window
    retry = [number for number, delay in enumerate(delays) if math.isnan(delay)]
    if retry:
        chosen = [runs[number] for number in retry]
        for number, result in zip(retry, spice.run_decks(decks(WINDOW_RETRY, chosen), build,
                                                         jobs)):
            delays[number] = read_delay(result, figures, runs[number][1])
    failed = [runs[number][0] for number, delay in enumerate(delays) if math.isnan(delay)]
    if failed:
        names = ", ".join("nominal" if k is None else f"sample {k}" for k in failed[:8])
        raise PathError(f"path delay not measured in {len(failed)} runs after a "
                        f"{WINDOW_RETRY}x window: {names}")
    values = np.array(delays[1:])
    return {"nominal_ns": delays[0], "values": values, "retried": len(retry),
            "mean_ns": float(values.mean()), "sigma_ns": float(values.std(ddof=1))}


def _title(figures: dict, k: int | None, conditions: measure.Conditions) -> str:
    run = "nominal" if k is None else f"sample {k} seed {conditions.seed}"
    return (f"urvary path {figures['start']} to {figures['end']} {figures['edge']}, "
            f"{run}, {conditions.corner}")


# -----------------------------------------------------------------------------
# Judge
# -----------------------------------------------------------------------------

def judge(spice_mean: float, spice_sigma: float, sta_mean: float, sta_sigma: float,
          limit: float = LIMIT) -> dict:
    """Errors of OpenSTA's mean and sigma relative to the ngspice figures."""
    for name, value in (("ngspice mean", spice_mean), ("ngspice sigma", spice_sigma),
                        ("OpenSTA mean", sta_mean), ("OpenSTA sigma", sta_sigma)):
        if not isinstance(value, (int, float)) or not math.isfinite(value) or value <= 0:
            raise PathError(f"{name} {value!r} cannot be judged")
    mean_error = (sta_mean - spice_mean) / spice_mean
    sigma_error = (sta_sigma - spice_sigma) / spice_sigma
    return {"mean_error": mean_error, "sigma_error": sigma_error, "limit": limit,
            "pass": abs(mean_error) <= limit and abs(sigma_error) <= limit}


def expected_miss_rate(liberty_samples: int, path_samples: int, sigma_over_mean: float,
                       limit: float = LIMIT) -> dict:
    """Chance that correct figures miss the bound by sampling alone, normal samples."""
    if liberty_samples < 2 or path_samples < 2:
        raise PathError("a sigma needs at least two samples")

    # a sigma from n samples has a relative spread of about 1/sqrt(2(n - 1))
    sigma_spread = math.sqrt(1 / (2 * (liberty_samples - 1)) + 1 / (2 * (path_samples - 1)))
    sigma_miss = math.erfc(limit / (sigma_spread * math.sqrt(2)))

    # the Liberty mean is a nominal run, so only the path's sample mean scatters
    mean_spread = sigma_over_mean / math.sqrt(path_samples)
    mean_miss = math.erfc(limit / (mean_spread * math.sqrt(2))) if mean_spread > 0 else 0.0
    return {"sigma": sigma_miss, "mean": mean_miss,
            "either": 1 - (1 - sigma_miss) * (1 - mean_miss)}


# -----------------------------------------------------------------------------
# Result file
# -----------------------------------------------------------------------------

def file_hashes(paths: list[Path]) -> dict[str, str]:
    hashes = {}
    for path in paths:
        path = Path(path)
        if not path.is_file():
            raise PathError(f"missing file {path}")
        hashes[path.as_posix()] = hashlib.sha256(path.read_bytes()).hexdigest()
    return hashes


def result_record(run: dict, corner: str, figures: dict, simulated: dict, samples: int,
                  seed_base: int, hashes: dict, liberty_samples: int) -> dict:
    verdict = judge(simulated["mean_ns"], simulated["sigma_ns"], figures["mean_ns"],
                    figures["sigma_ns"])
    miss = expected_miss_rate(liberty_samples, samples,
                              simulated["sigma_ns"] / simulated["mean_ns"])
    return {
        "generator": GENERATOR,
        "run": run,
        "corner": corner,
        "path": {key: figures[key] for key in ("clock", "start", "end", "edge", "launch_edge",
                                               "pins")},
        "path_args": list(PATH_ARGS),
        "liberty_sha256": hashes,
        "samples": samples,
        "seeds": [seed_base, seed_base + samples - 1],
        "models": "tt_mm",
        "step_ps": STEP * 1e12,
        "opensta": {key: figures[key] for key in ("nominal_ns", "mean_ns", "sigma_ns",
                                                  "stage_sigma_ns")},
        "ngspice": {"nominal_ns": simulated["nominal_ns"], "mean_ns": simulated["mean_ns"],
                    "sigma_ns": simulated["sigma_ns"], "retried": simulated["retried"]},
        "judge": verdict,
        "expected_miss_rate": {"liberty_samples": liberty_samples, "path_samples": samples,
                               **miss},
    }


def write_result(record: dict, path: Path) -> Path:
    path = Path(path)
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text(json.dumps(record, indent=1) + "\n")
    return path


REQUIRED = {
    "generator": str, "run": dict, "corner": str, "path": dict, "path_args": list,
    "liberty_sha256": dict, "samples": int, "seeds": list, "opensta": dict, "ngspice": dict,
    "judge": dict,
}
FIGURES = ("mean_ns", "sigma_ns")


def read_result(path: Path) -> dict:
    """A committed result, every field it is judged on present and well formed."""
    path = Path(path)
    if not path.is_file():
        raise PathError(f"committed path result {path} missing")
    try:
        record = json.loads(path.read_text())
    except ValueError as error:
        raise PathError(f"{path}: not JSON: {error}") from error
    if not isinstance(record, dict):
        raise PathError(f"{path}: not a JSON object")
    for key, kind in REQUIRED.items():
        if not isinstance(record.get(key), kind):
            raise PathError(f"{path}: field {key} missing or not a {kind.__name__}")
    if record["generator"] != GENERATOR:
        raise PathError(f"{path}: written by {record['generator']!r}, not {GENERATOR}")
    for side in ("opensta", "ngspice"):
        for key in FIGURES:
            value = record[side].get(key)
            if isinstance(value, bool) or not isinstance(value, (int, float)) \
                    or not math.isfinite(value):
                raise PathError(f"{path}: {side} {key} missing or not a number")
    if not record["liberty_sha256"] or not all(
            isinstance(value, str) and re.fullmatch(r"[0-9a-f]{64}", value)
            for value in record["liberty_sha256"].values()):
        raise PathError(f"{path}: liberty_sha256 holds no SHA-256 digests")
    if record["samples"] < 2:
        raise PathError(f"{path}: fewer than two samples")
    return record


def check_result(record: dict, hashes: dict, figures: dict) -> list[str]:
    """Reasons why a committed result no longer stands; empty when it does."""
    reasons = []
    if record["liberty_sha256"] != hashes:
        changed = sorted(set(record["liberty_sha256"].items()) ^ set(hashes.items()))
        names = sorted({name for name, _ in changed})
        reasons.append(f"stale: Liberty differs from the committed run: {', '.join(names)}")
    if list(record["path_args"]) != list(PATH_ARGS):
        reasons.append("stale: committed result is for another path")
    for key in FIGURES:
        if abs(record["opensta"][key] - figures[key]) > STA_MATCH:
            reasons.append(f"stale: OpenSTA {key} {figures[key]:.6f} differs from the "
                           f"committed {record['opensta'][key]:.6f}")
    verdict = judge(record["ngspice"]["mean_ns"], record["ngspice"]["sigma_ns"],
                    record["opensta"]["mean_ns"], record["opensta"]["sigma_ns"])
    if not verdict["pass"]:
        reasons.append(f"committed result misses the bound: mean "
                       f"{100 * verdict['mean_error']:+.1f} %, sigma "
                       f"{100 * verdict['sigma_error']:+.1f} %")
    return reasons


def summary_line(figures: dict, simulated: dict, samples: int, verdict: dict,
                 miss: dict) -> str:
    return (f"path {figures['start']} to {figures['end']} {figures['edge']}, {samples} samples: "
            f"ngspice mean {simulated['mean_ns']:.4f} ns sigma "
            f"{simulated['sigma_ns'] * 1e3:.2f} ps, OpenSTA mean {figures['mean_ns']:.4f} ns "
            f"sigma {figures['sigma_ns'] * 1e3:.2f} ps, error mean "
            f"{100 * verdict['mean_error']:+.1f} % sigma {100 * verdict['sigma_error']:+.1f} % "
            f"(limit {100 * verdict['limit']:g} %): {'PASS' if verdict['pass'] else 'FAIL'}; "
            f"expected miss rate from sampling {100 * miss['either']:.1f} % "
            f"(Liberty sigma from {miss['liberty_samples']}, path from {samples} samples)")
