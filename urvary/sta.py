# -----------------------------------------------------------------------------
# sta.py: operating points of sequential arcs from OpenSTA
# -----------------------------------------------------------------------------

import fcntl
import json
import math
import os
import re
import shutil
import subprocess
from dataclasses import dataclass, field
from pathlib import Path


class StaError(RuntimeError):
    pass


# ----------------------------------------------------------------- constants

# Delay arcs of each cell and the input edges that launch them.
ARCS = {
    "sky130_fd_sc_hd__dfrtp_4":   (("CLK",     "Q",    ("rise",)),
                                   ("RESET_B", "Q",    ("fall",))),
    "sky130_fd_sc_hd__dlxtp_1":   (("GATE",    "Q",    ("rise",)),
                                   ("D",       "Q",    ("rise", "fall"))),
    "sky130_fd_sc_hd__sdfxtp_1":  (("CLK",     "Q",    ("rise",)),),
    "sky130_fd_sc_hd__edfxtp_1":  (("CLK",     "Q",    ("rise",)),),
    "sky130_fd_sc_hd__dlclkp_2":  (("CLK",     "GCLK", ("rise", "fall")),),
    "sky130_fd_sc_hd__sdlclkp_4": (("CLK",     "GCLK", ("rise", "fall")),),
    "sky130_fd_sc_hd__inv_1":     (("A",       "Y",    ("rise", "fall")),),
    "sky130_fd_sc_hd__nand2_1":   (("A",       "Y",    ("rise", "fall")),
                                   ("B",       "Y",    ("rise", "fall"))),
    "sky130_fd_sc_hd__nor2_1":    (("A",       "Y",    ("rise", "fall")),
                                   ("B",       "Y",    ("rise", "fall"))),
}

DCALC_TCL      = Path(__file__).parent / "tcl" / "dcalc.tcl"
LOAD_TOLERANCE = 1e-6    # pF
CLUSTER_SPREAD = 0.10
CLUSTER_MOST   = 3

EDGES = {"^": "rise", "v": "fall"}

# A design folder holds RTL with its Yosys script, or a netlist already mapped.
SCRIPT = "synth.ys"
MAPPED = "mapped.v"

# Mapping
UNITS      = ("time_unit", "voltage_unit", "current_unit", "pulling_resistance_unit",
              "leakage_power_unit", "capacitive_load_unit")
STORAGE    = re.compile(r"\b(?:ff|latch|ff_bank|latch_bank)\s*\(")
NET_SUFFIX = "_q"

# The default abc script of Yosys 0.69 ends in &nf, which crashes on a
# library without a buffer cell, so the mapping runs the older map command.
ABC_SCRIPT = "+strash;map"


# ------------------------------------------------------------------ tools

def _tool(name):
    path = shutil.which(name)
    if path is None:
        raise StaError(f"{name} not found on PATH")
    return path


def _run(command, cwd=None, env=None):
    try:
        return subprocess.run(command, cwd=cwd, env=env, capture_output=True,
                              text=True, check=False)
    except OSError as error:
        raise StaError(f"cannot run {command[0]}: {error}") from error


def corner_conditions(corner):
    """Supply (V) and temperature (C) encoded in a corner name such as tt_025C_1v80."""
    match = re.fullmatch(r"[a-z]+_(n?)(\d+)C_(\d+)v(\d+)", corner)
    if match is None:
        raise StaError(f"corner name {corner!r} is not of the form tt_025C_1v80")
    sign, temp, volts, fraction = match.groups()
    temperature = -float(temp) if sign else float(temp)
    return float(f"{volts}.{fraction}"), temperature


# -------------------------------------------------------------- synthesis

def synthesise(liberty_files, design_dir, netlist, script=None, yosys="yosys"):
    """Map the design with Yosys and return the written netlist.

    A failed run leaves the netlist and its log as they were.
    """
    netlist = Path(netlist).resolve()
    files = {netlist: temporary(netlist), log_of(netlist): temporary(log_of(netlist))}
    try:
        _map(liberty_files, design_dir, files[netlist], files[log_of(netlist)], script, yosys)
        replace(files, netlist.parent)
    finally:
        discard(files)
    return netlist


