# urvary

urvary measures how local threshold-voltage mismatch spreads the timing of
sky130_fd_sc_hd sequential cells at the slews and loads that a real design gives
them. It runs ngspice Monte Carlo with the kit's own mismatch models (section
`tt_mm` of sky130_fd_pr's combined model library) on the cells' extracted
netlists, and writes one Liberty file per cell and corner with early and late
`ocv_sigma` tables beside measured nominal delay and slew tables, for
OpenSTA's `normal` POCV mode. A second file per cell and corner, in the
subfolder `lvf/`, adds the LVF moment tables (`ocv_std_dev`, `ocv_mean_shift`,
`ocv_skewness`) for its `skew_normal` mode. The forms are kept apart because
OpenSTA 3.1.0 in `normal` mode takes `ocv_std_dev` over `ocv_sigma` and would
drop the mean shift.

## 1. Use

Two commands cover normal use. Each installs the Python packages it needs.

| command     | does                                                                                       |
|-------------|--------------------------------------------------------------------------------------------|
| `make run`  | the default design (`designs/pipeline`) at tt_025C_1v80: kit setup, extraction, nominal tables, operating points, Monte Carlo and Liberty in `build/lib/` |
| `make test` | the unit tests                                                                             |

Every sigma table covers the pin's declared range, from 10 ps and 0.5 fF to
`max_transition` and `max_capacitance`, and gains a grid value where a sampled
interval midpoint misses the interpolated sigma by more than 20 % or 1 ps.
`urvary run --dry-run` counts the transients and time steps of every stage of
a corner and prints the predicted core-hours before anything runs.

`make release` characterises the corner's library with its own sample count
(400 at tt_025C_1v80, set from that count and the budget of 3 hours on 8
cores), copies the Liberty to `lib/sky130_fd_sc_hd/CORNER/`, which is
committed, reruns every arc with 200 samples under other seeds at the written
grid and one midpoint per axis (`reports/rerun/CORNER.csv`), judges each
written figure against that rerun with `urvary verify` (`reports/verify/`),
runs both timed paths with 1,000 samples (`reports/path/CORNER.json`) and
writes the 100-sample copies of the CI sample to `lib/ci_sample/CORNER/` and
`reports/path/CORNER.ci_sample.json`. The steps are also subcommands of
`urvary` (`urvary --help`).

`urvary run --dry-run` counts every deck, transient and time step of a corner
before anything runs and prints the predicted core-hours per stage and cell,
and the total at 100, 200 and 400 library samples against the budget of 24
core-hours (urvary Mismatch Characterisation Flow, section 10).

## 2. Tools

The flow needs these tools on the PATH, as the machine provides them: ngspice
(45), OpenSTA `sta` (3.1.0), Yosys, and `signoff`, the project's sign-off command.
The kit is read from `$PDK_ROOT/sky130A`. Python 3.11 with click, NumPy and SciPy
is installed by `make`.

`signoff run signoff/urvary.toml` judges the written Liberty: OpenSTA and Yosys
reading it, the cells' logic, the delay and slew tables against fresh ngspice runs
and the median error against the kit's own tables. Only a verdict of SIGNOFF PASS
is signed off. A verdict of SIGNOFF OPEN means that every failing item stands in
`signoff/pending`, which also lists every part of the plan not built yet.

## 3. Layout

The repository is laid out as follows.

| path                                         | contents                                            |
|----------------------------------------------|-----------------------------------------------------|
| `urvary/`                                    | the package; SPICE deck templates in `urvary/decks/`, OpenSTA Tcl in `urvary/tcl/` |
| `designs/pipeline/`                          | the default design: RTL, Yosys script and SDC       |
| `signoff/`                                   | sign-off configuration, locked limits, pending list |
| `lib/sky130_fd_sc_hd/CORNER/`                | committed Liberty (generated), LVF form in `lvf/`    |
| `lib/ci_sample/CORNER/`                      | committed 100-sample copy of the CI sample (generated) |
| `reports/sigma/`, `reports/rerun/`           | committed Monte Carlo summary and rerun per corner (generated) |
| `reports/verify/`, `reports/path/`           | committed verify summary and timed-path results per corner (generated) |
| `doc/`                                       | flow description, OpenSTA notes, design review      |
| `tests/cases/`, `tests/fixtures/`            | test inputs written here, and from elsewhere        |

CI runs `.ci/run` on two cores: it installs everything, runs `make test`,
characterises dfrtp_4 CLK to Q and dlxtp_1 GATE to Q at tt_025C_1v80 afresh
with 100 samples on the range grid without refinement midpoints, and runs both
timed paths afresh with 100 samples. It judges the committed library against
the committed rerun and the committed 1,000-sample paths against OpenSTA, and
ends with `signoff run`, which also compares the fresh sample and paths with
their committed copies.
