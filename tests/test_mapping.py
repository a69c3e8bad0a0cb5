# -----------------------------------------------------------------------------
# test_mapping.py: Yosys maps designs with the corner's files
# -----------------------------------------------------------------------------

import re
import shutil
import subprocess
from collections import Counter
from pathlib import Path

import pytest

from urvary import sta
from urvary.sta import StaError

ROOT          = Path(__file__).resolve().parents[1]
CASES         = ROOT / "tests" / "cases" / "mapping"
CORNER        = ROOT / "lib" / "sky130_fd_sc_hd" / "tt_025C_1v80"
FLOP          = "sky130_fd_sc_hd__dfrtp_4"
LATCH         = "sky130_fd_sc_hd__dlxtp_1"
SEQUENTIAL    = sorted(path for path in CORNER.glob("*.lib") if path.stem in (FLOP, LATCH))
WRITTEN       = sorted(CORNER.glob("*.lib"))
COMBINATIONAL = sorted(CASES.glob("*.lib"))
INVERTER      = CASES / "sky130_fd_sc_hd__inv_1.lib"
NAND          = CASES / "sky130_fd_sc_hd__nand2_1.lib"
GATES         = {"sky130_fd_sc_hd__inv_1", "sky130_fd_sc_hd__nand2_1", "sky130_fd_sc_hd__nor2_1"}


def yosys(script: str, cwd: Path = ROOT) -> subprocess.CompletedProcess:
    if not shutil.which("yosys"):
        pytest.fail("yosys is not on PATH")
    return subprocess.run(["yosys", "-q", "-p", script], cwd=cwd, capture_output=True,
                          text=True, check=False)


def variant(tmp_path: Path, source: Path, old: str, new: str, name: str = None) -> Path:
    text = source.read_text()
    assert old in text
    path = tmp_path / (name or source.name)
    path.write_text(text.replace(old, new))
    return path


# ------------------------------------------------------------ storage cells

def map_shifter(libraries: list[Path]) -> subprocess.CompletedProcess:
    liberty = " ".join(f"-liberty {path}" for path in libraries)
    return yosys(f"read_verilog {CASES / 'shifter.v'}; synth -top shifter -flatten; "
                 f"dfflibmap {liberty}; opt_clean; tee -o /dev/stdout stat")


def test_committed_corner_maps_every_storage_cell():
    assert len(SEQUENTIAL) == 2, f"expected the two written files in {CORNER}"
    run = map_shifter(SEQUENTIAL)
    assert run.returncode == 0, run.stderr[-2000:]
    report = run.stdout
    assert not re.search(r"\$_(DFF|DFFE|SDFF|ALDFF|DLATCH)\w*", report), report
    assert re.search(r"\b3\s+sky130_fd_sc_hd__dfrtp_4\b", report), report
    assert re.search(r"\b2\s+sky130_fd_sc_hd__dlxtp_1\b", report), report


def test_flop_file_alone_cannot_map_the_latches():
    flops = [path for path in SEQUENTIAL if FLOP in path.name]
    run = map_shifter(flops)
    assert run.returncode != 0 and "DLATCH" in run.stderr


# ------------------------------------------------------- one joined library

def test_abc_refuses_a_one_cell_file():
    run = yosys(f"libcache -scl -disable; read_slang counter.v; synth -top counter -flatten; "
                f"abc -script {sta.ABC_SCRIPT} -liberty {INVERTER}", cwd=CASES / "counter")
    assert run.returncode != 0
    assert "Library with only 1 cell classes cannot be used" in run.stdout + run.stderr