def _map(liberty_files, design_dir, netlist, log, script=None, yosys="yosys"):
    """Run Yosys, writing exactly the netlist and log named, and check the mapping."""
    design_dir = Path(design_dir).resolve()
    script = Path(script).resolve() if script else design_dir / "synth.ys"
    liberty_files = [Path(path).resolve() for path in liberty_files]

    for path in [script, *liberty_files]:
        if not path.is_file():
            raise StaError(f"missing file {path}")
    if not liberty_files:
        raise StaError("no Liberty file given")
    binary = _tool(yosys)

    netlist.parent.mkdir(parents=True, exist_ok=True)
    joined = temporary(netlist.with_name("combinational.lib"))
    # Yosys splits commands at blanks and semicolons and keeps quotes in a
    # script name, so such paths are refused rather than quoted.
    for path in [script, netlist, joined, *liberty_files]:
        if re.search(r"[\s;\"]", str(path)):
            raise StaError(f"path {path} holds a blank, quote or semicolon")
    sequential, combinational, storage = split_liberty(liberty_files)

    # abc keeps converted libraries in one folder per user under /tmp, which
    # every run shares, so the cache is turned off.
    commands = ["libcache -scl -disable"]
    commands += [f"read_liberty -lib {path}" for path in liberty_files]
    commands.append(f"script {script}")
    if sequential:
        commands.append("dfflibmap " + " ".join(f"-liberty {path}" for path in sequential))
    if combinational:
        commands.append(f"abc -script {ABC_SCRIPT} -liberty {joined}")
    commands.append("opt_clean")
    if storage:
        commands.append(f"rename -wire -move-to-cell -suffix {NET_SUFFIX} "
                        + " ".join(f"t:{cell}" for cell in storage))
    commands += ["select -assert-none t:$*", f"write_verilog -noattr {netlist}"]
    for path in (netlist, log):
        path.unlink(missing_ok=True)

    try:
        if combinational:
            join_liberty(combinational, joined)
        result = _run([binary, "-q", "-l", str(log), "-p", "; ".join(commands)],
                      cwd=design_dir)
    finally:
        joined.unlink(missing_ok=True)
    check_yosys(result, log)
    if not netlist.is_file():
        raise StaError(f"yosys wrote no netlist {netlist}")

    return check_mapping(netlist.read_text())


# ------------------------------------------------------------ Liberty files

@dataclass
class Library:
    path: Path
    opening: str
    header: list
    templates: dict
    cells: dict
    units: dict


def _squeeze(text):
    return re.sub(r"\s+", "", text).replace('"', "").lower()


def read_library(path):
    """Header statements, templates and cell groups of one Liberty file."""
    path = Path(path)
    if not path.is_file():
        raise StaError(f"missing Liberty file {path}")
    text = re.sub(r"/\*.*?\*/", "", path.read_text(errors="replace"), flags=re.DOTALL)
    opening = re.match(r"\s*library\s*\(\s*\"?[\w.]+\"?\s*\)\s*\{", text)
    if opening is None:
        raise StaError(f"{path}: no library group")

    header, templates, cells = [], {}, {}
    depth, statement, group, end = 1, opening.end(), None, None
    for token in re.compile(r'"[^"]*"|[{};]').finditer(text, opening.end()):
        char = token.group()
        if char == "{":
            if depth == 1:
                group = statement
            depth += 1
        elif char == ";" and depth == 1:
            header.append(text[statement:token.end()])
            statement = token.end()
        elif char == "}":
            depth -= 1
            if depth == 0:
                end = token.end()
                break
            if depth == 1:
                body = text[group:token.end()]
                head = re.match(r"\s*(\w+)\s*\(\s*\"?([^\"()]*?)\"?\s*\)\s*\{", body)
                if head is None:
                    raise StaError(f"{path}: unreadable group {body.split('{')[0].strip()!r}")
                kind, name = head.groups()
                if kind == "cell":
                    if name in cells:
                        raise StaError(f"{path}: cell {name} is given twice")
                    cells[name] = body
                else:
                    header.append(body)
                    if kind.endswith("_template"):
                        templates[name] = body
                statement = token.end()
    if end is None:
        raise StaError(f"{path}: unbalanced braces")
    if text[end:].strip():
        raise StaError(f"{path}: text after the library group")

    units = {}
    for name in UNITS:
        match = re.search(rf"\b{name}\s*(?::\s*([^;]+)|\(([^)]*)\))\s*;", "".join(header))
        units[name] = _squeeze(match.group(1) or match.group(2)) if match else None
    return Library(path, text[:opening.end()], header, templates, cells, units)


def split_liberty(liberty_files):
    """Sequential files, combinational files and the storage cell names.

    A file is sequential when any of its cells holds an ff or latch group.
    """
    sequential, combinational, storage = [], [], []
    for path in liberty_files:
        library = read_library(path)
        if not library.cells:
            raise StaError(f"{path}: no cell group")
        found = [name for name, body in library.cells.items() if STORAGE.search(body)]
        (sequential if found else combinational).append(path)
        storage += found
    return sequential, combinational, storage


