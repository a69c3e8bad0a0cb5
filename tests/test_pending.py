# -----------------------------------------------------------------------------
# test_pending.py: reading the pending list row by row
# -----------------------------------------------------------------------------

from pathlib import Path

import pytest

from urvary import pending

CASES = Path(__file__).parent / "cases" / "pending"
RESET = "left_out:sky130_fd_sc_hd__dfrtp_4/tt_025C_1v80/Q/RESET_B/clear"
FALL = "left_out:sky130_fd_sc_hd__dfrtp_4/tt_025C_1v80/Q/CLK/rising_edge/fall_transition"


def test_good_list_reads_every_row():
    rows = pending.read_rows(CASES / "good")
    assert list(rows) == ["plan:cell:sky130_fd_sc_hd__sdfxtp_1",
                          "urvary:liberty:tt_025C_1v50/present", RESET, FALL]
    assert rows[RESET] == "no statistics at 1.8 V"
    assert rows[FALL] == "early +30.6 % at 0.01 ns, 172.4 fF"
    assert list(pending.left_out(rows)) == [RESET, FALL]


def test_committed_list_reads():
    rows = pending.read_rows(Path(__file__).parents[1] / "signoff" / "pending")
    assert rows and isinstance(pending.left_out(rows), dict)


@pytest.mark.parametrize("case, message", [
    ("absent",      r"pending list .*absent missing"),
    ("no_reason",   r"no_reason:6: row left_out:\S+/RESET_B/clear gives no reason"),
    ("repeated",    r"repeated:7: row left_out:\S+/RESET_B/clear given twice"),
    ("garbled_key", r"garbled_key:6: 'left_out:\S+,fall_transition' is not a pending key"),
    ("no_colon",    r"no_colon:5: '\S+/RESET_B/clear' is not a pending key"),
])
def test_bad_list_fails(case, message):
    with pytest.raises(pending.PendingError, match=message):
        pending.read_rows(CASES / case)


# ------------------------------------------------------------ arcs left out

def test_rows_of_an_arc_or_its_delay_table_leave_the_arc_out():
    arc = "left_out:sky130_fd_sc_hd__nor2_1/tt_025C_1v80/Y/B/combinational"
    rows = {f"{arc}/cell_fall": "mean 3.10 ps past its bound",
            f"{arc}/fall_transition": "early +30.6 %",
            "left_out:sky130_fd_sc_hd__inv_1/tt_025C_1v80/Y/A/combinational": "no statistics",
            "left_out:sky130_fd_sc_hd__inv_1/tt_025C_1v20/Y/A/combinational": "no statistics",
            "left_out:sky130_fd_sc_hd__nand2_1/tt_025C_1v80/Y/A/combinational/rise_transition":
                "late +12.0 %",
            "plan:cell:sky130_fd_sc_hd__sdfxtp_1": "not characterised yet"}
    assert pending.left_out_arcs(rows, "tt_025C_1v80") == [
        pending.Arc("sky130_fd_sc_hd__inv_1", "tt_025C_1v80", "Y", "A", "combinational"),
        pending.Arc("sky130_fd_sc_hd__nor2_1", "tt_025C_1v80", "Y", "B", "combinational")]
    assert [arc.corner for arc in pending.left_out_arcs(rows)] == \
        ["tt_025C_1v20", "tt_025C_1v80", "tt_025C_1v80"]
    assert pending.left_out_arcs(rows, "tt_025C_1v00") == []


def test_good_list_leaves_out_the_reset_arc_only():
    assert pending.read_left_out(CASES / "good", "tt_025C_1v80") == [
        pending.Arc("sky130_fd_sc_hd__dfrtp_4", "tt_025C_1v80", "Q", "RESET_B", "clear")]


@pytest.mark.parametrize("case, message", [
    ("short_arc",   r"short_arc: row left_out:\S+/Y/B does not name cell/corner/pin/related "
                    r"pin/timing type"),
    ("garbled_key", r"garbled_key:6: 'left_out:\S+,fall_transition' is not a pending key"),
    ("absent",      r"pending list .*absent missing"),
])
def test_bad_list_names_no_arc(case, message):
    with pytest.raises(pending.PendingError, match=message):
        pending.read_left_out(CASES / case, "tt_025C_1v80")


@pytest.mark.parametrize("key", [
    "left_out:sky130_fd_sc_hd__nor2_1/tt_025C_1v80/Y/B/combinational/cell_fall/extra",
    "left_out:sky130_fd_sc_hd__nor2_1//Y/B/combinational",
], ids=["seven-parts", "empty-corner"])
def test_row_of_another_shape_names_no_arc(key):
    with pytest.raises(pending.PendingError, match="does not name cell/corner/pin"):
        pending.left_out_arcs({key: "planted"})
