# -----------------------------------------------------------------------------
# test_ops_files.py: ops files replaced whole, or not at all
# -----------------------------------------------------------------------------

import json
import os
import re
import shutil
import subprocess
import sys
from pathlib import Path

import pytest

from urvary import sta

ROOT    = Path(__file__).resolve().parents[1]
CASES   = ROOT / "tests" / "cases"
DESIGN  = CASES / "sta" / "pipeline"
CORNER  = "tt_025C_1v80"
KIT_LIB = (Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "sky130A" / "libs.ref"
           / "sky130_fd_sc_hd" / "lib" / "sky130_fd_sc_hd__tt_025C_1v80.lib")
OUTPUTS = ("pipeline/mapped.v", "pipeline/mapped.yosys.log", f"ops/{CORNER}.json",
           f"ops/{CORNER}.dcalc.rpt")


def start(build, *args):
    environment = dict(os.environ, PYTHONPATH=str(ROOT))
    return subprocess.Popen([sys.executable, "-m", "urvary.cli", "--build", str(build), "ops",
                             "--design", str(DESIGN), *args], cwd=ROOT, env=environment, stdout=subprocess.PIPE,
                            stderr=subprocess.PIPE, text=True)


def finish(process):
    stdout, stderr = process.communicate(timeout=300)
    return process.returncode, stdout + stderr


def snapshot(build):
    return {name: ((build / name).read_bytes(), (build / name).stat().st_ino)
            for name in OUTPUTS}


def leftovers(build):
    return sorted(str(path.relative_to(build)) for path in build.rglob("*.tmp"))


@pytest.fixture(scope="module")
def built(tmp_path_factory):
    """A build after one ops run. The kit's own Liberty stands in for the
    nominal Liberty, because ops reads only its delay tables and pin caps."""
    build = tmp_path_factory.mktemp("ops")
    (build / "lib_nominal" / CORNER).mkdir(parents=True)
    (build / "lib_nominal" / CORNER / KIT_LIB.name).symlink_to(KIT_LIB)
    status, output = finish(start(build))
    assert status == 0, output
    return build


@pytest.fixture
def build(built, tmp_path):
    copy = tmp_path / "build"
    shutil.copytree(built, copy, symlinks=True)
    return copy


def design_with(tmp_path, name, source):
    """The default design with one of its files taken from a test case."""
    design = tmp_path / "pipeline"
    shutil.copytree(DESIGN, design)
    shutil.copy(source, design / name)
    return design


# ------------------------------------------------------------------ failure

@pytest.mark.parametrize("name, source, reason", [
    ("pipeline.v", CASES / "ops" / "pipeline_garbled.v", "Error: yosys failed: pipeline.v:14:"),
    ("pipeline.sdc", CASES / "sta" / "garbled.sdc", "Error: sta failed"),
], ids=["garbled-design", "garbled-sdc"])
def test_failed_ops_leaves_the_old_files(tmp_path, build, name, source, reason):
    before = snapshot(build)
    status, output = finish(start(build, "--design", str(design_with(tmp_path, name, source))))
    assert status != 0
    assert "Traceback" not in output
    assert output.strip().splitlines()[-1].startswith(reason), output
    assert snapshot(build) == before
    assert leftovers(build) == []


# -------------------------------------------------------------- two at once

def test_two_ops_at_once_both_succeed(build):
    for _ in range(3):
        first, second = start(build), start(build)
        for status, output in (finish(first), finish(second)):
            assert status == 0, output
        result = json.loads((build / "ops" / f"{CORNER}.json").read_text())
        assert result["design"] == "pipeline" and len(result["arcs"]) == 16
        assert leftovers(build) == []


def test_ops_in_place_match_the_netlist(build, built):
    # the same design and Liberty give the same files byte for byte
    status, output = finish(start(build))
    assert status == 0, output
    for name in ("pipeline/mapped.v", f"ops/{CORNER}.json", f"ops/{CORNER}.dcalc.rpt"):
        assert (build / name).read_bytes() == (built / name).read_bytes(), name
    assert leftovers(build) == []


def test_files_in_place_stay_whole_while_ops_runs(build, monkeypatch):
    # another run in the same build reads these files meanwhile
    before = snapshot(build)
    seen = []
    run, run_dcalc = sta._run, sta.run_dcalc

    def yosys(command, cwd=None, env=None):
        seen.append(("yosys", snapshot(build) == before))
        return run(command, cwd, env)

    def opensta(liberty_files, netlist, *args, **options):
        seen.append(("sta", snapshot(build) == before, Path(netlist).name))
        return run_dcalc(liberty_files, netlist, *args, **options)

    monkeypatch.setattr(sta, "_run", yosys)
    monkeypatch.setattr(sta, "run_dcalc", opensta)
    sta.operating_points(CORNER, [KIT_LIB], DESIGN, build)
    assert seen == [("yosys", True), ("sta", True, f"mapped.v.{os.getpid()}.tmp")]
    assert leftovers(build) == []