def join_liberty(liberty_files, target):
    """Write the cells of several Liberty files as one library under the first file's header."""
    libraries = [read_library(path) for path in liberty_files]
    if not libraries:
        raise StaError("no Liberty file to join")
    first = libraries[0]
    header = list(first.header)
    templates = dict(first.templates)
    cells = {}
    for library in libraries:
        if not library.cells:
            raise StaError(f"{library.path}: no cell group")
        for name in UNITS:
            if library.units[name] != first.units[name]:
                raise StaError(f"{library.path}: {name} {library.units[name]} differs from "
                               f"{first.units[name]} of {first.path}")

        # a template of a later file is carried over, as its tables name it
        for name, body in library.templates.items():
            if name not in templates:
                templates[name] = body
                header.append(body)
            elif _squeeze(templates[name]) != _squeeze(body):
                raise StaError(f"{library.path}: template {name} differs from the one of "
                               "an earlier file")

        for name, body in library.cells.items():
            if name in cells:
                raise StaError(f"cell {name} is given twice, in {cells[name][0]} and "
                               f"{library.path}")
            cells[name] = (library.path, body)

    Path(target).write_text(first.opening + "".join(header)
                            + "".join(body for _, body in cells.values()) + "\n}\n")
    return Path(target)


def check_yosys(result, log):
    """Stop on a failed run or on any warning in its log."""
    text = Path(log).read_text() if Path(log).exists() else ""
    if result.returncode != 0:
        tail = (result.stderr or text).strip().splitlines()[-5:]
        raise StaError("yosys failed: " + " | ".join(tail))
    warnings = [line for line in text.splitlines() if line.startswith("Warning:")]
    if warnings:
        raise StaError(f"yosys warned: {warnings[0]}")


# ------------------------------------------------------------ output files

def log_of(netlist):
    return Path(netlist).with_suffix(".yosys.log")


def temporary(path):
    """A name beside path that no other process writes."""
    path = Path(path)
    return path.with_name(f"{path.name}.{os.getpid()}.tmp")


def replace(files, folder):
    """Rename each temporary onto its final name, in the order given.

    The renames hold a lock on folder, so that of two runs in one build the
    files in place all come from the same run.
    """
    descriptor = os.open(folder, os.O_RDONLY)
    try:
        fcntl.flock(descriptor, fcntl.LOCK_EX)
        for final, written in files.items():
            os.replace(written, final)
    finally:
        os.close(descriptor)


def discard(files):
    for written in files.values():
        Path(written).unlink(missing_ok=True)


def check_mapping(verilog):
    """Return the cell type of each instance; stop on any generic cell."""
    if re.search(r"^\s*always\b", verilog, re.MULTILINE):
        raise StaError("mapped netlist still holds behavioural logic")
    cells = {}
    for match in re.finditer(r"^\s+(\\?\$?[\w$]+)\s+([\w\\$.\[\]]+)\s*\($",
                             verilog, re.MULTILINE):
        kind, name = match.groups()
        if "$" in kind:
            raise StaError(f"generic cell {kind} ({name}) left in mapped netlist")
        cells[name] = kind
    if not cells:
        raise StaError("mapped netlist holds no cell")
    return cells


# ---------------------------------------------------------- mapped netlist

def design_form(design_dir):
    """rtl for a folder holding synth.ys, mapped for one holding mapped.v."""
    design_dir = Path(design_dir)
    if not design_dir.is_dir():
        raise StaError(f"design folder {design_dir} not found")
    script, mapped = (design_dir / SCRIPT).is_file(), (design_dir / MAPPED).is_file()
    if script and mapped:
        raise StaError(f"design folder {design_dir} holds both {SCRIPT} and {MAPPED}: keep "
                       "one")
    if not script and not mapped:
        raise StaError(f"design folder {design_dir} holds neither {SCRIPT} (RTL) nor "
                       f"{MAPPED} (mapped netlist)")
    return "rtl" if script else "mapped"


