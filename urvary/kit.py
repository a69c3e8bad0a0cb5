# -----------------------------------------------------------------------------
# kit.py: kit header, model sections and cell views
# -----------------------------------------------------------------------------

import json
import os
import re
from pathlib import Path


class KitError(RuntimeError):
    pass


KIT = "sky130A"
LIBRARY = "sky130_fd_sc_hd"
HEADER_CORNER = "tt_025C_1v80"

# ------------------------------------------------------------------ paths ---


def pdk_root() -> Path:
    root = os.environ.get("PDK_ROOT")
    if not root:
        raise KitError("PDK_ROOT is not set")
    return Path(root)


def kit_dir(kit: str = KIT) -> Path:
    path = pdk_root() / kit
    if not path.is_dir():
        raise KitError(f"kit {kit} not found under {pdk_root()}")
    return path


def liberty_path(corner: str = HEADER_CORNER, kit: str = KIT) -> Path:
    path = kit_dir(kit) / "libs.ref" / LIBRARY / "lib" / f"{LIBRARY}__{corner}.lib"
    if not path.is_file():
        raise KitError(f"no Liberty for {corner} in kit {kit}: {path}")
    return path


def models_path(kit: str = KIT) -> Path:
    path = kit_dir(kit) / "libs.tech" / "combined" / "sky130.lib.spice"
    if not path.is_file():
        raise KitError(f"no combined model library in kit {kit}: {path}")
    return path


def lef_path(kit: str = KIT) -> Path:
    path = kit_dir(kit) / "libs.ref" / LIBRARY / "lef" / f"{LIBRARY}.lef"
    if not path.is_file():
        raise KitError(f"no LEF in kit {kit}: {path}")
    return path


# ----------------------------------------------------------- header reader ---

REQUIRED = (
    "library", "delay_model", "time_unit", "voltage_unit", "current_unit",
    "pulling_resistance_unit", "leakage_power_unit", "capacitive_load_unit",
    "input_threshold_pct_rise", "input_threshold_pct_fall",
    "output_threshold_pct_rise", "output_threshold_pct_fall",
    "slew_lower_threshold_pct_rise", "slew_lower_threshold_pct_fall",
    "slew_upper_threshold_pct_rise", "slew_upper_threshold_pct_fall",
    "slew_derate_from_library", "nom_process", "nom_temperature", "nom_voltage",
    "default_max_transition", "operating_conditions", "voltage_map",
    "driver_waveform", "driver_model", "default_operating_conditions",
)

KEPT = set(REQUIRED) | {
    "default_input_pin_cap", "default_output_pin_cap", "default_inout_pin_cap",
    "default_fanout_load", "default_cell_leakage_power",
    "default_leakage_power_density",
}

ATTRIBUTE = re.compile(r'^(\w+)\s*:\s*("?)([^";]*)\2\s*;$')
COMPLEX = re.compile(r"^(\w+)\s*\((.*)\)\s*;?$")
GROUP = re.compile(r"^(\w+)\s*\(([^)]*)\)\s*\{$")
CONTINUED = re.compile(r'^"[^"]*"\s*,?\s*\\?$|^"[^"]*"\s*\)\s*;$')


def _value(text: str):
    try:
        return float(text)
    except ValueError:
        return text


def _numbers(text: str) -> list[float]:
    text = text.strip().strip('"')
    return [float(item) for item in text.split(",")]


def _strings(text: str) -> list[str]:
    return [item.strip().strip('"') for item in text.split(",")]


def _logical_lines(text: str):
    """Yield (line number, statement) with backslash continuations joined."""
    pending, start = "", 0
    for number, raw in enumerate(text.splitlines(), 1):
        line = raw.strip()
        if not pending:
            start = number
        if line.endswith("\\"):
            pending += line[:-1].strip() + " "
            continue
        yield start, (pending + line).strip()
        pending = ""
    if pending:
        raise KitError(f"line {start}: continuation runs past the end of the header")


