# -----------------------------------------------------------------------------
# test_hand_check.py: RESET_B to Q against an independent deck
# -----------------------------------------------------------------------------

import re
import subprocess
from pathlib import Path

import pytest

from urvary import kit, measure, spice

CELL = "sky130_fd_sc_hd__dfrtp_4"
SLEW = 0.2     # ns, 20 to 80 %
LOAD = 0.02    # pF

# Q is set by one clock edge with D high, then RESET_B falls over 0.2 ns / 0.6.
# Written without the project's templates, with its own sources and measures.
DECK = """\
* dfrtp_4 clear arc, independent deck
.include "{models}"
.include "{netlist}"
.temp 25
vvdd  vdd 0 1.8
vclk  ck  0 pulse(0 1.8 1n 30p 30p 3n 10n)
vdata dd  0 pwl(0 0 0.3n 0 0.33n 1.8)
vrb   rb  0 pwl(0 0 0.2n 0 0.23n 1.8 3n 1.8 {fall_end} 0)
xff ck dd rb 0 0 vdd vdd out {cell}
cout out 0 {load}p
.tran 1p 7n
.control
run
meas tran clear trig v(rb) val=0.9 fall=1 targ v(out) val=0.9 fall=1
print clear
.endc
.end
"""


def test_reset_to_q_matches_independent_deck(tmp_path, extracted):
    netlist = extracted / f"{CELL}.spice"
    kit.setup(tmp_path)
    models = (tmp_path / "kit" / "models_tt.spice").resolve()

    # independent deck
    ramp = SLEW / 0.6
    text = DECK.format(models=models, netlist=netlist.resolve(), cell=CELL, load=LOAD,
                       fall_end=f"{3 + ramp:.6f}n")
    (tmp_path / "hand.sp").write_text(text)
    (tmp_path / ".spiceinit").write_text(spice.SPICEINIT)
    run = subprocess.run(["ngspice", "-b", "hand.sp"], cwd=tmp_path, capture_output=True,
                         text=True, check=True)
    match = re.search(r"^clear = ([-+.\deE]+)$", run.stdout, re.M)
    assert match, run.stdout[-2000:]
    independent = float(match.group(1)) * 1e9

    # urvary's clear-arc deck at the same point
    header = kit.load_header(tmp_path)
    conditions = measure.Conditions.from_header(header, "tt_025C_1v80", 1.8, 25.0, models, 2e-12)
    point = measure.Point("RESET_B", SLEW, LOAD, 3e-9)
    deck = measure.arc_deck(CELL, netlist, conditions, [point], "hand check")
    reading = measure.read_points(spice.run_deck(deck, tmp_path), CELL, [point], conditions)[0]
    assert reading["failed"] == []
    measured = reading["values"]["cell_fall"]

    assert measured == pytest.approx(independent, rel=0.005, abs=0.0005)
    assert 0.1 < measured < 1.0