def read_netlist(netlist, top, log, yosys="yosys"):
    """Cell type of each instance of a mapped netlist, as Yosys reads it.

    The netlist must be flat, its one module named after the design.
    """
    netlist, log = Path(netlist).resolve(), Path(log)
    if not netlist.is_file():
        raise StaError(f"missing file {netlist}")
    binary = _tool(yosys)
    written = temporary(log.with_suffix(".json"))
    for path in (netlist, written):
        if re.search(r"[\s;\"]", str(path)):
            raise StaError(f"path {path} holds a blank, quote or semicolon")
    commands = [f"read_verilog {netlist}", f"hierarchy -top {top}", f"write_json {written}"]
    log.unlink(missing_ok=True)
    try:
        check_yosys(_run([binary, "-q", "-l", str(log), "-p", "; ".join(commands)]), log)
        modules = json.loads(written.read_text())["modules"]
    finally:
        written.unlink(missing_ok=True)

    others = sorted(name for name in modules if name != top)
    if others:
        raise StaError(f"{netlist.name} holds modules besides {top} ({', '.join(others)}); "
                       "flatten it first")
    cells = {}
    for name, body in modules[top]["cells"].items():
        if "$" in body["type"]:
            raise StaError(f"generic cell {body['type']} ({name}) in {netlist.name}")
        cells[name] = body["type"]
    if not cells:
        raise StaError(f"{netlist.name} holds no cell")
    return cells


# ------------------------------------------------------------ Liberty pins

def _group_end(text, start):
    """Index just past the brace that closes the group opened at text[start]."""
    depth = 0
    quoted = False
    for index in range(start, len(text)):
        char = text[index]
        if char == '"':
            quoted = not quoted
        elif quoted:
            continue
        elif char == "{":
            depth += 1
        elif char == "}":
            depth -= 1
            if depth == 0:
                return index + 1
    raise StaError("unbalanced braces in Liberty group")


def _flatten(body):
    """Group body with every nested group removed."""
    parts = []
    position = 0
    while True:
        opening = body.find("{", position)
        if opening < 0:
            parts.append(body[position:])
            return "".join(parts)
        parts.append(body[position:opening])
        position = _group_end(body, opening)


def pin_capacitances(liberty_files, cells):
    """Rise and fall capacitance (pF) of every pin of the named cells."""
    found = {}
    for path in liberty_files:
        path = Path(path)
        if not path.is_file():
            raise StaError(f"missing Liberty file {path}")
        text = re.sub(r"/\*.*?\*/", "", path.read_text(), flags=re.DOTALL)

        units = re.search(r"capacitive_load_unit\s*\(\s*([\d.]+)\s*,\s*\"?(\w+)\"?\s*\)", text)
        if units is None or float(units.group(1)) != 1.0 or units.group(2).lower() != "pf":
            raise StaError(f"{path}: capacitive_load_unit is not 1 pF")
        time_unit = re.search(r"time_unit\s*:\s*\"?([\w.]+)\"?\s*;", text)
        if time_unit is None or time_unit.group(1) != "1ns":
            raise StaError(f"{path}: time_unit is not 1ns")

        for cell in cells:
            match = re.search(r"\bcell\s*\(\s*\"?%s\"?\s*\)\s*\{" % re.escape(cell), text)
            if match is None:
                continue
            if cell in found:
                raise StaError(f"cell {cell} is defined in more than one Liberty file")
            body = text[match.end() - 1:_group_end(text, match.end() - 1)]
            found[cell] = _cell_pins(body)

    missing = sorted(set(cells) - set(found))
    if missing:
        raise StaError(f"no Liberty file defines {', '.join(missing)}")
    return {(cell, pin): caps for cell, pins in found.items() for pin, caps in pins.items()}


def _cell_pins(body):
    pins = {}
    for match in re.finditer(r"\bpin\s*\(\s*\"?(\w+)\"?\s*\)\s*\{", body):
        end = _group_end(body, match.end() - 1)
        attributes = dict(re.findall(r"(\w+)\s*:\s*([-+0-9.eE]+)\s*;",
                                     _flatten(body[match.end():end - 1])))
        if "capacitance" not in attributes:
            continue
        plain = float(attributes["capacitance"])
        pins[match.group(1)] = {
            "rise": float(attributes.get("rise_capacitance", plain)),
            "fall": float(attributes.get("fall_capacitance", plain)),
        }
    return pins


# ------------------------------------------------------------------- sta run

def run_dcalc(liberty_files, netlist, sdc, top, sta="sta", arcs=None, ties=None):
    """Run dcalc.tcl in OpenSTA and return its report text.

    ties names the output pins of cells without arcs, whose fanout is reported
    and whose loads are held constant.
    """
    variables = design_variables(liberty_files, netlist, sdc, top, DCALC_TCL)
    variables["URVARY_ARCS"] = " ".join(f"{cell} {start} {end}"
                                        for cell, cell_arcs in (arcs or ARCS).items()
                                        for start, end, _ in cell_arcs)
    variables["URVARY_TIES"] = " ".join(f"{cell} {pin}" for cell, pins in (ties or {}).items()
                                        for pin in pins)
    return run_script(DCALC_TCL, variables, sta)


