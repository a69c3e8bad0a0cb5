# -----------------------------------------------------------------------------
# test_verify.py: written sigma against a rerun
# -----------------------------------------------------------------------------

import json
import re
from pathlib import Path

import pytest

from urvary import liberty, verify

CASES = Path(__file__).parent / "cases"


def library_and_rows(written=None):
    """A written library and a rerun that agrees with it; written() alters the file's figures."""
    header = json.loads((CASES / "liberty" / "header.json").read_text())
    nominal = json.loads((CASES / "liberty" / "dfrtp_4_nominal.json").read_text())
    stats = json.loads((CASES / "liberty" / "dfrtp_4_stats.json").read_text())
    stats["arcs"] = [arc for arc in stats["arcs"] if arc["timing_type"] == "rising_edge"]
    nominal["arcs"] = [arc for arc in nominal["arcs"] if arc["timing_type"] == "rising_edge"]
    altered = json.loads(json.dumps(stats))
    if written:
        for arc in altered["arcs"]:
            for data in arc["sigma"].values():
                for key in ("sigma", "early", "late"):
                    if key in data:
                        data[key] = [[written(value) for value in row] for row in data[key]]
    text = liberty.write_cell_library(header, nominal, altered)

    # a rerun that agrees exactly, at every grid point
    rows = []
    for arc in stats["arcs"]:
        for table, data in arc["sigma"].items():
            sigma = data.get("sigma") or data["late"]
            early, late = data.get("early") or sigma, data.get("late") or sigma
            for i, slew in enumerate(data["index_1"]):
                for j, load in enumerate(data["index_2"]):
                    rows.append({"cell": nominal["cell"], "related_pin": arc["related_pin"],
                                 "table": table, "point": "grid", "slew_ns": slew,
                                 "load_pf": load, "sigma_ns": sigma[i][j],
                                 "early_ns": early[i][j], "late_ns": late[i][j]})
    return text, rows


def test_judge_limits_both_signs():
    # 20 % of a 10 ps rerun
    assert verify.judge(0.01199, 0.010)[0] and verify.judge(0.00801, 0.010)[0]
    assert not verify.judge(0.01201, 0.010)[0] and not verify.judge(0.00799, 0.010)[0]
    # 1 ps floor where it is larger than 20 %
    assert verify.judge(0.00299, 0.002)[0] and verify.judge(0.00101, 0.002)[0]
    assert not verify.judge(0.00301, 0.002)[0] and not verify.judge(0.00099, 0.002)[0]


def test_matching_rerun_passes():
    text, rows = library_and_rows()
    results = verify.check_library(text, rows)
    judged = [item for item in results if item["status"] != "not compared"]
    assert judged and all(item["status"] == "pass" for item in judged)
    kinds = {item["sigma_type"] for item in judged}
    assert kinds == {"early", "late", "early_and_late"}


def test_variance_for_sigma_fails():
    # sigma of about 10 ps written as its square in ns, 0.1 ps
    text, rows = library_and_rows(lambda value: value * value)
    results = [item for item in verify.check_library(text, rows) if item["status"] != "not compared"]
    assert results and all(item["status"] == "fail" for item in results)


def test_early_late_exchange_fails_where_they_differ():
    text, rows = library_and_rows()
    for row in rows:
        if row["table"] == "cell_rise":
            row["early_ns"], row["late_ns"] = row["late_ns"], row["early_ns"]
    failed = [item for item in verify.check_library(text, rows) if item["status"] == "fail"]
    assert failed and {item["table"] for item in failed} == {"cell_rise"}


def test_missing_rerun_point_fails():
    text, rows = library_and_rows()
    results = verify.check_library(text, rows[1:])
    assert any(item.get("reason") == "no rerun at this point" for item in results)


def test_design_point_interpolated():
    text, rows = library_and_rows()
    table = next(t for t in liberty.read_tables(text)["cells"]["sky130_fd_sc_hd__dfrtp_4"]["tables"]
                 if t["group"] == "ocv_sigma_cell_fall")
    slew, load = 0.3, 0.07
    expected = liberty.interpolate(table["index_1"], table["index_2"], table["values"], slew, load)
    design = {"cell": "sky130_fd_sc_hd__dfrtp_4", "related_pin": "CLK", "table": "cell_fall",
              "point": "design", "slew_ns": slew, "load_pf": load,
              "sigma_ns": expected * 1.3, "early_ns": 0.0, "late_ns": 0.0}
    results = verify.check_library(text, rows + [design])
    item = next(item for item in results if item["point"] == "design")
    assert item["written_ns"] == pytest.approx(expected) and item["status"] == "fail"


def test_arcs_not_chosen_are_listed_not_judged():
    text, rows = library_and_rows()
    results = verify.check_library(text, rows, arcs={"RESET_B"})
    assert results and all(item["status"] == "not compared" for item in results)


def test_rerun_report_reading(tmp_path):
    good = CASES / "verify" / "rerun_good.csv"
    rows = verify.read_rerun(good)
    assert rows[0]["sigma_ns"] == pytest.approx(0.0119) and rows[-1]["point"] == "omitted"

    garbled = tmp_path / "garbled.csv"
    garbled.write_text(good.read_text().replace("0.0119", "0.01x9"))
    with pytest.raises(verify.VerifyError, match="unreadable"):
        verify.read_rerun(garbled)
    with pytest.raises(verify.VerifyError, match="missing"):
        verify.read_rerun(tmp_path / "none.csv")
    header_only = tmp_path / "empty.csv"
    header_only.write_text(good.read_text().splitlines()[2] + "\n")
    with pytest.raises(verify.VerifyError, match="no rows"):
        verify.read_rerun(header_only)


def test_chance_miss_by_hand():
    # spread sqrt(1/198 + 1/398) = 0.08695; ln 1.2 / 0.08695 = 2.0969 and
    # ln 0.8 / 0.08695 = -2.5663, whose normal tails are 0.01800 and 0.00514
    assert verify.chance_miss(100, 200) == pytest.approx(0.02314, abs=2e-4)
    assert verify.chance_miss(200, 200) < verify.chance_miss(100, 200)
    with pytest.raises(ValueError):
        verify.chance_miss(2, 200)


@pytest.mark.parametrize("group", ["ocv_sigma_cell_fall", "ocv_sigma_cell_rise"])
def test_missing_sigma_group_fails(group):
    # cell_fall is written early_and_late and cell_rise as early and late; cutting
    # the first group of either leaves a nominal table without its full sigma
    text, rows = library_and_rows()
    cut = re.sub(rf"\n\s*{group} \([^)]*\) \{{[^}}]*\}}", "", text, count=1)
    assert cut != text
    results = verify.check_library(cut, rows)
    missing = [item for item in results if item.get("reason") == "nominal table without a full sigma group"]
    assert [item["table"] for item in missing] == [group.removeprefix("ocv_sigma_")]
