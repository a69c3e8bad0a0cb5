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

The default design is RTL that Yosys maps to the two sequential cells and to
three gates (inv_1, nand2_1 and nor2_1). The gates are characterised in the
same way and written beside the sequential cells. A design already mapped by
the user may hold other kit cells, which get nominal tables for its operating
points only.

## 1. Use

Two commands cover normal use. The first `make` creates a virtual environment
in `.venv/` with `python3` (3.11 or newer) and installs the Python packages
there, so the Python first on PATH is left as it was.

| command     | does                                                                                       |
|-------------|--------------------------------------------------------------------------------------------|
| `make run`  | the default design (`designs/pipeline`) at tt_025C_1v80: kit setup, extraction, nominal tables, operating points, Monte Carlo and Liberty in `build/lib/` |
| `make test` | the unit tests                                                                             |

`make run` writes under `build/` only. It characterises the library with the
corner's own sample count (400 at tt_025C_1v80) on the committed coarse grids.
In the release run of 2026-12-21 on an 8-core Intel Xeon at 2.0 GHz with
24 GB, with the cores shared between the library, the rerun, the design run
and the timed paths, the Monte Carlo of dlxtp_1 took 47 min with 7 ngspice
workers and that of dfrtp_4 about 2 h with 4 to 7, and the pilot 16 min with
6. The dry run predicts 13.6 core-hours for the pilot and the library of the
two cells, about 7 hours on 2 cores. `make run` itself was not timed after
the change to the coarse grids.
`make run SAMPLES=100` runs fewer samples for a first look, the count that CI
uses. A count below 3 is refused before any Monte Carlo run, because no std dev
and skewness can be taken from fewer samples.

`.venv/bin/urvary run --dry-run` prints the predicted core-hours of every stage
and simulates nothing. It reads the nominal tables and operating points, so the
steps up to `ops` must have run first. From a clone without `build/` these
commands took 7 min 52 s with `URVARY_JOBS=2` on two cores of such a machine,
while other jobs ran on it:

```
.venv/bin/urvary kit
.venv/bin/urvary extract
.venv/bin/urvary nominal
.venv/bin/urvary ops
.venv/bin/urvary run --dry-run
```

The settings below are read from the environment.

| variable      | default                          | sets                                      |
|---------------|----------------------------------|-------------------------------------------|
| `URVARY_JOBS` | every core the process may use   | ngspice runs at once, one thread each     |
| `PDK_ROOT`    | none                             | the folder holding the kit `sky130A`      |

Long steps print a progress line per cell with the samples done, those with a
failed measurement (each is run again with a five times longer window) and
those read from the cache. Every finished ngspice run is cached in
`build/cache/` as it returns. Ctrl-C or SIGTERM kills the running ngspice
processes and stops within a second, and the same command then goes on from
the cache. A cache entry whose stored output does not match its hash stops
the run and names the file.

Every sigma table is written on the nominal table's own index, so it covers
the pin's declared range. Each die runs a coarse sub-grid of every table, and
its deviation from a mismatch-free run of the same points is interpolated to
every nominal point before the figures are taken over the dies. The coarse
grids are committed in `reports/grid/CORNER.json`, which `urvary pilot` writes
from the first 20 dies run on every nominal point. `urvary mc` refuses to run
without that file, and judges the interpolation again on those 20 dies.

`make release` runs the steps up to `ops`, then `urvary pilot`, which chooses
the coarse grids again, the Monte Carlo and the Liberty. It copies the Liberty
to `lib/sky130_fd_sc_hd/CORNER/` and the Monte Carlo report to
`reports/sigma/`, which are committed. It then runs the rerun, 200 dies under
other seeds at every coarse point and at the four other points of each table
where the pilot's interpolation was worst (`reports/rerun/CORNER.csv`), and
the design run, 200 dies under seeds of their own at the design's operating
points (`reports/design/CORNER.csv`). `urvary verify` judges each written
figure against those runs and names, per table, the entries that the rerun
judged and those that the pilot alone judged (`reports/verify/`). A cell whose
design point misses on the 200 dies is run again with `urvary design
--samples 400 CELL`, which keeps the other cells of the report. The release
ends with the four timed paths at 1,000 samples (`reports/path/CORNER.json`),
the 100-sample copy of the CI sample in `lib/ci_sample/CORNER/` and the
20-sample copy of the CI path run in `reports/path/CORNER.ci_sample.json`. The verification also holds every
written figure to the Monte Carlo report that the file names by its digest,
and every arc and table of the cell to the file or a `left_out:` row of
`signoff/pending`. `urvary release` refuses a work tree with uncommitted
changes under `urvary/`, and `urvary verify` refuses a report made in one.
The corner's sample count is set from the dry-run count and the budget of 24
core-hours (urvary Mismatch Characterisation Flow, section 10). The steps are
also subcommands of `urvary` (`.venv/bin/urvary --help`).

## 2. Tools

The flow needs these tools on the PATH, as the machine provides them: ngspice
(45), OpenSTA `sta` (3.1.0), Yosys, and `signoff`, the project's sign-off command.
The kit is read from `$PDK_ROOT/sky130A`. Python 3.11 with click, NumPy and SciPy
is installed by `make` into `.venv/`.

`signoff run signoff/urvary.toml` judges the written Liberty: OpenSTA and Yosys
reading it, the cells' logic, the delay and slew tables against fresh ngspice runs
and the median error against the kit's own tables. Only a verdict of SIGNOFF PASS
is signed off. A verdict of SIGNOFF OPEN means that every failing item stands in
`signoff/pending`, which also lists every part of the plan not built yet.
`make signoff` runs it with `.venv/bin` first on PATH, because its fault
commands call `python3 -m urvary.cli`.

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
| `reports/grid/`, `reports/design/`           | committed coarse grids and design run per corner (generated) |
| `reports/verify/`, `reports/path/`           | committed verify summary and timed-path results per corner (generated) |
| `doc/`                                       | flow description, OpenSTA notes, design review      |
| `tests/cases/`, `tests/fixtures/`            | test inputs written here, and from elsewhere        |

CI runs `.ci/run` on two cores: it installs everything, runs `make test`,
characterises dfrtp_4 CLK to Q at tt_025C_1v80 afresh with 100 samples on the
committed coarse grid, writes the gates' files afresh from fresh nominal
tables and the committed statistics, and runs the four timed paths afresh
with 20 samples.
dlxtp_1 GATE to Q is not in the sample, because it would add about 0.8
core-hours to a budget of 60 minutes on two cores (`plan:ci:sample_gate` in
`signoff/pending`). The sample's Liberty is written by
`urvary liberty --arcs CLK`, which gives the other arcs their nominal
tables only and says so in the banner, because without `--arcs` the command
refuses every characterised arc or table that has no statistics and no
`left_out:` row in `signoff/pending`. It judges the committed library against
the committed rerun, design run and coarse grids and the committed
1,000-sample paths against OpenSTA, and ends with `signoff run`, which also
compares the fresh sample, gate files and paths with their committed copies.