def design_variables(liberty_files, netlist, sdc, top, script, error=StaError):
    """Script variables naming the design's files, each of which must exist."""
    for path in [*liberty_files, netlist, sdc, script]:
        if not Path(path).is_file():
            raise error(f"missing file {path}")
    return {
        "URVARY_LIBERTY": " ".join("{%s}" % Path(path).resolve() for path in liberty_files),
        "URVARY_NETLIST": str(Path(netlist).resolve()),
        "URVARY_TOP": top,
        "URVARY_SDC": str(Path(sdc).resolve()),
    }


def run_script(script, variables, sta="sta", error=StaError):
    """Run a Tcl script in OpenSTA with URVARY_* variables; return its report."""
    binary = shutil.which(sta)
    if binary is None:
        raise error(f"{sta} not found on PATH")
    environment = dict(os.environ)
    environment.update(variables)
    try:
        result = subprocess.run([binary, "-no_init", "-no_splash", "-exit", str(script)],
                                env=environment, capture_output=True, text=True, check=False)
    except OSError as failure:
        raise error(f"cannot run {sta}: {failure}") from failure
    if result.returncode < 0:
        raise error(f"sta crashed with signal {-result.returncode}")
    if result.returncode > 128:
        raise error(f"sta crashed with exit status {result.returncode}")
    if result.returncode != 0:
        # sta sends Tcl's stderr to its own report, so the reason is on stdout
        lines = (result.stderr + result.stdout).strip().splitlines() or ["no message"]
        raise error(f"sta failed ({result.returncode}): {lines[-1]}")
    if result.stderr.strip():
        raise error(f"sta wrote to stderr: {result.stderr.strip().splitlines()[0]}")
    return result.stdout


# ---------------------------------------------------------------- report

NUMBER = r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?"

PATTERNS = {
    "design":   re.compile(r"urvary design (\S+)"),
    "instance": re.compile(r"urvary instance (\S+) (\S+)"),
    "arc":      re.compile(r"urvary arc (\S+) (\S+) (\S+)"),
    "constant": re.compile(r"urvary constant (\S+) (\S+) (\S+)"),
    "net":      re.compile(r"urvary net (\S+) (\S+)"),
    "wire":     re.compile(rf"urvary wire ({NUMBER}) ({NUMBER})"),
    "load":     re.compile(r"urvary load (\S+) (\S+) (\S+)"),
    "port":     re.compile(rf"urvary port (\S+) ({NUMBER}) ({NUMBER}) ({NUMBER}) ({NUMBER})"),
    "end":      re.compile(r"urvary end"),
    "library":  re.compile(r"Library: (\S+)"),
    "cell":     re.compile(r"Cell: (\S+)"),
    "sense":    re.compile(r"Arc sense: \w+"),
    "type":     re.compile(r"Arc type: [\w /]+"),
    "edge":     re.compile(r"(\S+) ([v^]) -> (\S+) ([v^])"),
    "pvt":      re.compile(rf"P = ({NUMBER}) V = ({NUMBER}) T = ({NUMBER})"),
    "axis":     re.compile(rf"(?:-------|\|)\s+(input_net_transition|total_output_net_capacitance)"
                           rf" = ({NUMBER})"),
    "columns":  re.compile(rf"\|(?:\s+{NUMBER})+"),
    "rule":     re.compile(r"v\s+-+"),
    "row":      re.compile(rf"{NUMBER} \|(?:\s+{NUMBER})+"),
    "value":    re.compile(rf"(?:Table value|PVT scale factor|Delay|Slew|Driver waveform slew)"
                           rf" = ({NUMBER})"),
    "blank":    re.compile(r""),
    "divider":  re.compile(r"\.{10,}"),
}


@dataclass
class TimingArc:
    start_edge: str
    end_edge: str
    slews: list = field(default_factory=list)
    loads: list = field(default_factory=list)


@dataclass
class Fanout:
    net: str
    wire: float = None
    pins: list = field(default_factory=list)
    ports: float = 0.0
    names: list = field(default_factory=list)


def _fail(number, line, reason):
    raise StaError(f"report line {number}: {reason}: {line!r}")


