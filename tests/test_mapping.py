# -----------------------------------------------------------------------------
# test_mapping.py: Yosys maps a design with the written files
# -----------------------------------------------------------------------------

import re
import shutil
import subprocess
from pathlib import Path

import pytest

CASE = Path(__file__).parent / "cases" / "mapping" / "shifter.v"
CORNER = Path("lib/sky130_fd_sc_hd/tt_025C_1v80")


def map_design(libraries: list[Path]) -> subprocess.CompletedProcess:
    if not shutil.which("yosys"):
        pytest.fail("yosys is not on PATH")
    liberty = " ".join(f"-liberty {path}" for path in libraries)
    script = (f"read_verilog {CASE}; synth -top shifter -flatten; "
              f"dfflibmap {liberty}; opt_clean; tee -o /dev/stdout stat")
    return subprocess.run(["yosys", "-q", "-p", script], capture_output=True, text=True,
                          check=False)


def test_committed_corner_maps_every_storage_cell():
    libraries = sorted(CORNER.glob("*.lib"))
    assert len(libraries) == 2, f"expected the two written files in {CORNER}"
    run = map_design(libraries)
    assert run.returncode == 0, run.stderr[-2000:]
    report = run.stdout
    assert not re.search(r"\$_(DFF|DFFE|SDFF|ALDFF|DLATCH)\w*", report), report
    assert re.search(r"\b3\s+sky130_fd_sc_hd__dfrtp_4\b", report), report
    assert re.search(r"\b2\s+sky130_fd_sc_hd__dlxtp_1\b", report), report


def test_flop_file_alone_cannot_map_the_latches():
    flops = [path for path in CORNER.glob("*.lib") if "dfrtp" in path.name]
    run = map_design(flops)
    assert run.returncode != 0 and "DLATCH" in run.stderr