def test_failed_synthesis_leaves_the_old_netlist(tmp_path):
    netlist = tmp_path / "mapped.v"
    netlist.write_text("old netlist\n")
    with pytest.raises(sta.StaError, match="no cell group"):
        sta.synthesise([CASES / "sta" / "empty.lib"], DESIGN, netlist)
    assert netlist.read_text() == "old netlist\n"
    assert sorted(path.name for path in tmp_path.iterdir()) == ["mapped.v"]


# ------------------------------------------------------------ arcs left out

PIPELINE = ROOT / "designs" / "pipeline"
PENDING  = ROOT / "signoff" / "pending"
INVERTER = "sky130_fd_sc_hd__inv_1"
ARC_ROW  = f"left_out:{INVERTER}/{CORNER}/Y/A/combinational/cell_fall"
NOTICE   = "left out of the written library: "
# the test gates stand in for the nominal gate files, as in the mapping tests
GATE_FILES = sorted(path for path in (ROOT / "lib" / "sky130_fd_sc_hd" / CORNER).glob("*.lib")
                    if "dfrtp_4" in path.name or "dlxtp_1" in path.name) + \
    sorted((CASES / "mapping").glob("*.lib"))


def planted(tmp_path, name, *rows):
    """A copy of the committed pending list with rows added."""
    path = tmp_path / name
    path.write_text(PENDING.read_text()
                    + "".join(f"{row}   planted for the test\n" for row in rows))
    return path


@pytest.fixture(scope="module")
def gate_build(tmp_path_factory):
    build = tmp_path_factory.mktemp("gates")
    (build / "lib_nominal" / CORNER).mkdir(parents=True)
    for path in GATE_FILES:
        (build / "lib_nominal" / CORNER / path.name).symlink_to(path)
    return build


def pipeline_ops(gate_build, tmp_path, name, *rows):
    build = tmp_path / name
    shutil.copytree(gate_build, build, symlinks=True)
    status, output = finish(start(build, "--design", str(PIPELINE), "--pending",
                                  str(planted(tmp_path, f"{name}.pending", *rows))))
    assert status == 0, output
    files = {name: (build / name).read_bytes() for name in OUTPUTS if not name.endswith(".log")}
    notices = [line.replace(str(build), "BUILD") for line in output.splitlines()
               if line.startswith(NOTICE)]
    return notices, files


def test_left_out_arc_changes_no_file_and_is_named(gate_build, tmp_path):
    plain, before = pipeline_ops(gate_build, tmp_path, "plain")
    notices, after = pipeline_ops(gate_build, tmp_path, "planted", ARC_ROW)
    assert after == before

    points = json.loads(after[f"ops/{CORNER}.json"])["arcs"]
    users = sorted(point["instance"] for point in points if point["cell"] == INVERTER)
    assert len(users) > 1
    assert [line for line in notices if line not in plain] == \
        [f"{NOTICE}{INVERTER} A to Y, used by {', '.join(users[:-1])} and {users[-1]}; "
         f"operating points taken from BUILD/lib_nominal/{CORNER}"]


def test_rows_that_leave_no_used_arc_out_print_nothing(gate_build, tmp_path):
    plain, _ = pipeline_ops(gate_build, tmp_path, "plain")
    notices, _ = pipeline_ops(
        gate_build, tmp_path, "unused",
        f"left_out:{INVERTER}/tt_025C_1v20/Y/A/combinational",
        f"left_out:{INVERTER}/{CORNER}/Y/A/combinational/rise_transition",
        f"left_out:sky130_fd_sc_hd__dfrtp_4/{CORNER}/D/CLK/setup_rising")
    assert notices == plain


def test_arc_the_design_does_not_use_prints_nothing(build, tmp_path):
    # the placed pipeline holds flops and latches only
    status, output = finish(start(build, "--pending", str(planted(tmp_path, "pending",
                                                                  ARC_ROW))))
    assert status == 0, output
    assert NOTICE not in output and "arcs from pipeline" in output


@pytest.mark.parametrize("case, reason", [
    ("garbled_key", r"\S+/garbled_key:6: 'left_out:\S+,fall_transition' is not a pending key"),
    ("short_arc",   r"\S+/short_arc: row left_out:\S+/Y/B does not name cell/corner/pin/.*"),
    ("absent",      r"pending list \S+/absent missing"),
])
def test_unreadable_pending_list_stops_ops(build, case, reason):
    before = snapshot(build)
    status, output = finish(start(build, "--pending", str(CASES / "pending" / case)))
    assert status != 0 and "Traceback" not in output
    assert re.fullmatch(f"Error: {reason}", output.strip().splitlines()[-1]), output
    assert snapshot(build) == before
    assert leftovers(build) == []