def parse_report(text, corner):
    """Read dcalc.tcl output into instances, arcs and fanouts; stop on any unknown line."""
    vdd, temperature = corner_conditions(corner)
    design = None
    ended = False
    instances = {}
    arcs = {}
    fanouts = {}
    instance = arc = fanout = timing = None

    for number, line in enumerate(text.splitlines(), start=1):
        line = line.rstrip()
        if "(ideal clock)" in line:
            _fail(number, line, "ideal clock, set_propagated_clock is missing")
        if ended:
            _fail(number, line, "text after end of report")

        kind, match = None, None
        for name, pattern in PATTERNS.items():
            match = pattern.fullmatch(line)
            if match:
                kind = name
                break
        if kind is None:
            _fail(number, line, "unrecognised line")
        if design is None and kind != "design":
            _fail(number, line, "report does not start with the design")

        # structure
        if kind == "design":
            if design is not None:
                _fail(number, line, "second design line")
            design = match.group(1)
        elif kind == "instance":
            instance = match.group(1)
            if instance in instances:
                _fail(number, line, "instance reported twice")
            instances[instance] = match.group(2)
            arc = fanout = timing = None
        elif kind in ("arc", "constant"):
            name, start, end = match.groups()
            if name != instance or (name, start, end) in arcs:
                _fail(number, line, "arc out of place")
            # an arc from a pin that a tie holds is not reported
            arc = (name, start, end) if kind == "arc" else None
            arcs[(name, start, end)] = [] if kind == "arc" else None
            fanout = timing = None
        elif kind == "net":
            pin, net = match.groups()
            if instance is None or not pin.startswith(instance + "/") or pin in fanouts:
                _fail(number, line, "net out of place")
            if net == "unconnected":
                _fail(number, line, "output is unconnected")
            fanout = fanouts[pin] = Fanout(net)
            arc = timing = None
        elif kind in ("wire", "load", "port"):
            if fanout is None:
                _fail(number, line, "fanout line outside a net")
            if kind == "wire":
                if fanout.wire is not None:
                    _fail(number, line, "second wire line")
                fanout.wire = float(match.group(2))
            elif kind == "load":
                fanout.pins.append((match.group(2), match.group(3)))
                fanout.names.append(match.group(1))
            else:
                fanout.ports += float(match.group(3)) + float(match.group(5))
        elif kind == "end":
            ended = True

        # delay calculation
        else:
            if arc is None:
                _fail(number, line, "delay report outside an arc")
            if kind == "cell" and match.group(1) != instances[instance]:
                _fail(number, line, f"cell differs from {instances[instance]}")
            elif kind == "edge":
                start, start_edge, end, end_edge = match.groups()
                if (start, end) != arc[1:]:
                    _fail(number, line, f"pins differ from {arc[1]} -> {arc[2]}")
                timing = TimingArc(EDGES[start_edge], EDGES[end_edge])
                arcs[arc].append(timing)
            elif kind == "pvt":
                if abs(float(match.group(2)) - vdd) > 1e-6:
                    _fail(number, line, f"supply differs from {vdd} V of {corner}")
                if abs(float(match.group(3)) - temperature) > 1e-6:
                    _fail(number, line, f"temperature differs from {temperature} C of {corner}")
            elif kind == "axis":
                if timing is None:
                    _fail(number, line, "table before its arc")
                value = float(match.group(2))
                if match.group(1) == "input_net_transition":
                    if value <= 0.0:
                        _fail(number, line, "zero input slew (ideal clock or missing input transition)")
                    timing.slews.append(value)
                else:
                    if value <= 0.0:
                        _fail(number, line, "zero load")
                    timing.loads.append(value)

    if design is None:
        raise StaError("empty report")
    if not ended:
        raise StaError("report is truncated (no end line)")
    for pin, fanout in fanouts.items():
        if fanout.wire is None:
            raise StaError(f"net section of {pin} has no wire line")
    return design, instances, arcs, fanouts


def check_loads(fanouts, pin_caps, loads, tolerance=LOAD_TOLERANCE, instances=None):
    """Compare each output load with the sum of its fanout pin capacitances.

    OpenSTA adds the driver's own pin capacitance to its load, which only a
    three-state output carries, so instances (name to cell) brings it in.
    """
    for (pin, edge), load in sorted(loads.items()):
        if pin not in fanouts:
            raise StaError(f"report has no fanout section for {pin}")
        fanout = fanouts[pin]
        expected = fanout.wire + fanout.ports
        instance, port = pin.rsplit("/", 1)
        own = pin_caps.get(((instances or {}).get(instance), port))
        if own:
            expected += own[edge]
        for cell, port in fanout.pins:
            if (cell, port) not in pin_caps:
                raise StaError(f"no capacitance for {cell}/{port} on net {fanout.net}")
            expected += pin_caps[(cell, port)][edge]
        if abs(load - expected) > tolerance:
            raise StaError(f"{pin} {edge} load {load:.9f} pF differs from fanout sum "
                           f"{expected:.9f} pF by more than {tolerance} pF")