def test_flow_hands_abc_the_joined_file(tmp_path, monkeypatch):
    seen = []
    run = sta._run

    def spy(command, cwd=None, env=None):
        steps = command[command.index("-p") + 1].split("; ")
        abc = [step for step in steps if step.startswith("abc ")]
        joined = Path(abc[0].split("-liberty ")[1]) if abc else None
        seen.append((steps, abc, joined.read_text() if joined else None))
        return run(command, cwd, env)

    monkeypatch.setattr(sta, "_run", spy)
    netlist = sta.synthesise(SEQUENTIAL + COMBINATIONAL, CASES / "counter", tmp_path / "mapped.v")

    [(steps, abc, joined)] = seen
    assert len(abc) == 1
    assert not any(str(path) in abc[0] for path in COMBINATIONAL)
    assert sorted(re.findall(r'^\s*cell \("(\w+)"\)', joined, re.M)) == sorted(GATES)
    assert [step for step in steps if step.startswith("dfflibmap")] == \
        ["dfflibmap " + " ".join(f"-liberty {path}" for path in SEQUENTIAL)]
    cells = Counter(sta.check_mapping(netlist.read_text()).values())
    assert cells[FLOP] == 3 and cells[LATCH] == 3 and set(cells) <= GATES | {FLOP, LATCH}
    assert not list(tmp_path.glob("*.lib*"))


def test_missing_combinational_file_fails(tmp_path):
    with pytest.raises(StaError, match="missing file .*absent.lib"):
        sta.synthesise(SEQUENTIAL + [tmp_path / "absent.lib"], CASES / "counter",
                       tmp_path / "mapped.v")


def test_logic_without_combinational_cells_fails(tmp_path):
    with pytest.raises(StaError, match="yosys failed: Selection contains"):
        sta.synthesise(SEQUENTIAL, CASES / "counter", tmp_path / "mapped.v")


# ------------------------------------------------------------------ joiner

def test_two_files_join(tmp_path):
    joined = sta.join_liberty([INVERTER, NAND], tmp_path / "joined.lib")
    library = sta.read_library(joined)
    assert list(library.cells) == ["sky130_fd_sc_hd__inv_1", "sky130_fd_sc_hd__nand2_1"]
    assert library.units == sta.read_library(INVERTER).units
    assert list(library.templates) == ["delay_template_3x3"]


def test_later_template_is_carried_over(tmp_path):
    other = variant(tmp_path, NAND, "delay_template_3x3", "delay_template_nand")
    library = sta.read_library(sta.join_liberty([INVERTER, other], tmp_path / "joined.lib"))
    assert list(library.templates) == ["delay_template_3x3", "delay_template_nand"]


@pytest.mark.parametrize("old, new, reason", [
    ('time_unit : "1ns"', 'time_unit : "1ps"', "time_unit 1ps differs from 1ns"),
    ('capacitive_load_unit (1, "pf")', 'capacitive_load_unit (1, "ff")',
     "capacitive_load_unit 1,ff differs from 1,pf"),
    ('    current_unit : "1mA";\n', "", "current_unit None differs"),
    ('index_1 ("1, 2, 3");', 'index_1 ("1, 2, 4");', "template delay_template_3x3 differs"),
], ids=["time", "capacitance", "missing-unit", "template"])
def test_header_mismatch_fails(tmp_path, old, new, reason):
    other = variant(tmp_path, NAND, old, new)
    with pytest.raises(StaError, match=reason):
        sta.join_liberty([INVERTER, other], tmp_path / "joined.lib")


def test_cell_given_twice_fails(tmp_path):
    copy = tmp_path / "copy.lib"
    shutil.copy(INVERTER, copy)
    with pytest.raises(StaError, match="cell sky130_fd_sc_hd__inv_1 is given twice"):
        sta.join_liberty([INVERTER, copy], tmp_path / "joined.lib")