def parse_header(text: str, source: str = "header") -> dict:
    """Read a Liberty library header up to its first cell group."""
    header: dict = {"voltage_map": {}}
    stack: list[tuple[str, list[str]]] = []
    operating: dict = {}
    waveform: dict = {}
    in_comment = False

    for number, line in _logical_lines(text):
        where = f"{source}:{number}"

        # comments
        if in_comment:
            if "*/" in line:
                in_comment = False
                line = line.split("*/", 1)[1].strip()
            else:
                continue
        if line.startswith("/*"):
            if "*/" not in line:
                in_comment = True
                continue
            line = line.split("*/", 1)[1].strip()
        if not line:
            continue

        # end of header
        if line.startswith("cell") and GROUP.match(line):
            break

        # groups
        match = GROUP.match(line)
        if match:
            name, args = match.group(1), _strings(match.group(2))
            if name == "library" and stack:
                raise KitError(f"{where}: nested library group")
            if name == "library":
                header["library"] = args[0]
            elif name == "operating_conditions":
                operating = {"name": args[0]}
            elif name == "normalized_driver_waveform":
                waveform = {"template": args[0]}
            stack.append((name, args))
            continue
        if line == "}":
            if not stack:
                raise KitError(f"{where}: unbalanced closing brace")
            name, _ = stack.pop()
            if name == "operating_conditions":
                header["operating_conditions"] = operating
            elif name == "normalized_driver_waveform":
                header["driver_waveform"] = waveform
            continue
        if not stack:
            raise KitError(f"{where}: statement outside the library group: {line}")
        context = stack[-1][0]

        # simple attributes
        match = ATTRIBUTE.match(line)
        if match:
            name, value = match.group(1), _value(match.group(3).strip())
            if context == "library":
                if name in KEPT:
                    header[name] = value
            elif context == "operating_conditions":
                operating[name] = value
            elif context == "normalized_driver_waveform":
                waveform["name" if name == "driver_waveform_name" else name] = value
            continue

        # complex attributes
        match = COMPLEX.match(line)
        if match:
            name, args = match.group(1), match.group(2)
            if context == "library" and name == "capacitive_load_unit":
                scale, unit = _strings(args)
                header[name] = [float(scale), unit]
            elif context == "library" and name == "voltage_map":
                net, volts = _strings(args)
                header["voltage_map"][net] = float(volts)
            elif context == "normalized_driver_waveform" and name in ("index_1", "index_2"):
                waveform[name] = _numbers(args)
            elif context == "normalized_driver_waveform" and name == "values":
                waveform["values"] = [_numbers(row) for row in re.findall(r'"([^"]*)"', args)]
            elif name in ("define", "technology", "library_features", "fanout_length",
                          "index_1", "index_2", "values"):
                pass
            else:
                raise KitError(f"{where}: unknown statement: {line}")
            continue

        raise KitError(f"{where}: unparsed header line: {line}")
    else:
        raise KitError(f"{source}: no cell group after the header")

    missing = [name for name in REQUIRED if name not in header or header[name] in ({}, "")]
    if missing:
        raise KitError(f"{source}: header lacks {', '.join(missing)}")
    for name in ("name", "voltage", "process", "temperature"):
        if name not in header["operating_conditions"]:
            raise KitError(f"{source}: operating_conditions lacks {name}")
    for name in ("name", "index_1", "index_2", "values"):
        if name not in header["driver_waveform"]:
            raise KitError(f"{source}: normalized_driver_waveform lacks {name}")
    return header


def read_header(path: Path) -> dict:
    if not Path(path).is_file():
        raise KitError(f"Liberty not found: {path}")
    with open(path) as handle:
        head = []
        for line in handle:
            head.append(line)
            if re.match(r"\s*cell\s*\(", line):
                break
    return parse_header("".join(head), str(path))


def ramp_fraction(header: dict) -> float:
    """Share of the full input ramp spent between the slew thresholds."""
    lower = header["slew_lower_threshold_pct_rise"]
    upper = header["slew_upper_threshold_pct_rise"]
    if (lower, upper) != (header["slew_lower_threshold_pct_fall"],
                          header["slew_upper_threshold_pct_fall"]):
        raise KitError("rise and fall slew thresholds differ")
    waveform = header["driver_waveform"]
    if waveform["name"] != "ramp" or waveform["index_2"][0] != 0.0:
        raise KitError(f"driver waveform {waveform['name']} is not a ramp")

    # every row must be a straight line from 0 to 1
    for slew, row in zip(waveform["index_1"], waveform["values"]):
        full = row[-1] / waveform["index_2"][-1]
        for volts, time in zip(waveform["index_2"], row):
            if abs(time - volts * full) > 1e-6 * max(full, 1e-9):
                raise KitError(f"driver waveform row at {slew} is not a straight ramp")
        fraction = slew * header["slew_derate_from_library"] / full
        if abs(fraction - (upper - lower) / 100.0) > 1e-4:
            raise KitError(f"driver waveform at {slew} does not match the slew thresholds")
    return (upper - lower) / 100.0


# ------------------------------------------------------------ model sections ---