def read_report(text, corner, pin_caps, known=None, ties=None):
    """Operating point of every expected arc, checked against the fanout.

    known gives the arcs of each cell (sta.ARCS by default) and ties the output
    pins of cells without arcs. An arc whose input a tie output drives is held,
    listed in the third item returned and given no operating point.
    """
    known, ties = known or ARCS, ties or {}
    design, instances, arcs, fanouts = parse_report(text, corner)

    # pins on the nets of tie outputs, then of outputs whose every arc is held
    tied = {name for pin, fanout in fanouts.items()
            if instances.get(pin.rsplit("/", 1)[0]) in ties for name in fanout.names}
    while True:
        carried = {name for pin, fanout in fanouts.items() for name in fanout.names
                   if name not in tied and _held_output(pin, arcs)}
        if not carried:
            break
        tied |= carried

    points = []
    held = []
    loads = {}
    for instance, cell in sorted(instances.items()):
        if cell in ties and cell not in known:
            continue
        if cell not in known:
            raise StaError(f"instance {instance}: no delay arcs known for cell {cell}")
        for start, end, edges in known[cell]:
            timings = arcs.get((instance, start, end))
            if (instance, start, end) in arcs and timings is None:
                # a tied input that fixes the output holds the other inputs' arcs too
                driven = [f"{instance}/{other}" in tied for other, to, _ in known[cell]
                          if to == end and (instance, other, to) in arcs]
                if not any(driven):
                    raise StaError(f"{instance} {start} -> {end}: held constant, but no tie "
                                   f"output drives {instance}, directly or through gates "
                                   "whose every arc is held")
                held.append({"instance": instance, "cell": cell, "from": start, "to": end})
                continue
            if not timings:
                raise StaError(f"report has no section for {instance} {start} -> {end}")
            slew = {}
            output = {}
            for timing in timings:
                if not timing.slews or not timing.loads:
                    raise StaError(f"{instance} {start} -> {end}: table axis missing")
                if len(set(timing.slews)) != 1 or len(set(timing.loads)) != 1:
                    raise StaError(f"{instance} {start} -> {end}: tables disagree")
                for name, table, value in (("slew", slew, timing.slews[0]),
                                           ("load", output, timing.loads[0])):
                    edge = timing.start_edge if name == "slew" else timing.end_edge
                    if table.setdefault(edge, value) != value:
                        raise StaError(f"{instance} {start} -> {end}: {edge} {name} differs "
                                       "between timing arcs")
            if sorted(slew) != sorted(edges):
                raise StaError(f"{instance} {start} -> {end}: input edges {sorted(slew)}, "
                               f"expected {list(edges)}")

            for edge, value in output.items():
                key = (f"{instance}/{end}", edge)
                if loads.setdefault(key, value) != value:
                    raise StaError(f"{instance}/{end} {edge} load differs between arcs")

            # One capacitor loads both output edges in the testbench, so the
            # arc's load is the mean of the rise and fall loads.
            points.append({
                "instance":    instance,
                "cell":        cell,
                "from":        start,
                "to":          end,
                "slew":        {edge: slew[edge] for edge in edges},
                "load":        round(sum(output.values()) / len(output), 9),
                "output_load": dict(sorted(output.items())),
            })

    check_loads(fanouts, pin_caps, loads, instances=instances)
    return design, points, held


def _held_output(pin, arcs):
    """True where the report holds every arc into an output pin."""
    instance, output = pin.rsplit("/", 1)
    into = [timings for (name, _, end), timings in arcs.items()
            if name == instance and end == output]
    return bool(into) and all(timings is None for timings in into)


# -------------------------------------------------------------- entry point

def operating_points(corner, liberty_files, design_dir, build_dir, sdc=None,
                     sta="sta", yosys="yosys", known=None, ties=None):
    """Map or read the design, run OpenSTA and write build/ops/CORNER.json.

    known and ties are as for read_report. Every file is written under a
    temporary name and renamed into place only once all steps have passed, the
    netlist last, so that no netlist is in place before its own operating
    points and a failed run leaves the old files as they were.
    """
    corner_conditions(corner)
    known, ties = known or ARCS, ties or {}
    design_dir = Path(design_dir)
    form = design_form(design_dir)
    build_dir = Path(build_dir).resolve()
    design = design_dir.resolve().name
    sdc = Path(sdc) if sdc else design_dir / f"{design}.sdc"
    if not sdc.is_file():
        raise StaError(f"missing file {sdc}")
    output_dir = build_dir / "ops"
    netlist = build_dir / design / "mapped.v"

    report_file, ops_file = output_dir / f"{corner}.dcalc.rpt", output_dir / f"{corner}.json"
    files = {final: temporary(final) for final in (report_file, ops_file, log_of(netlist),
                                                   netlist)}
    try:
        output_dir.mkdir(parents=True, exist_ok=True)
        if form == "rtl":
            mapped = _map(liberty_files, design_dir, files[netlist], files[log_of(netlist)],
                          yosys=yosys)
        else:
            netlist.parent.mkdir(parents=True, exist_ok=True)
            mapped = read_netlist(design_dir / MAPPED, design, files[log_of(netlist)], yosys)
            shutil.copyfile(design_dir / MAPPED, files[netlist])
        cells = sorted(set(mapped.values()))
        unknown = [cell for cell in cells if cell not in known and cell not in ties]
        if unknown:
            raise StaError(f"design uses cells without known arcs: {', '.join(unknown)}")

        report = run_dcalc(liberty_files, files[netlist], sdc, design, sta=sta, arcs=known,
                           ties=ties)
        files[report_file].write_text(report)

        pin_caps = pin_capacitances(liberty_files, cells)
        top, points, held = read_report(report, corner, pin_caps, known, ties)
        if top != design:
            raise StaError(f"report is for design {top}, expected {design}")

        result = {"corner": corner, "design": design, "arcs": points}
        if held:
            result["held"] = held
        files[ops_file].write_text(json.dumps(result, indent=2) + "\n")
        replace(files, build_dir)
    finally:
        discard(files)
    return result


