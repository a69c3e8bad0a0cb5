# -----------------------------------------------------------------------------
# test_clear_clock_low.py: dfrtp_4 RESET_B to Q in both clock states
# -----------------------------------------------------------------------------
# The clear arc carries no `when`, so OpenSTA applies it with CLK high and with
# CLK low. These decks are written without the project's templates: Q is set by
# one clock edge with D high, CLK is then held at the level under test, and
# RESET_B falls as a full-swing ramp of slew / 0.6. The written files are read
# as they are committed in lib/.

import re
from pathlib import Path

import numpy as np
import pytest

from urvary import interpolate, kit, spice, stats, verify

CELL = "sky130_fd_sc_hd__dfrtp_4"
LIBS = {"released": Path(f"lib/sky130_fd_sc_hd/tt_025C_1v80/{CELL}.lib"),
        "lvf": Path(f"lib/sky130_fd_sc_hd/tt_025C_1v80/lvf/{CELL}.lib")}
KEY = ("Q", "RESET_B", "clear")

# CLK rises at 0.6 ns and, for CLK low, returns low at 2 ns with a 0.1 ns edge;
# RESET_B starts to fall at 2.8 ns.
CLOCK = {"low": "pwl(0 0 0.6n 0 0.62n 1.8 2n 1.8 2.1n 0)",
         "high": "pwl(0 0 0.6n 0 0.62n 1.8)"}
DECK = """\
* dfrtp_4 clear arc with CLK {level}, independent deck
.include "{models}"
.include "{netlist}"
{seed}
.temp 25
vvdd  vdd 0 1.8
vdata dd  0 pwl(0 0 0.1n 0 0.12n 1.8)
vclk  ck  0 {clock}
vrb   rb  0 pwl(0 0 0.2n 0 0.22n 1.8 2.8n 1.8 {fall_end:.6f}n 0)
xff ck dd rb 0 0 vdd vdd out {cell}
cout out 0 {load}p
.control
tran 5p {stop:.6f}n
meas tran clear trig v(rb) val=0.9 fall=1 targ v(out) val=0.9 fall=1
meas tran slew trig v(out) val={high} fall=1 targ v(out) val={low} fall=1
meas tran qset find v(out) at=2.79n
meas tran clk find v(ck) at=2.79n
echo "clear = $&clear"
echo "slew = $&slew"
echo "qset = $&qset"
echo "clk = $&clk"
.endc
.end
"""
NAMES = ["clear", "slew", "qset", "clk"]

DIES = 200
LIBRARY_SAMPLES = 400   # dies of the written statistics
SEED_BASE = 3000        # outside the library, rerun, design and path seeds
NOMINAL_PCT, NOMINAL_NS = 5.0, 0.002      # usual direct-SPICE bound
SIGMA_PCT, SIGMA_NS = 20.0, 0.001         # sigma against a 200-sample rerun


def _deck(level: str, models: Path, netlist: Path, slew: float, load: float,
          seed: int | None, header: dict) -> spice.Deck:
    ramp = slew / 0.6
    low = 1.8 * header["slew_lower_threshold_pct_fall"] / 100
    high = 1.8 * header["slew_upper_threshold_pct_fall"] / 100
    text = DECK.format(level=level, models=models, netlist=netlist.resolve(), cell=CELL,
                       seed=f".option seed={seed}" if seed is not None else "",
                       clock=CLOCK[level], load=load, fall_end=2.8 + ramp,
                       stop=2.8 + ramp + 1.5, high=f"{high:.6g}", low=f"{low:.6g}")
    title = f"dfrtp_4 clear CLK {level} slew {slew} load {load} seed {seed}"
    return spice.Deck(text.replace("independent deck", f"independent deck, {title}"),
                      NAMES, title)


def _values(result: spice.Result, level: str, derate: float) -> tuple[float, float]:
    """cell_fall and fall_transition in ns, after the state checks."""
    assert not result.failed, result.failed
    assert result.values["qset"] > 0.9 * 1.8, "Q was not set before RESET_B fell"
    expected = 0.0 if level == "low" else 1.8
    assert abs(result.values["clk"] - expected) < 0.1, f"CLK is not {level}"
    return result.values["clear"] * 1e9, result.values["slew"] * 1e9 / derate


@pytest.fixture(scope="module")
def setup(tmp_path_factory, extracted):
    build = tmp_path_factory.mktemp("clear")
    kit.setup(build)
    header = kit.load_header(build)
    return build, header, extracted / f"{CELL}.spice"