def model_section(section: str, kit: str = KIT) -> str:
    """The lines of one .lib section with its includes made absolute."""
    path = models_path(kit)
    lines, inside, found = [], False, False
    for raw in path.read_text().splitlines():
        words = raw.split()
        if words[:2] == [".lib", section]:
            inside, found = True, True
            continue
        if inside and words[:2] == [".endl", section]:
            inside = False
            continue
        if not inside:
            continue
        if words and words[0].lower() == ".include":
            target = path.parent / words[1].strip("\"'")
            if not target.is_file():
                raise KitError(f"section {section} includes a missing file: {target}")
            lines.append(f".include {target}")
        elif words and words[0].lower() == ".lib":
            raise KitError(f"section {section} nests a .lib statement: {raw}")
        else:
            lines.append(raw)
    if not found:
        raise KitError(f"no section {section} in {path}")
    if inside:
        raise KitError(f"section {section} has no .endl in {path}")
    return "\n".join(lines) + "\n"


def write_models(section: str, out_dir: Path, kit: str = KIT) -> Path:
    out_dir.mkdir(parents=True, exist_ok=True)
    target = out_dir / f"models_{section}.spice"
    text = f"* {kit} combined models, section {section}, written out by urvary\n"
    target.write_text(text + model_section(section, kit))
    return target


# -------------------------------------------------------------- cell views ---


def cell_area(cell: str, kit: str = KIT) -> float:
    text = lef_path(kit).read_text()
    match = re.search(rf"^MACRO {re.escape(cell)}\s*$(.*?)^END {re.escape(cell)}\s*$",
                      text, re.M | re.S)
    if not match:
        raise KitError(f"no MACRO {cell} in the LEF")
    size = re.search(r"^\s*SIZE\s+([\d.]+)\s+BY\s+([\d.]+)\s*;", match.group(1), re.M)
    if not size:
        raise KitError(f"MACRO {cell} has no SIZE")
    return round(float(size.group(1)) * float(size.group(2)), 6)


def kit_indices(cell: str, corner: str = HEADER_CORNER, kit: str = KIT) -> dict:
    """Index values of the cell's delay tables in the kit Liberty, keyed by related pin."""
    text = liberty_path(corner, kit).read_text()
    start = text.find(f'cell ("{cell}")')
    if start < 0:
        raise KitError(f"no cell {cell} in the {corner} Liberty")
    end = text.find("\n    cell (", start + 1)
    body = text[start:end if end > 0 else len(text)]

    indices: dict = {}
    for timing in re.finditer(r"timing \(\) \{(.*?)timing_type : \"(\w+)\";", body, re.S):
        block = timing.group(1)
        related = re.search(r'related_pin : "(\w+)";', block)
        table = re.search(r'cell_(?:rise|fall) \("\w+"\) \{\s*index_1\("([^"]*)"\);\s*'
                          r'index_2\("([^"]*)"\);', block)
        if related and table:
            indices[related.group(1)] = (_numbers(table.group(1)), _numbers(table.group(2)))
    if not indices:
        raise KitError(f"cell {cell} has no delay tables in the {corner} Liberty")
    return indices


# ------------------------------------------------------------------- setup ---


def setup(build_dir: Path, kit: str = KIT) -> dict:
    """Write build/kit/header.json and the two model sections."""
    out = build_dir / "kit"
    out.mkdir(parents=True, exist_ok=True)
    header = read_header(liberty_path(HEADER_CORNER, kit))
    ramp_fraction(header)
    (out / "header.json").write_text(json.dumps(header, indent=1) + "\n")
    for section in ("tt", "tt_mm"):
        write_models(section, out, kit)
    return header


def short_name(cell_name: str) -> str:
    return cell_name.removeprefix(f"{LIBRARY}__")


def load_header(build_dir: Path) -> dict:
    return load_step(build_dir / "kit" / "header.json", "kit")


# -------------------------------------------------------------- step files ---


class StepError(KitError):
    """A file that an earlier step writes is missing or unreadable."""


def step_file(path: Path, step: str) -> Path:
    """The file that urvary STEP writes, which must exist."""
    if not Path(path).is_file():
        raise StepError(f"{path} missing: run urvary {step} first")
    return Path(path)


def step_files(folder: Path, pattern: str, step: str) -> list[Path]:
    files = sorted(Path(folder).glob(pattern))
    if not files:
        raise StepError(f"{folder} holds no {pattern}: run urvary {step} first")
    return files


def load_step(path: Path, step: str) -> dict:
    """The JSON record that urvary STEP writes."""
    try:
        data = json.loads(step_file(path, step).read_text())
    except (OSError, ValueError) as error:
        raise StepError(f"{path} unreadable ({error}): run urvary {step} again") from None
    if not isinstance(data, dict):
        raise StepError(f"{path} holds no record of urvary {step}: run urvary {step} again")
    return data