# -------------------------------------------------------------- clustering

def _within(value, grid, tolerance):
    return abs(value - grid) <= tolerance * grid * (1.0 + 1e-12)


def cluster(values, tolerance=CLUSTER_SPREAD, most=CLUSTER_MOST):
    """Grid values, at most `most`, within `tolerance` of the values they stand for."""
    if most < 2:
        raise StaError("a grid needs room for at least two values")
    values = sorted(float(value) for value in values)
    if not values:
        raise StaError("no values to cluster")
    if values[0] <= 0.0 or not all(math.isfinite(value) for value in values):
        raise StaError(f"cannot cluster non-positive or non-finite values {values}")

    groups = []
    for value in values:
        if groups and _within(value, groups[-1][0], tolerance):
            groups[-1].append(value)
        else:
            groups.append([value])

    # The outer groups keep their extreme values so that the grid spans every
    # design point and no point needs extrapolation.
    if len(groups) == 1:
        return [groups[0][0]]
    grid = [groups[0][0], groups[-1][-1]]
    interior = []
    for group in groups[1:-1]:
        centre = math.exp(sum(math.log(value) for value in group) / len(group))
        interior.append(min(group, key=lambda value: (abs(math.log(value / centre)), value)))

    # interior values nearest log-spaced targets
    picks = min(most - 2, len(interior))
    low, high = math.log(grid[0]), math.log(grid[1])
    for step in range(1, picks + 1):
        target = low + (high - low) * step / (picks + 1)
        best = min(interior, key=lambda value: (abs(math.log(value) - target), value))
        interior.remove(best)
        grid.append(best)
    return sorted(grid)


def sigma_grid(ops_arcs, cell, from_pin, edge, span, tolerance=CLUSTER_SPREAD,
               most=CLUSTER_MOST):
    """Slew and load index of one arc's sigma table, and the design points between them.

    span gives the pin's declared range, ((least slew, max_transition), (least
    load, max_capacitance)); its ends join the design's clustered values, so
    that a timer never extends the sigma past the measured points.
    """
    points = []
    for arc in ops_arcs:
        if arc["cell"] != cell or arc["from"] != from_pin:
            continue
        if edge not in arc["slew"]:
            raise StaError(f"{arc['instance']} {from_pin}: no {edge} slew")
        points.append((float(arc["slew"][edge]), float(arc["load"])))
    if not points:
        raise StaError(f"no operating point for {cell} {from_pin} {edge}")

    axes = []
    for name, values, (low, high) in zip(("slew", "load"), zip(*points), span):
        if not 0.0 < low < high:
            raise StaError(f"{cell} {from_pin}: declared {name} range {low} to {high} is empty")
        outside = [value for value in values
                   if value < low * (1 - 1e-9) or value > high * (1 + 1e-9)]
        if outside:
            raise StaError(f"{cell} {from_pin} {edge}: design {name} {outside[0]:.6g} lies "
                           f"outside the declared range {low:.6g} to {high:.6g}")
        inner = [value for value in cluster(values, tolerance, most)
                 if not _within(value, low, tolerance) and not _within(value, high, tolerance)]
        axes.append(sorted([low] + inner + [high]))
    slews, loads = axes

    offgrid = sorted({(slew, load) for slew, load in points
                      if not (any(_within(slew, grid, tolerance) for grid in slews)
                              and any(_within(load, grid, tolerance) for grid in loads))})
    return slews, loads, offgrid