def _written(form: str) -> dict:
    library = verify.read_tables(LIBS[form].read_text())
    tables = verify._arc_tables(library["cells"][CELL]["tables"])
    return {table: tables[KEY + (table,)] for table in ("cell_fall", "fall_transition")}


def _at(table: dict, slew: float, load: float) -> float:
    return interpolate.interpolate(table["index_1"], table["index_2"], table["values"],
                                   slew, load)


def _nominal(setup, level: str, points: list) -> dict:
    build, header, netlist = setup
    models = (build / "kit" / "models_tt.spice").resolve()
    decks = [_deck(level, models, netlist, slew, load, None, header) for slew, load in points]
    derate = header["slew_derate_from_library"]
    return {point: _values(result, level, derate)
            for point, result in zip(points, spice.run_decks(decks, build))}


# At these points the response with CLK low is the slower one.
LOW_POINTS = [(1.5, 0.0166), (0.65, 0.035)]
# At these CLK high is the slower: cell_fall at 1.075 ns and 0.5 fF by about
# 1 %, fall_transition at 10 ps and 112 fF by about 3 %.
HIGH_POINTS = [(1.0753715, 0.0005), (0.01, 0.1124194)]


@pytest.mark.parametrize("level, points", [("low", LOW_POINTS), ("high", HIGH_POINTS)])
def test_clear_nominal_holds_in_the_slower_clock_state(setup, level, points):
    direct = _nominal(setup, level, points)
    misses = []
    for form in LIBS:
        written = _written(form)
        for (slew, load), values in direct.items():
            for table, value in zip(("cell_fall", "fall_transition"), values):
                figure = _at(written[table]["nominal"], slew, load)
                passed, error = verify.judge(figure, value, NOMINAL_PCT, NOMINAL_NS)
                if not passed:
                    misses.append(f"{form} {table} at {slew} ns, {load * 1e3:g} fF: written "
                                  f"{figure * 1e3:.1f} ps, direct CLK {level} "
                                  f"{value * 1e3:.1f} ps")
    assert not misses, "; ".join(misses)


def test_clear_sigma_with_clock_low_agrees_with_a_rerun(setup):
    build, header, netlist = setup
    nominal = _nominal(setup, "low", LOW_POINTS)
    models = (build / "kit" / "models_tt_mm.spice").resolve()
    decks = [_deck("low", models, netlist, slew, load, SEED_BASE + die, header)
             for slew, load in LOW_POINTS for die in range(DIES)]
    results = spice.run_decks(decks, build, label="dfrtp_4 clear CLK low", unit="dies")
    derate = header["slew_derate_from_library"]
    values = np.array([_values(result, "low", derate) for result in results])
    values = values.reshape(len(LOW_POINTS), DIES, 2)

    # the chance that a correct written figure misses, by the sampling of the
    # library's 400 dies and these 200 alone
    misses, chances = [], []
    for form in LIBS:
        written = _written(form)
        for p, (slew, load) in enumerate(LOW_POINTS):
            for t, table in enumerate(("cell_fall", "fall_transition")):
                rerun = stats.summarise(values[p, :, t], nominal[(slew, load)][t])
                figures = [name for name in ("std_dev", "early", "late")
                           if name in written[table]]
                assert figures, f"{form} {table}: no sigma tables"
                for name in figures:
                    figure = _at(written[table][name], slew, load)
                    passed, error = verify.judge(figure, rerun[name], SIGMA_PCT, SIGMA_NS)
                    limit = verify.bound(rerun[name], SIGMA_PCT, SIGMA_NS)
                    chances.append(verify.chance(
                        limit, rerun[f"{name}_spread"], LIBRARY_SAMPLES, DIES,
                        relative=verify.bound_fraction(rerun[name], SIGMA_PCT, SIGMA_NS)))
                    if not passed:
                        misses.append(f"{form} {table} {name} at {slew} ns, "
                                      f"{load * 1e3:g} fF: written {figure * 1e3:.2f} ps, "
                                      f"rerun {rerun[name] * 1e3:.2f} ps")
    worst = max(chances)
    print(f"{len(chances)} figures judged; a correct figure misses with a chance of at most "
          f"{100 * worst:.2f} %, {100 * sum(chances):.2f} % summed")
    assert not misses, "; ".join(misses) + f" (chance of a miss at most {100 * worst:.2f} %)"

