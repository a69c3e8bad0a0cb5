# -----------------------------------------------------------------------------
# Makefile: install, test and run urvary
# -----------------------------------------------------------------------------

SYSTEM_PYTHON ?= python3
VENV          ?= .venv
CORNER        ?= tt_025C_1v80
CELLS         ?= sky130_fd_sc_hd__dfrtp_4 sky130_fd_sc_hd__dlxtp_1 sky130_fd_sc_hd__inv_1 \
                 sky130_fd_sc_hd__nand2_1 sky130_fd_sc_hd__nor2_1
SAMPLES       ?=
PYTHON         = $(VENV)/bin/python
STAMP          = $(VENV)/.installed

# A release holds the corner's own sample count only
ifneq ($(SAMPLES),)
ifneq ($(filter release,$(MAKECMDGOALS)),)
$(error make release runs the corner's own sample count, so SAMPLES must be unset)
endif
endif

.PHONY: all install test prepare run release ci-sample ci-path signoff clean distclean

all: run

# ----------------------------------------------------------------- install ---
# The packages go into a virtual environment of the project's own, so that
# the python3 first on PATH is left as it was.
# A venv left by an older Python is refused rather than used, because pip
# would search every release for one that still supports it.
OLD_PYTHON = import sys; sys.exit(sys.version_info < (3, 11))

$(PYTHON):
	@$(SYSTEM_PYTHON) -c '$(OLD_PYTHON)' || { echo "$(SYSTEM_PYTHON) is older than 3.11:" \
	    "give make SYSTEM_PYTHON=python3.11 or newer"; exit 1; }
	$(SYSTEM_PYTHON) -m venv $(VENV)

$(STAMP): pyproject.toml | $(PYTHON)
	@$(PYTHON) -c '$(OLD_PYTHON)' || { echo "$(VENV) holds a Python older than 3.11:" \
	    "remove it with make distclean"; exit 1; }
	$(PYTHON) -m pip install --quiet --disable-pip-version-check -e '.[test]'
	touch $@

install: $(STAMP)

# -------------------------------------------------------------------- test ---
test: $(STAMP)
	$(PYTHON) -m pytest -q tests

# --------------------------------------------------------------------- run ---
# A daily run reads the committed coarse grids (reports/grid/CORNER.json).
prepare: $(STAMP)
	$(PYTHON) -m urvary.cli kit
	$(PYTHON) -m urvary.cli extract $(CELLS)
	$(PYTHON) -m urvary.cli nominal --corner $(CORNER) $(CELLS)
	$(PYTHON) -m urvary.cli ops --corner $(CORNER)

run: prepare
	$(PYTHON) -m urvary.cli mc --corner $(CORNER) $(if $(SAMPLES),--samples $(SAMPLES)) $(CELLS)
	$(PYTHON) -m urvary.cli liberty --corner $(CORNER) $(CELLS)

# ----------------------------------------------------------------- release ---
# Only a release chooses the coarse grids again, from the pilot dies.
release: prepare
	$(PYTHON) -m urvary.cli pilot --corner $(CORNER) $(CELLS)
	$(PYTHON) -m urvary.cli mc --corner $(CORNER) $(CELLS)
	$(PYTHON) -m urvary.cli liberty --corner $(CORNER) $(CELLS)
	$(PYTHON) -m urvary.cli release --corner $(CORNER)
	$(PYTHON) -m urvary.cli rerun --corner $(CORNER) $(CELLS)
	$(PYTHON) -m urvary.cli design --corner $(CORNER) $(CELLS)
	$(PYTHON) -m urvary.cli verify --rerun reports/rerun/$(CORNER).csv \
	    --report reports/verify/$(CORNER).txt \
	    $(foreach cell,$(CELLS),--lib lib/sky130_fd_sc_hd/$(CORNER)/$(cell).lib)
	$(PYTHON) -m urvary.cli verify --rerun reports/rerun/$(CORNER).csv \
	    --report reports/verify/$(CORNER).lvf.txt \
	    $(foreach cell,$(CELLS),--lib lib/sky130_fd_sc_hd/$(CORNER)/lvf/$(cell).lib)
	$(PYTHON) -m urvary.cli path --corner $(CORNER) --samples 1000 \
	    --write reports/path/$(CORNER).json
	$(MAKE) ci-sample

# The copies of the CI sample (100 samples, seeds 1000 + k, dfrtp_4 CLK to Q on
# the committed coarse grids) and of the CI path run (20 samples, seeds
# 9000 + k) that CI must rebuild. The sample overwrites build/stats. A counter
# path run costs about 7 s, so 100 samples of four paths do not fit CI's two
# cores.
CI_CELL         = sky130_fd_sc_hd__dfrtp_4
CI_PATH_SAMPLES = 20

ci-sample: $(STAMP) ci-path
	$(PYTHON) -m urvary.cli mc --corner $(CORNER) --samples 100 --arcs CLK \
	    --report build/reports/sigma/$(CORNER).ci_sample.csv $(CI_CELL)
	rm -rf lib/ci_sample/$(CORNER)
	$(PYTHON) -m urvary.cli liberty --corner $(CORNER) --arcs CLK \
	    --out lib/ci_sample/$(CORNER) $(CI_CELL)

ci-path: $(STAMP)
	$(PYTHON) -m urvary.cli path --corner $(CORNER) --samples $(CI_PATH_SAMPLES) --no-gate \
	    --write-sample reports/path/$(CORNER).ci_sample.json

# the sign-off's fault and rebuild commands call python3, which must be the venv's
signoff: $(STAMP)
	PATH="$(abspath $(VENV))/bin:$$PATH" signoff run signoff/urvary.toml

clean:
	rm -rf build

distclean: clean
	rm -rf $(VENV)