def test_missing_or_garbled_file_fails(tmp_path):
    text = INVERTER.read_text()
    cases = {
        "missing Liberty file": tmp_path / "absent.lib",
        "unbalanced braces": tmp_path / "cut.lib",
        "no library group": tmp_path / "prose.lib",
        "text after the library group": tmp_path / "tail.lib",
        "no cell group": ROOT / "tests" / "cases" / "sta" / "empty.lib",
    }
    cases["unbalanced braces"].write_text(text[:text.rindex("}")])
    cases["no library group"].write_text("this is not a Liberty file\n")
    cases["text after the library group"].write_text(text + "cell (stray) { }\n")
    for reason, path in cases.items():
        with pytest.raises(StaError, match=reason):
            sta.join_liberty([INVERTER, path], tmp_path / "joined.lib")
    with pytest.raises(StaError, match="no Liberty file"):
        sta.join_liberty([], tmp_path / "joined.lib")


def test_files_are_sorted_by_their_cells(tmp_path):
    # an inverter under the flop's file name is still combinational
    disguised = tmp_path / f"{FLOP}.lib"
    shutil.copy(INVERTER, disguised)
    sequential, combinational, storage = sta.split_liberty(SEQUENTIAL + [disguised])
    assert sequential == SEQUENTIAL and combinational == [disguised]
    assert storage == [FLOP, LATCH]


# ---------------------------------------------------------------- pipeline

def test_pipeline_maps_to_the_five_cells(tmp_path):
    assert [path.stem for path in WRITTEN] == sorted(GATES | {FLOP, LATCH})
    netlist = sta.synthesise(SEQUENTIAL + COMBINATIONAL, ROOT / "designs" / "pipeline",
                             tmp_path / "mapped.v")
    text = netlist.read_text()
    assert "$" not in text
    cells = sta.check_mapping(text)
    assert set(cells.values()) == GATES | {FLOP, LATCH}
    assert sorted(name for name, cell in cells.items() if cell == FLOP) == \
        ["count0", "count1", "count2", "count3", "stage0", "stage1", "sync0", "sync1"]
    assert sorted(name for name, cell in cells.items() if cell == LATCH) == \
        ["enable", "latch0", "latch1", "latch2", "latch3"]

    # stage0 drives latch0 D with no gate between
    assert re.search(r"dfrtp_4 stage0 \([^;]*\.Q\(stage0_q\)", text)
    assert re.search(r"dlxtp_1 latch0 \([^;]*\.D\(stage0_q\)", text)


@pytest.mark.parametrize("form", ["released", "lvf"])
def test_pipeline_maps_with_the_written_files(tmp_path, form):
    """The default design, mapped by the flow's own mapping with the corner's written files."""
    files = sorted((CORNER if form == "released" else CORNER / "lvf").glob("*.lib"))
    assert [path.stem.removesuffix("__lvf") for path in files] == \
        sorted(GATES | {FLOP, LATCH}), files
    netlist = sta.synthesise(files, ROOT / "designs" / "pipeline", tmp_path / "mapped.v")
    counts = Counter(sta.check_mapping(netlist.read_text()).values())
    assert counts == {FLOP: 8, LATCH: 5, "sky130_fd_sc_hd__inv_1": 9,
                      "sky130_fd_sc_hd__nand2_1": 16, "sky130_fd_sc_hd__nor2_1": 2}, counts


def test_gate_with_an_arc_left_out_stops_abc(tmp_path):
    # the reason mapping reads the complete nominal library, never the written one
    text = (CASES / "sky130_fd_sc_hd__nor2_1.lib").read_text()
    start = text.rindex("timing ()", 0, text.index('related_pin : "B"'))
    depth, end = 0, start
    for end in range(text.index("{", start), len(text)):
        depth += {"{": 1, "}": -1}.get(text[end], 0)
        if depth == 0:
            break
    cut = tmp_path / "sky130_fd_sc_hd__nor2_1.lib"
    cut.write_text(text[:start] + text[end + 1:])
    assert 'related_pin : "B"' not in cut.read_text()
    gates = [path for path in COMBINATIONAL if "nor2" not in path.name] + [cut]
    with pytest.raises(StaError, match="yosys failed"):
        sta.synthesise(SEQUENTIAL + gates, ROOT / "designs" / "pipeline", tmp_path / "mapped.v")
