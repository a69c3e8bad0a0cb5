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

from . import measure, montecarlo, spice, stats, verify

# ------------------------------------------------------------------ constants

SAMPLES          = 1000
SEED_BASE        = 9000
ARRIVAL_LIMIT    = 0.10                # of the formula's arrival
SIGMA_LIMIT      = 0.20                # of the formula's sigma part
SIGMA_FLOOR      = 0.001               # ns, where larger than SIGMA_LIMIT
QUANTILE         = stats.QUANTILE      # sta's pocv_quantile, 3
STEP             = montecarlo.MC_STEP  # s
WINDOW_FACTOR    = 2.0                 # window after the launch edge, in late arrivals
WINDOW_MARGIN    = 0.5e-9              # s
WINDOW_GRID      = 0.5e-9              # s
WINDOW_RETRY     = montecarlo.WINDOW_RETRY
SHORT_OHMS       = 1.0
STA_MATCH        = 3e-6                # ns; sta prints six digits
GENERATOR        = "urvary path"
FORMAT           = 2                   # result file form; 1 held one path in normal mode
DIGITS           = 9                   # significant digits of every number in a result file

# Flop CLK to Q into the latch D pin, once for each Q edge, so that both the
# fall arc and the rise arc, whose early and late sigma differ more, reach the
# check. The end edge is named because the min path of a plain -to would take
# the faster edge. write_path_spice in sta 3.1.0 crashes on every path through
# a second sequential arc (latch D to Q, or RESET_B to Q with the clear arcs
# enabled), so each path stops at a flop or latch input.
#
# The counter paths run through the gated clock (nand2_1 and inv_1) and the
# counter logic. Each is pinned with -through, because the min path of a plain
# -from and -to takes another branch and another Q edge than the max path.
PATHS = (
    ("-from", "stage0/CLK", "-fall_to", "latch0/D", "-unconstrained"),
    ("-from", "stage0/CLK", "-rise_to", "latch0/D", "-unconstrained"),
    ("-from", "count1/CLK", "-through", "_24_/Y", "-rise_to", "count1/D", "-unconstrained"),
    ("-from", "count0/CLK", "-through", "_26_/Y", "-through", "_34_/Y", "-fall_to",
     "count2/D", "-unconstrained"),
)

# sta's late arrival is its max path, the early one its min path. Each mode is
# judged on the Liberty form it reads: normal on the released files with early
# and late ocv_sigma, skew_normal on the LVF form with the three moments.
SIDES = {"late": "max", "early": "min"}
MODES = ("normal", "skew_normal")
FIGURES = ("arrival", "sigma part")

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
MOMENT_LINES = ("mean", "mean_shift", "std_dev", "skewness")   # in the order sta prints them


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

def run_sta(liberty_files, netlist, sdc, top, path_args, mode, quantile, delay="max",
            export=None, subckt=None, model=None, sta="sta") -> str:
    """Run path.tcl once for the max or min path and return its report text."""
    if delay not in SIDES.values():
        raise PathError(f"path delay {delay!r} is not max or min")
    variables = design_variables(liberty_files, netlist, sdc, top, PATH_TCL, PathError)
    return run_script(PATH_TCL, {
        **variables,
        "URVARY_PATH": " ".join(path_args),
        "URVARY_MODE": mode,
        "URVARY_QUANTILE": f"{quantile:g}",
        "URVARY_DELAY": delay,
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
    "port_load":   re.compile(rf"urvary port_load (\S+) (\S+) ({NUMBER}) ({NUMBER})"),
    "begin":       re.compile(r"urvary report"),
    "finish":      re.compile(r"urvary report end"),
    "export":      re.compile(r"urvary export (\S+)"),
    "end":         re.compile(r"urvary end"),
    "startpoint":  re.compile(r"Startpoint: \S+ \(.*\)"),
    "endpoint":    re.compile(r"Endpoint: (\S+) \(.*\)"),
    "group":       re.compile(r"Path Group: \S+"),
    "type":        re.compile(r"Path Type: (max|min)"),
    "columns":     re.compile(r"\s+Slew\s+Delay\s+Variation\s+Time\s+Description"),
    "rule":        re.compile(r"-{20,}"),
    "blank":       re.compile(r""),
    "pin":         re.compile(rf"\s+({NUMBER})\s+({NUMBER})\s+({NUMBER}) ([v^]) (\S+) "
                              rf"\(([\w]+)\)"),
    "sigma":       re.compile(rf"\s+({NUMBER})\s+sigma"),
    "moment":      re.compile(rf"\s+({NUMBER})\s+(mean|mean_shift|std_dev|skewness)"),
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
    moments: dict | None = None


@dataclass
class StaPath:
    mode: str
    quantile: float
    rows: list[Row] = field(default_factory=list)
    delay_type: str = ""
    arrival: float = math.nan
    clock_edge: float | None = None
    export: str | None = None
    port_loads: dict[str, float] = field(default_factory=dict)     # net: pF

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

    @property
    def stage_moments(self) -> list[dict]:
        """Mean, mean shift, std dev and skewness of each stage, as skew_normal mode prints."""
        return [row.moments for row in self.rows if row.moments is not None]

    def stages(self) -> list[dict]:
        """Each row with variation lines, with the row before it as its input."""
        found = []
        for before, row in zip(self.rows, self.rows[1:]):
            if row.sigma is not None or row.moments is not None:
                found.append({"input": before.pin, "input_edge": before.edge,
                              "output": row.pin, "edge": row.edge, "cell": row.cell})
        return found

    def signature(self) -> list[tuple[str, str, str]]:
        return [(row.pin, row.edge, row.cell) for row in self.rows]


def _fail(number, line, reason):
    raise PathError(f"sta report line {number}: {reason}: {line!r}")


def parse_report(text: str, left_out=None) -> StaPath:
    """The one reported path; any line out of place stops the run.

    left_out, when given, is called where sta selects no path or several, and
    its text goes on the error line.
    """
    path = None
    paths = None
    state = "head"      # head, report, arrival, required, tail, done
    pending_sigma = None
    pending_moments = {}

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
        if kind == "port_load":
            if state != "head" or paths is not None:
                _fail(number, line, "port load out of place")
            net, farads = match.group(1), float(match.group(3)) + float(match.group(4))
            if not (math.isfinite(farads) and farads >= 0.0):
                _fail(number, line, "port load is not a capacitance")
            path.port_loads[net] = path.port_loads.get(net, 0.0) + farads * 1e12
            continue
        if kind == "paths":
            paths = int(match.group(1))
            if paths != 1:
                _fail(number, line, "the path arguments must select exactly one path"
                      + (left_out() if left_out else ""))
            continue
        if kind == "begin":
            if paths != 1 or state != "head":
                _fail(number, line, "report out of place")
            if not path.port_loads:
                _fail(number, line, "no port load lines before the report")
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
            if kind == "type":
                if path.delay_type:
                    _fail(number, line, "second path type")
                path.delay_type = match.group(1)
            if kind == "columns":
                state = "arrival"
            continue

        # arrival rows
        if state == "arrival":
            if kind == "pin":
                if pending_moments and len(pending_moments) != len(MOMENT_LINES):
                    _fail(number, line, "stage without all four moment lines")
                row = Row(match.group(5), EDGES[match.group(4)], match.group(6),
                          float(match.group(1)), float(match.group(3)), pending_sigma,
                          pending_moments or None)
                pending_sigma, pending_moments = None, {}
                path.rows.append(row)
            elif kind == "sigma":
                if pending_sigma is not None or pending_moments:
                    _fail(number, line, "second variation line for one stage")
                pending_sigma = float(match.group(1))
            elif kind == "moment":
                name = match.group(2)
                if pending_sigma is not None or name in pending_moments or \
                        MOMENT_LINES[len(pending_moments)] != name:
                    _fail(number, line, "moment line out of order")
                pending_moments[name] = float(match.group(1))
            elif kind == "label":
                if line.strip().endswith("edge)") and path.clock_edge is None:
                    path.clock_edge = float(match.group(2))
            elif kind == "arrival":
                if pending_sigma is not None or pending_moments:
                    _fail(number, line, "variation line without its stage")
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
    if not path.delay_type:
        raise PathError("sta report names no path type (max or min)")
    if path.launch.cell != "in":
        raise PathError(f"path starts at {path.launch.pin}, not at an input port")
    if abs(path.end.time - path.arrival) > STA_MATCH:
        raise PathError("data arrival time differs from the last pin of the path")
    if path.clock_edge is not None and abs(path.launch.time - path.clock_edge) > STA_MATCH:
        raise PathError("clock source latency is not zero, so the port is not the edge")
    return path


def left_out_note(path_args, netlist, listed=None) -> str:
    """The pending left-out arcs of the instances that the path arguments name."""
    from . import pending, sta

    listed = pending.PATH if listed is None else Path(listed)
    instances = {arg.split("/")[0] for arg in path_args if "/" in arg}
    try:
        cells = sta.check_mapping(Path(netlist).read_text())
        arcs = pending.read_left_out(listed)
    except (OSError, sta.StaError, pending.PendingError) as error:
        return f" (the left-out arcs of its cells cannot be named: {error})"
    found = [f"{arc.cell} {arc.related_pin} to {arc.pin} at {arc.corner} on {instance}"
             for instance in sorted(instances) for arc in arcs
             if cells.get(instance) == arc.cell]
    if not found:
        return ""
    return f" (left out of the written files by {listed}: {', '.join(found)})"


def sta_figures(forms: dict, netlist, sdc, top, folder: Path, path_args, subckt=None,
                model=None, sta="sta") -> dict:
    """Nominal, early and late arrival of one path in both POCV modes.

    forms maps each mode to the Liberty files that it reads. Each mode's files
    are timed in scalar mode for the nominal arrival and in the mode itself at
    quantile 3, as max and as min path. With subckt and model, the max path of
    the normal run is also exported for ngspice.
    """
    if set(forms) != set(MODES):
        raise PathError(f"Liberty forms for {sorted(forms)}, not for {list(MODES)}")
    folder.mkdir(parents=True, exist_ok=True)
    export = folder / "path" if subckt is not None else None
    for stale in folder.glob("path_*"):
        stale.unlink()

    runs = {}
    for mode in MODES:
        for run_mode in ("scalar", mode):
            for side, delay in SIDES.items():
                prefix = export if (run_mode, delay) == ("normal", "max") else None
                text = run_sta(forms[mode], netlist, sdc, top, path_args, run_mode, QUANTILE,
                               delay, prefix, subckt, model, sta)
                name = f"{mode}_{'nominal' if run_mode == 'scalar' else 'pocv'}_{delay}"
                (folder / f"sta_{name}.rpt").write_text(text)
                run = parse_report(text, lambda: left_out_note(path_args, netlist))
                if (run.mode, run.quantile, run.delay_type) != (run_mode, QUANTILE, delay):
                    raise PathError(f"sta ran in mode {run.mode} quantile {run.quantile:g} for "
                                    f"the {run.delay_type} path, not {run_mode} "
                                    f"{QUANTILE:g} {delay}")
                runs[(mode, run_mode != "scalar", side)] = run

    late = runs[("normal", True, "late")]
    if any(run.signature() != late.signature() for run in runs.values()):
        raise PathError(f"sta reported different paths for {' '.join(path_args)} in its "
                        f"{len(runs)} runs")
    for (mode, pocv, side), run in runs.items():
        printed = {"sigma": bool(run.stage_sigmas), "moments": bool(run.stage_moments)}
        wanted = {"sigma": pocv and mode == "normal", "moments": pocv and mode == "skew_normal"}
        if printed != wanted:
            raise PathError(f"sta printed {'no ' if not any(printed.values()) else ''}"
                            f"variation lines {printed} in the {'pocv' if pocv else 'scalar'} "
                            f"{mode} run of the {side} path, where {wanted} was expected")

    # One nominal arrival per side: the two forms share their nominal tables.
    # The max and min paths of a gate with two inputs differ, because the max
    # path takes the slower slew of both input arcs on to the next stage.
    nominals = {}
    for side, delay in SIDES.items():
        values = [run.delay for (_, pocv, run_side), run in runs.items()
                  if not pocv and run_side == side]
        if max(values) - min(values) > STA_MATCH:
            raise PathError(f"scalar {delay} arrivals "
                            f"{', '.join(f'{value:.6f}' for value in values)} ns differ "
                            "between the Liberty forms")
        nominals[side] = round(runs[("normal", False, side)].delay, 6)

    # the SDC's port loads, the same in every run
    for (mode, pocv, side), run in runs.items():
        if run.port_loads != late.port_loads:
            raise PathError(f"sta printed other port loads in the {mode} run of the {side} path")

    # stages with variation lines, the same in every pocv run
    stages = late.stages()
    for (mode, pocv, side), run in runs.items():
        if pocv and run.stages() != stages:
            raise PathError(f"sta printed other stages in the {mode} run of the {side} path")
    if not stages:
        raise PathError("the path holds no stage with variation lines")

    # the printed stage figures must give the arrival by sta's sum
    stage_sigmas, stage_moments = {}, {}
    for side in SIDES:
        sigmas = runs[("normal", True, side)].stage_sigmas
        arrival = runs[("normal", True, side)].delay
        expected = sta_arrival(nominals[side], "normal", side, sigmas=sigmas)
        if abs(arrival - expected) > STA_MATCH * (2 + QUANTILE * len(stages)):
            raise PathError(f"sta normal {side} arrival {arrival:.6f} ns is not {expected:.6f} "
                            f"ns from its nominal and {len(stages)} printed stage sigmas")
        moments = runs[("skew_normal", True, side)].stage_moments
        arrival = runs[("skew_normal", True, side)].delay
        expected = sta_arrival(nominals[side], "skew_normal", side, moments=moments)
        if abs(arrival - expected) > STA_MATCH * (3 + 2 * QUANTILE) * len(stages):
            raise PathError(f"sta skew_normal {side} arrival {arrival:.6f} ns is not "
                            f"{expected:.6f} ns from its nominal and {len(stages)} printed "
                            "stage moments")
        stage_sigmas[side] = sigmas
        stage_moments[side] = moments

    figures = {
        "path_args":      list(path_args),
        "clock":          late.launch.pin,
        "start":          next((stage["input"] for stage in stages
                                if stage["cell"] in LAUNCH), late.rows[1].pin),
        "end":            late.end.pin,
        "edge":           late.end.edge,
        "launch_edge":    late.launch.edge,
        "launch_slew_ns": late.launch.slew,
        "end_cell":       late.end.cell,
        "pins":           [f"{row.pin} {row.edge}" for row in late.rows],
        "stages":         stages,
        "nominal_ns":     nominals["late"],
        "nominal_side_ns": nominals,
        "stage_sigma_ns": stage_sigmas,
        "stage_moments":  stage_moments,
        "port_loads_pf":  dict(sorted(late.port_loads.items())),
        **{mode: {f"{side}_ns": round(runs[(mode, True, side)].delay, 6) for side in SIDES}
           for mode in MODES},
    }
    if export is not None:
        spice_file = folder / "path_1.sp"
        if late.export is None or not spice_file.is_file() or (folder / "path_2.sp").exists():
            raise PathError(f"write_path_spice did not write exactly one path in {folder}")
        figures["spice"] = str(spice_file)
    return figures


def path_name(figures: dict) -> str:
    return f"{figures['start']} to {figures['end']} {figures['edge']}"


def path_folder(path_args) -> str:
    """A folder name for one path's sta reports and export."""
    return re.sub(r"[^A-Za-z0-9]+", "_", " ".join(path_args)).strip("_")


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
    stage_instances: dict[str, list[str]] = field(default_factory=dict)
    stage_order: list[str] = field(default_factory=list)
    nets: dict[str, tuple[int, str | None]] = field(default_factory=dict)   # comment, driver
    clock_lines: list[int] = field(default_factory=list)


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
    stage_instances, stage_order, nets, clock_lines = {}, [], {}, []
    inside, in_source, ended, seen = None, False, False, set()
    driver = None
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
                clock_lines.append(len(body))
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
            stage_order.append(match.group(3))
            body.append(line)
            continue
        if kind == "subckt":
            if inside:
                fail("nested subcircuit")
            inside, driver = match.group(1), None
            stage_instances.setdefault(inside, [])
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
            driver = f"{match.group(1)}/{match.group(3)}"
            body.append(line)
            continue
        if kind == "comment":
            if line.startswith("* Net "):
                no_parasitics = line == "* Net has no parasitics."
                if not no_parasitics:
                    name = line.split()[2]
                    if not inside or name in nets or len(line.split()) != 3:
                        fail("net out of place")
                    nets[name] = (len(body), driver)
            body.append(line)
            continue
        if not inside:
            fail("circuit line outside the stage subcircuits")

        if kind == "instance":
            if match.group(1) in instances:
                fail("instance written twice")
            instances[match.group(1)] = match.group(3)
            stage_instances[inside].append(match.group(1))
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
                    instances, sources, gates, stage_instances, stage_order, nets,
                    clock_lines)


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


def shorten(points: list[tuple[float, float]], hold: float) -> list[tuple[float, float]]:
    """Clock points with every flat part cut to at most hold seconds."""
    if not hold > 0.0:
        raise PathError(f"hold time {hold!r} is not positive")
    shorter, cut = [points[0]], 0.0
    for (t0, v0), (t1, v1) in zip(points, points[1:]):
        if v1 == v0 and t1 - t0 > hold:
            cut += t1 - t0 - hold
        shorter.append((t1 - cut, v1))
    return shorter


def clock_points(exported: Exported, window: float) -> list[tuple[float, float]]:
    """The exported clock with each phase held for half the window.

    The design's 10 ns period leaves the path idle for most of the deck, and
    the 5 ps step then sets the cost. Half the window is the late arrival and
    a quarter nanosecond, so the path settles before the next edge.
    """
    return shorten(exported.clock_points, window / 2)


def plan(exported: Exported, figures: dict, conditions: measure.Conditions,
         window: float) -> Plan:
    edges = clock_edges(clock_points(exported, window))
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


def stage_nodes(exported: Exported, figures: dict) -> list[dict]:
    """Input and output node and edge of each stage, the export's gates against sta's stages."""
    stages = figures.get("stages")
    if not isinstance(stages, list) or not stages:
        raise PathError("sta's figures name no stages")
    if len(exported.gates) != len(stages):
        raise PathError(f"the export holds {len(exported.gates)} gate stages, sta's report "
                        f"{len(stages)} stages with variation lines")
    nodes = []
    for number, ((instance, source, target), stage) in enumerate(zip(exported.gates, stages), 1):
        output = f"{instance}/{target}"
        if output != stage.get("output"):
            raise PathError(f"stage {number} of the export ends at {output}, sta's at "
                            f"{stage.get('output')}")
        node = {"input": f"{instance}/{source}", "input_edge": stage.get("input_edge"),
                "output": output, "edge": stage.get("edge")}
        for name in ("input", "output"):
            if node[name] not in exported.top_nodes:
                raise PathError(f"stage {number} pin {node[name]} is not a node of the deck")
        if {node["input_edge"], node["edge"]} - {"rise", "fall"}:
            raise PathError(f"stage {number} edges {node['input_edge']}, {node['edge']} are "
                            "not rise or fall")
        nodes.append(node)
    return nodes


def _launch_lines(exported: Exported, figures: dict, conditions: measure.Conditions,
                  times: Plan) -> dict[int, str]:
    """Replacement lines for the launching cell's side inputs, by body index."""
    if not exported.gates:
        raise PathError("exported deck has no gate stage")

    # one launching cell, after the gates of the clock network
    sequential = [number for number, (name, _, _) in enumerate(exported.gates)
                  if exported.instances.get(name) in LAUNCH]
    if not sequential:
        instance, pin, _ = exported.gates[0]
        raise PathError(f"path starts at {instance}/{pin} "
                        f"({exported.instances.get(instance)}), which is not a clock pin of a "
                        "launching cell")
    if len(sequential) > 1:
        raise PathError("exported path holds more than one sequential stage")
    instance, pin, _ = exported.gates[sequential[0]]
    cell_name = exported.instances[instance]
    if LAUNCH[cell_name].clock != pin:
        raise PathError(f"path starts at {instance}/{pin} ({cell_name}), which is not a "
                        "clock pin of a launching cell")
    launch = LAUNCH[cell_name]

    # write_path_spice holds every side input of a gate at its sensitising level
    for name, source, _ in exported.gates:
        if name == instance:
            continue
        cell_name_of = exported.instances.get(name)
        try:
            inputs = measure.cell(cell_name_of).inputs
        except measure.CellError:
            raise PathError(f"gate {name} ({cell_name_of}) is not a known cell") from None
        held = [port for port in inputs if port != source and (name, port) not in exported.sources]
        if held:
            raise PathError(f"exported deck holds no source on side input "
                            f"{', '.join(f'{name}/{port}' for port in held)}")
    vdd = conditions.vdd

    # the first launch edge stores the opposite of the launched Q edge
    final = vdd if stage_nodes(exported, figures)[sequential[0]]["edge"] == "rise" else 0.0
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
    # the end instance counts as the load only where the last stage writes it
    last = exported.stage_order[-1] if exported.stage_order else None
    if instance in exported.stage_instances.get(last, []):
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


def _port_loads(exported: Exported, figures: dict) -> dict[int, str]:
    """The SDC's load on each output port of the path's nets, at the net's driver.

    write_path_spice writes the pins on a net but not the load that set_load
    puts on a port, so a net that leaves the design gets it back here as one
    capacitor.
    """
    loads = figures.get("port_loads_pf")
    if not isinstance(loads, dict):
        raise PathError("sta's figures hold no port loads")
    lines = {}
    for number, (net, picofarads) in enumerate(sorted(loads.items()), start=1):
        if net not in exported.nets or picofarads == 0.0:
            continue
        index, driver = exported.nets[net]
        if driver is None:
            raise PathError(f"net {net} carries a port load but no gate drives it in the deck")
        lines[index] = (f"{exported.body[index]}\n"
                        f"curvary_port{number} {driver} 0 {picofarads:.6g}p")
    return lines


def path_deck(exported: Exported, figures: dict, conditions: measure.Conditions,
              window: float, title: str) -> spice.Deck:
    times = plan(exported, figures, conditions, window)
    replaced = _launch_lines(exported, figures, conditions, times)
    replaced.update(_port_loads(exported, figures))
    for index, (time, volts) in zip(exported.clock_lines, clock_points(exported, window)):
        replaced[index] = f"+{time:.6e} {volts:.6e}"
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
        *[measure._measure(f"stage{number}",
                           f"trig v({node['input']}) val={vin:.6g} td={times.trigger:.6e} "
                           f"{node['input_edge']}=1 targ v({node['output']}) val={vout:.6g} "
                           f"td={times.trigger:.6e} {node['edge']}=1").rstrip()
          for number, node in enumerate(stage_nodes(exported, figures), start=1)],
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
    count = len(figures["stages"])
    return spice.Deck(text, ["delay", "before", "after",
                             *[f"stage{number}" for number in range(1, count + 1)]], title)



def read_delay(result: spice.Result, figures: dict, conditions: measure.Conditions) -> float:
    """Path delay of one run in ns, or NaN when it failed."""
    return read_run(result, figures, conditions)[0]


def read_run(result: spice.Result, figures: dict,
             conditions: measure.Conditions) -> tuple[float, list[float]]:
    """Path delay and stage delays of one run in ns, NaN where the run failed."""
    count = len(figures["stages"])
    failed = (math.nan, [math.nan] * count)
    if result.failed:
        return failed
    names = [f"stage{number}" for number in range(1, count + 1)]
    missing = [name for name in ["delay", "before", "after", *names]
               if name not in result.values]
    if missing:
        raise PathError(f"path run printed no {', '.join(missing)}")
    stages = [result.values[name] * 1e9 for name in names]
    vdd = conditions.vdd
    final = vdd if figures["edge"] == "rise" else 0.0
    if abs(result.values["before"] - (vdd - final)) > 0.1 * vdd:
        return failed
    if abs(result.values["after"] - final) > 0.1 * vdd:
        return failed
    return result.values["delay"] * 1e9, stages


# -----------------------------------------------------------------------------
# Monte Carlo
# -----------------------------------------------------------------------------

def simulate(exported: Exported, figures: dict, conditions_of, build: Path, samples: int,
             seed_base: int = SEED_BASE, jobs: int | None = None) -> dict:
    """Nominal delay and one delay per sample of the path and of each stage, ns.

    A failed sample stops the run.
    """
    if samples < stats.MIN_SAMPLES:
        raise PathError(f"a path skewness needs at least {stats.MIN_SAMPLES} samples")
    # The window is rounded up to a coarse grid, so that a small change of the
    # Liberty leaves the decks, and with them the cache keys, unchanged.
    late = figures["normal"]["late_ns"]
    window = WINDOW_FACTOR * late * 1e-9 + WINDOW_MARGIN
    window = math.ceil(window / WINDOW_GRID - 1e-6) * WINDOW_GRID
    runs = [(None, conditions_of(None))] + \
           [(k, conditions_of(seed_base + k)) for k in range(samples)]

    def decks(stretch, chosen):
        return [path_deck(exported, figures, conditions, stretch * window,
                          _title(figures, k, conditions))
                for k, conditions in chosen]

    label = f"path {path_name(figures)}"
    results = spice.run_decks(decks(1.0, runs), build, jobs, label=label, unit="runs")
    read = [read_run(result, figures, conditions)
            for result, (_, conditions) in zip(results, runs)]

    # a run without a crossing is repeated once, whole, with a longer window
    def missed(item):
        return math.isnan(item[0]) or any(math.isnan(value) for value in item[1])

    retry = [number for number, item in enumerate(read) if missed(item)]
    if retry:
        chosen = [runs[number] for number in retry]
        for number, result in zip(retry, spice.run_decks(decks(WINDOW_RETRY, chosen), build,
                                                         jobs)):
            read[number] = read_run(result, figures, runs[number][1])
    failed = [runs[number][0] for number, item in enumerate(read) if missed(item)]
    if failed:
        names = ", ".join("nominal" if k is None else f"sample {k}" for k in failed[:8])
        raise PathError(f"path delay not measured in {len(failed)} runs after a "
                        f"{WINDOW_RETRY}x window: {names}")
    # rounded as the result file holds them, so that a committed file is judged
    # on exactly the numbers of the run that wrote it
    delays = [item[0] for item in read]
    stages = [[item[1][number] for item in read] for number in range(len(figures["stages"]))]
    return {"nominal_ns": _number(delays[0]), "delays_ns": [_number(d) for d in delays[1:]],
            "stage_nominal_ns": [_number(values[0]) for values in stages],
            "stage_delays_ns": [[_number(d) for d in values[1:]] for values in stages],
            "retried": len(retry)}


def _title(figures: dict, k: int | None, conditions: measure.Conditions) -> str:
    run = "nominal" if k is None else f"sample {k} seed {conditions.seed}"
    return (f"urvary path {figures['start']} to {figures['end']} {figures['edge']}, "
            f"{run}, {conditions.corner}")


# -----------------------------------------------------------------------------
# Sample figures and sta's formula
# -----------------------------------------------------------------------------

def _number(value: float) -> float:
    """value at DIGITS significant digits, as a result file holds it."""
    return float(f"{float(value):.{DIGITS}g}")


def _rounded(item):
    """A record with every float at DIGITS significant digits."""
    if isinstance(item, bool) or isinstance(item, (int, str)) or item is None:
        return item
    if isinstance(item, float):
        return _number(item)
    if isinstance(item, dict):
        return {key: _rounded(value) for key, value in item.items()}
    if isinstance(item, (list, tuple)):
        return [_rounded(value) for value in item]
    raise PathError(f"cannot write {type(item).__name__} {item!r} to a result file")


def formula(mean, std_dev, skewness, mode: str, side: str):
    """sta's arrival given the moments of a one-stage path, ns.

    As measured in the OpenSTA notes (Sigma Groups in OpenSTA 3.1.0, section
    2), normal mode gives mean -+ q std dev: the released file's late sigma is
    std dev + mean shift / q and its early sigma std dev - mean shift / q, so
    nominal -+ q sigma is the mean -+ q std dev of the library's samples.
    skew_normal mode gives mean -+ std dev (q + skewness (q^2 - 1) / 6), the
    skew term with the same sign on both sides; at q = 3 that is 4 skewness / 3.
    Works on arrays as well as numbers.
    """
    if mode == "normal":
        factor = QUANTILE
    elif mode == "skew_normal":
        factor = QUANTILE + skewness * (QUANTILE ** 2 - 1) / 6
    else:
        raise PathError(f"unknown POCV mode {mode!r}")
    if side == "late":
        return mean + factor * std_dev
    if side == "early":
        return mean - factor * std_dev
    raise PathError(f"unknown side {side!r}")


def _sum(values):
    return np.sum(np.asarray(values, dtype=float), axis=0)


def sta_arrival(nominal, mode: str, side: str, sigmas=None, moments=None):
    """sta's arrival from its stage figures, as measured on sta 3.1.0, ns.

    normal mode adds the early or late stage sigmas in quadrature. skew_normal
    mode adds the mean shifts, the variances and the third moments (skewness
    times std dev cubed), and takes its bound on the sums.
    """
    sign = {"late": 1, "early": -1}.get(side)
    if sign is None:
        raise PathError(f"unknown side {side!r}")
    if mode == "normal":
        return nominal + sign * QUANTILE * np.sqrt(_sum([np.square(value) for value in sigmas]))
    if mode != "skew_normal":
        raise PathError(f"unknown POCV mode {mode!r}")
    shift = _sum([stage["mean_shift"] for stage in moments])
    variance = _sum([np.square(stage["std_dev"]) for stage in moments])
    third = _sum([stage["skewness"] * np.power(stage["std_dev"], 3) for stage in moments])
    std_dev = np.sqrt(variance)
    skewness = np.divide(third, np.power(std_dev, 3), out=np.zeros_like(std_dev),
                         where=std_dev > 0)
    return nominal + shift + sign * std_dev * (QUANTILE + skewness * (QUANTILE ** 2 - 1) / 6)


def stage_formula(nominal, stages: list[dict], mode: str, side: str):
    """sta's arrival from the sample moments of each stage, ns.

    Each stage is given as the Liberty would hold it at its own point: the
    late sigma std dev + shift / q and the early one std dev - shift / q, or
    the three moments, the shift being the stage mean less its nominal run.
    With one stage the sigma part equals that of formula() on the same
    samples. Works on arrays as well as numbers.
    """
    shifted = [{"mean_shift": np.asarray(stage["mean"]) - stage["nominal"],
                "std_dev": np.asarray(stage["std_dev"]),
                "skewness": np.asarray(stage["skewness"])} for stage in stages]
    if mode == "normal" and side in SIDES:
        sign = 1 if side == "late" else -1
        sigmas = [stage["std_dev"] + sign * stage["mean_shift"] / QUANTILE for stage in shifted]
        return sta_arrival(nominal, mode, side, sigmas=sigmas)
    return sta_arrival(nominal, mode, side, moments=shifted)


def sample_figures(delays, nominal: float, stage_delays=None, stage_nominals=None) -> dict:
    """Moments and fitted tails of the path samples, and the spread of each formula, ns.

    The moments are the sample mean, std dev (n - 1) and adjusted sample
    skewness, and the tails come from urvary.stats' skew-normal
    maximum-likelihood fit. Each spread is the standard deviation of the
    formula over the bootstrap resamples that urvary.stats draws. With the
    delays of more than one stage, the spread is that of the stage formula,
    every stage drawn with the same picks as the path.
    """
    stage_delays = [] if stage_delays is None else list(stage_delays)
    stage_nominals = [] if stage_nominals is None else list(stage_nominals)
    if len(stage_delays) != len(stage_nominals):
        raise PathError(f"{len(stage_delays)} stages of samples against "
                        f"{len(stage_nominals)} stage nominal runs")
    try:
        summary = stats.summarise(delays, nominal)
        mean, std_dev, skewness = stats.resample_moments(delays)
        stages, resampled = [], []
        for number, (values, stage_nominal) in enumerate(zip(stage_delays, stage_nominals), 1):
            if len(values) != len(delays):
                raise ValueError(f"stage {number} holds {len(values)} delays, the path "
                                 f"{len(delays)}")
            moments = stats._row_moments(stats._as_samples(values)[None, :])
            stages.append({"nominal_ns": _finite(f"stage {number} nominal", stage_nominal),
                           **{name: float(value[0]) for name, value in
                              zip(("mean_ns", "std_dev_ns", "skewness"), moments)}})
            picks = stats.resample_moments(values)
            resampled.append({"nominal": stages[-1]["nominal_ns"], "mean": picks[0],
                              "std_dev": picks[1], "skewness": picks[2]})
    except ValueError as error:
        raise PathError(f"path samples: {error}") from None

    def spread(mode, side):
        if len(stages) > 1:
            return stage_formula(nominal, resampled, mode, side)
        return formula(mean, std_dev, skewness, mode, side)

    spreads = {mode: {side: float(np.std(spread(mode, side), ddof=1)) for side in SIDES}
               for mode in MODES}
    figures = {"nominal_ns": float(nominal), "mean_ns": summary["mean"],
               "std_dev_ns": summary["std_dev"], "skewness": summary["skewness"],
               "quantile_low_ns": summary["quantile_low"],
               "quantile_high_ns": summary["quantile_high"], "spread_ns": spreads}
    if stages:
        figures["stages"] = stages
    return figures


def stage_reference(samples: dict, stages: int, mode: str, side: str) -> float:
    """The formula's arrival on the samples of a path of the given stage count, ns.

    One stage takes formula() on the path samples, as every committed
    one-stage result was judged. More stages take the stage formula, which
    starts from the ngspice nominal run of the path.
    """
    if stages == 1:
        moments = [_finite(f"ngspice {name}", samples.get(name))
                   for name in ("mean_ns", "std_dev_ns", "skewness")]
        return formula(*moments, mode, side)
    measured = samples.get("stages")
    if not isinstance(measured, list) or len(measured) != stages:
        count = len(measured) if isinstance(measured, list) else "no"
        raise PathError(f"sta reports {stages} stages, the samples hold {count} measured stages")
    figures = []
    for number, stage in enumerate(measured, start=1):
        if not isinstance(stage, dict):
            raise PathError(f"stage {number} of the samples is not a set of moments")
        figures.append({key: _finite(f"ngspice stage {number} {name}", stage.get(name))
                        for key, name in (("nominal", "nominal_ns"), ("mean", "mean_ns"),
                                          ("std_dev", "std_dev_ns"), ("skewness", "skewness"))})
    nominal = _finite("ngspice nominal", samples.get("nominal_ns"))
    return float(stage_formula(nominal, figures, mode, side))


# -----------------------------------------------------------------------------
# Judge
# -----------------------------------------------------------------------------

def _finite(name, value):
    if isinstance(value, bool) or not isinstance(value, (int, float)) \
            or not math.isfinite(value):
        raise PathError(f"{name} {value!r} cannot be judged")
    return float(value)


def chance(bound: float, spread: float, counts: tuple[int, int]) -> float:
    """Chance that a correct Liberty misses a gate by sampling alone.

    The path formula's bootstrap spread stands for the ngspice side; the
    library's figure is taken to spread as the same formula on its own sample
    count, so its spread is the path's scaled by the square root of the counts
    (urvary.verify.chance). This holds because each stage's samples stand for
    the cell's at the library point. The two sides are taken
    as independent with a normal difference; the spread that interpolation
    between grid points adds or removes is left out, and sta's and ngspice's
    nominal runs do not scatter.
    """
    liberty_samples, path_samples = counts
    try:
        return verify.chance(bound, spread, liberty_samples, path_samples)
    except ValueError as error:
        raise PathError(f"expected miss rate: {error}") from None


def judge_path(opensta: dict, samples: dict, counts: tuple[int, int]) -> list[dict]:
    """Arrival and sigma part of each mode and side against sta's formula.

    The arrival bound is ARRIVAL_LIMIT of the formula's arrival. The sigma part
    is sta's arrival less sta's nominal of the same side against the formula's
    arrival less the ngspice nominal run, bound SIGMA_LIMIT of the latter or
    SIGMA_FLOOR, whichever is larger.
    """
    stages = opensta.get("stages")
    if isinstance(stages, bool) or not isinstance(stages, int) or stages < 1:
        raise PathError(f"OpenSTA stage count {stages!r} cannot be judged")
    sides = opensta.get("nominal_side_ns")
    if not isinstance(sides, dict):
        raise PathError("OpenSTA nominal of each side missing")
    spice_nominal = _finite("ngspice nominal", samples.get("nominal_ns"))
    items = []
    for mode in MODES:
        for side in SIDES:
            nominal = _finite(f"OpenSTA {side} nominal", sides.get(side))
            arrival = _finite(f"OpenSTA {mode} {side}", opensta.get(mode, {}).get(f"{side}_ns"))
            expected = stage_reference(samples, stages, mode, side)
            spread = _finite(f"spread of {mode} {side}",
                             samples.get("spread_ns", {}).get(mode, {}).get(side))
            part = expected - spice_nominal
            for figure, value, reference, bound in (
                    ("arrival", arrival, expected, ARRIVAL_LIMIT * abs(expected)),
                    ("sigma part", arrival - nominal, part,
                     max(SIGMA_LIMIT * abs(part), SIGMA_FLOOR))):
                error = value - reference
                items.append({"mode": mode, "side": side, "figure": figure,
                              "opensta_ns": value, "formula_ns": reference, "error_ns": error,
                              "bound_ns": bound, "chance": chance(bound, spread, counts),
                              "pass": abs(error) <= bound})
    return items


def finding(opensta: dict, samples: dict) -> list[dict]:
    """sta's early and late arrival against the fitted tails of the samples; never a gate."""
    items = []
    for mode in MODES:
        for side, key, tail in (("early", "quantile_low_ns", stats.TAIL_LOW),
                                ("late", "quantile_high_ns", stats.TAIL_HIGH)):
            value = _finite(f"OpenSTA {mode} {side}", opensta[mode][f"{side}_ns"])
            quantile = _finite(f"ngspice {key}", samples[key])
            items.append({"mode": mode, "side": side, "tail": tail, "opensta_ns": value,
                          "quantile_ns": quantile, "difference_ns": value - quantile,
                          "relative": (value - quantile) / quantile})
    return items


# ---------------------------------------------------------------- printing

def header_line(name: str, opensta: dict, samples: dict, count: int,
                retried: int | None = None) -> str:
    text = (f"path {name}: OpenSTA nominal {opensta['nominal_ns']:.4f} ns; ngspice nominal "
            f"{samples['nominal_ns']:.4f} ns, {count} samples mean {samples['mean_ns']:.4f} ns "
            f"std dev {samples['std_dev_ns'] * 1e3:.2f} ps skewness {samples['skewness']:+.3f}")
    return text + (f", {retried} runs retried" if retried is not None else "")


def stage_lines(name: str, entry: dict) -> list[str]:
    """The sample moments of each stage beside the stage figures sta printed."""
    measured = entry["ngspice"].get("stages", [])
    opensta = entry["opensta"]
    lines = []
    for number, stage in enumerate(measured):
        late = opensta["stage_moments"]["late"][number]
        lines.append(
            f"stage {number + 1} of path {name}, {opensta['stage_pins'][number]}: ngspice "
            f"nominal {stage['nominal_ns']:.4f} ns, mean {stage['mean_ns']:.4f} ns, std dev "
            f"{stage['std_dev_ns'] * 1e3:.2f} ps, skewness {stage['skewness']:+.3f}; OpenSTA "
            f"late sigma {opensta['stage_sigma_ns']['late'][number] * 1e3:.2f} ps, early sigma "
            f"{opensta['stage_sigma_ns']['early'][number] * 1e3:.2f} ps, std dev "
            f"{late['std_dev'] * 1e3:.2f} ps, mean shift {late['mean_shift'] * 1e3:+.2f} ps, "
            f"skewness {late['skewness']:+.3f}")
    return lines


def gate_line(name: str, item: dict) -> str:
    status = "PASS" if item["pass"] else "FAIL"
    where = f"{status} path {name}, {item['mode']}, {item['side']}, {item['figure']}"
    if item["figure"] == "arrival":
        figures = (f"OpenSTA {item['opensta_ns']:.4f} ns, formula {item['formula_ns']:.4f} ns, "
                   f"error {100 * item['error_ns'] / abs(item['formula_ns']):+.2f} % "
                   f"(bound {100 * ARRIVAL_LIMIT:g} %)")
    else:
        figures = (f"OpenSTA {item['opensta_ns'] * 1e3:+.2f} ps, formula "
                   f"{item['formula_ns'] * 1e3:+.2f} ps, error {item['error_ns'] * 1e3:+.2f} ps "
                   f"(bound {item['bound_ns'] * 1e3:.2f} ps)")
    return f"{where}: {figures}, expected miss rate {100 * item['chance']:.2f} %"


def finding_line(name: str, item: dict) -> str:
    return (f"finding path {name}, {item['mode']}, {item['side']}: OpenSTA "
            f"{item['opensta_ns']:.4f} ns, fitted {100 * item['tail']:.3f} % point of the "
            f"samples {item['quantile_ns']:.4f} ns, difference "
            f"{item['difference_ns'] * 1e3:+.2f} ps ({100 * item['relative']:+.2f} %)")


def total_line(gates: list[dict], counts: tuple[int, int]) -> str:
    missed = sum(not item["pass"] for item in gates)
    expected = sum(item["chance"] for item in gates)
    return (f"gates: {len(gates)} judged, {missed} missed; {expected:.2f} misses expected by "
            f"sampling alone from a correct Liberty (sigma from {counts[0]} samples, path "
            f"from {counts[1]} samples)")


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


def opensta_figures(figures: dict) -> dict:
    """sta's figures of one path as the judge reads them."""
    return {"nominal_ns": figures["nominal_ns"], "nominal_side_ns": figures["nominal_side_ns"],
            "stages": len(figures["stages"]), **{mode: figures[mode] for mode in MODES}}


def path_entry(figures: dict, simulated: dict, counts: tuple[int, int]) -> dict:
    """One path of a result: sta's figures, the samples, the gates and the finding."""
    samples = sample_figures(simulated["delays_ns"], simulated["nominal_ns"],
                             simulated["stage_delays_ns"], simulated["stage_nominal_ns"])
    opensta = {**opensta_figures(figures),
               "stage_pins": [f"{stage['output']} {stage['edge']}" for stage in figures["stages"]],
               "stage_sigma_ns": figures["stage_sigma_ns"],
               "stage_moments": figures["stage_moments"]}
    return {
        "name":      path_name(figures),
        "path_args": list(figures["path_args"]),
        "pins":      list(figures["pins"]),
        "stages":    len(figures["stages"]),
        "opensta":   opensta,
        "ngspice":   {**samples, "retried": simulated["retried"]},
        "gates":     judge_path(opensta, samples, counts),
        "finding":   finding(opensta, samples),
        "delays_ns": list(simulated["delays_ns"]),
        "stage_nominal_ns": list(simulated["stage_nominal_ns"]),
        "stage_delays_ns": [list(values) for values in simulated["stage_delays_ns"]],
    }


def result_record(command: str, corner: str, entries: list[dict], samples: int,
                  seed_base: int, hashes: dict, liberty_samples: int,
                  run: dict | None = None) -> dict:
    """A result; without run it holds no date, commit or time, so that it is byte-stable."""
    record = {"generator": GENERATOR, "format": FORMAT, "command": command}
    if run is not None:
        record["run"] = run
    record.update({
        "corner": corner,
        "samples": samples,
        "seeds": [seed_base, seed_base + samples - 1],
        "models": "tt_mm",
        "step_ps": STEP * 1e12,
        "liberty_samples": liberty_samples,
        "liberty_sha256": dict(sorted(hashes.items())),
        "formula": {"normal": "mean -+ 3 std dev",
                    "skew_normal": "mean -+ std dev (3 + 4 skewness / 3)",
                    "applied_to": "the path samples where the path holds one stage, else "
                                  "each stage's samples, summed as sta sums its stages"},
        "paths": entries,
        "expected_misses": sum(item["chance"] for entry in entries for item in entry["gates"]),
    })
    return _rounded(record)


def write_result(record: dict, path: Path) -> Path:
    path = Path(path)
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text(json.dumps(record, indent=1) + "\n")
    return path


SAMPLE_FIELDS = ("nominal_ns", "mean_ns", "std_dev_ns", "skewness", "quantile_low_ns",
                 "quantile_high_ns")
MATCH = 1e-8        # relative; a result file holds nine significant digits


def _same(a: float, b: float) -> bool:
    return abs(a - b) <= MATCH * max(abs(a), abs(b)) + 1e-12


def read_result(path: Path) -> dict:
    """A result, every field it is judged on present, and its moments those of its delays.

    Each path gets "samples": its sample figures recomputed from the delays.
    """
    path = Path(path)
    if not path.is_file():
        raise PathError(f"committed path result {path} missing")
    try:
        record = json.loads(path.read_text())
    except ValueError as error:
        raise PathError(f"{path}: not JSON: {error}") from error
    if not isinstance(record, dict):
        raise PathError(f"{path}: not a JSON object")
    if record.get("generator") != GENERATOR:
        raise PathError(f"{path}: written by {record.get('generator')!r}, not {GENERATOR}")
    if record.get("format") != FORMAT:
        raise PathError(f"{path}: result form {record.get('format', 1)!r}, not {FORMAT}; a "
                        f"form 1 result holds one path in normal mode without its samples, "
                        f"and must be made again")
    for key, kind in (("corner", str), ("samples", int), ("seeds", list),
                      ("liberty_samples", int), ("liberty_sha256", dict), ("paths", list)):
        if isinstance(record.get(key), bool) or not isinstance(record.get(key), kind):
            raise PathError(f"{path}: field {key} missing or not a {kind.__name__}")
    count = record["samples"]
    if count < stats.MIN_SAMPLES:
        raise PathError(f"{path}: {count} samples, at least {stats.MIN_SAMPLES} are needed")
    if len(record["seeds"]) != 2 or record["seeds"][1] - record["seeds"][0] + 1 != count:
        raise PathError(f"{path}: seeds {record['seeds']} do not hold {count} samples")
    if not record["liberty_sha256"] or not all(
            isinstance(value, str) and re.fullmatch(r"[0-9a-f]{64}", value)
            for value in record["liberty_sha256"].values()):
        raise PathError(f"{path}: liberty_sha256 holds no SHA-256 digests")
    if not record["paths"]:
        raise PathError(f"{path}: no paths")

    for number, entry in enumerate(record["paths"], start=1):
        where = f"{path}: path {number}"
        if not isinstance(entry, dict):
            raise PathError(f"{where} is not a JSON object")
        for key, kind in (("name", str), ("path_args", list), ("pins", list),
                          ("ngspice", dict), ("delays_ns", list)):
            if not isinstance(entry.get(key), kind):
                raise PathError(f"{where}: field {key} missing or not a {kind.__name__}")
        delays = entry["delays_ns"]
        if len(delays) != count:
            raise PathError(f"{where}: {len(delays)} delays, not {count}")
        for name, value in [("delay", value) for value in delays] + \
                [(name, entry["ngspice"].get(name)) for name in SAMPLE_FIELDS]:
            _finite(f"{where} {name}", value)
        stages = entry.get("stages", 1)
        if isinstance(stages, bool) or not isinstance(stages, int) or stages < 1:
            raise PathError(f"{where}: stage count {stages!r} is not a positive integer")
        stage_delays = entry.get("stage_delays_ns")
        stage_nominals = entry.get("stage_nominal_ns")
        if stages > 1 and not (isinstance(stage_delays, list) and
                               isinstance(stage_nominals, list) and
                               len(stage_delays) == len(stage_nominals) == stages):
            raise PathError(f"{where}: {stages} stages without the delays and nominal run of "
                            "each")
        for values in stage_delays or []:
            if not isinstance(values, list):
                raise PathError(f"{where}: stage delays are not a list")
            for value in values:
                _finite(f"{where} stage delay", value)
        samples = sample_figures(delays, entry["ngspice"]["nominal_ns"], stage_delays,
                                 stage_nominals)
        changed = [name for name in SAMPLE_FIELDS
                   if not _same(samples[name], entry["ngspice"][name])]
        for number, stage in enumerate(samples.get("stages", []), start=1):
            stored = entry["ngspice"].get("stages")
            if not isinstance(stored, list) or len(stored) != len(samples["stages"]) or \
                    not isinstance(stored[number - 1], dict):
                changed.append("stage moments")
                break
            changed += [f"stage {number} {name}" for name, value in stage.items()
                        if not isinstance(stored[number - 1].get(name), (int, float)) or
                        not _same(value, stored[number - 1][name])]
        if changed:
            raise PathError(f"{where}: {', '.join(changed)} differ from its delays")
        entry["samples"] = samples
    if len({tuple(entry["path_args"]) for entry in record["paths"]}) != len(record["paths"]):
        raise PathError(f"{path}: a path is listed twice")
    return record


def check_committed(record: dict, corner: str, hashes: dict, figures: list[dict],
                    liberty_samples: int) -> tuple[list[str], list[dict]]:
    """Stale reasons, and the gates and finding of each committed path on today's sta.

    figures holds sta's figures of each path in PATHS, from the current Liberty.
    The gates are judged even when the result is stale, so that a figure miss
    is always printed.
    """
    reasons = []
    if record["corner"] != corner:
        reasons.append(f"stale: committed result is for {record['corner']}, not {corner}")
    recorded = record["liberty_sha256"]
    for name in sorted(set(recorded) | set(hashes)):
        if name not in hashes:
            reasons.append(f"stale: {name} was read by the committed run and is gone")
        elif name not in recorded:
            reasons.append(f"stale: {name} was not read by the committed run")
        elif recorded[name] != hashes[name]:
            reasons.append(f"stale: SHA-256 of {name} differs from the committed run")

    counts = (liberty_samples, record["samples"])
    entries = {tuple(entry["path_args"]): entry for entry in record["paths"]}
    wanted = [tuple(item["path_args"]) for item in figures]
    if sorted(entries) != sorted(wanted):
        reasons.append(f"stale: committed paths {sorted(' '.join(a) for a in entries)} are "
                       f"not {sorted(' '.join(a) for a in wanted)}")
    judged = []
    for item in figures:
        entry = entries.get(tuple(item["path_args"]))
        if entry is None:
            continue
        name = path_name(item)
        if entry["pins"] != item["pins"]:
            reasons.append(f"stale: path {name} now runs through {', '.join(item['pins'])}, "
                           f"the committed run through {', '.join(entry['pins'])}")
        if entry.get("stages", 1) != len(item["stages"]):
            reasons.append(f"stale: path {name} now holds {len(item['stages'])} stages, the "
                           f"committed run {entry.get('stages', 1)}")
            continue
        opensta = opensta_figures(item)
        judged.append({"name": name, "opensta": opensta, "samples": entry["samples"],
                       "gates": judge_path(opensta, entry["samples"], counts),
                       "finding": finding(opensta, entry["samples"])})
    return reasons, judged
