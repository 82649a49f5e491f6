# decml: build, test and sign-off entry points. `make search` and `make test` are the README's two
# commands; longer sweeps are targets of their own whose results are recorded in doc/.
PYTHON ?= python3
CONFIG := signoff/decml.toml
CORNER ?= tt

.PHONY: all deps netlists search test pytest layout signoff unit crossings trim-draws datasheet-runs datasheet lock clean

all: test

# Generated netlists and cases (committed; regenerate after changing a case or the generators).
netlists:
	$(PYTHON) tools/make_cases.py
	$(PYTHON) tools/make_lpm_table.py
	$(PYTHON) tools/gen_benches.py

# The main job: the critical 80-bit word written, trimmed on its replica and searched at tt.
search:
	mkdir -p build
	signoff sim $(CONFIG) word --corner $(CORNER) | tee build/search.log

# pytest and numpy from PyPI where the machine lacks them, so both README commands run on a fresh clone.
deps:
	@$(PYTHON) -c "import pytest, numpy" 2>/dev/null || \
	  $(PYTHON) -m pip install --quiet --disable-pip-version-check "pytest>=7" numpy

pytest: deps
	$(PYTHON) -m pytest -q tests

# The README's test command: the unit tests, then the whole sign-off of every configuration.
test: pytest layout signoff

signoff:
	mkdir -p build
	@status=0; for c in signoff/*.toml; do \
	  case $$c in *.limits.toml) continue;; esac; \
	  signoff run $$c | tee build/signoff-$$(basename $$c .toml).log; \
	  tail -n 1 build/signoff-$$(basename $$c .toml).log | grep -qE "^SIGNOFF (PASS|OPEN)" || status=1; \
	done; exit $$status

# Layout: the segment and ref4 drawn by one klayout.db script into build/gds/ (never committed),
# and the LVS copies of the schematics (build/lvs/): each less its estimated wire loads
# (cparasitic lines), which only the schematic simulations use; the layout brings its own.
# The kit's PCell library writes a preprocessed module into the temporary folder and removes it:
# each build gets its own (build/tmp), so builds of copies side by side do not collide.
layout:
	mkdir -p build/tmp
	TMPDIR=$(CURDIR)/build/tmp $(PYTHON) layout/segment.py
	mkdir -p build/lvs
	grep -v cparasitic cells/tcam16t.sp > build/lvs/tcam16t.sp
	grep -v cparasitic blocks/ml_share.sp > build/lvs/ml_share.sp
	grep -v cparasitic blocks/sense_latch.sp > build/lvs/sense_latch.sp
	grep -v cparasitic blocks/ref4.sp > build/lvs/ref4.sp
	grep -v cparasitic blocks/segment.sp | sed -e 's#^\.include cells/tcam16t\.sp#.include build/lvs/tcam16t.sp#' \
	  -e 's#^\.include blocks/\(ml_share\|sense_latch\)\.sp#.include build/lvs/\1.sp#' > build/lvs/segment.sp

# A unit bench by hand: make unit BENCH=segment_tb CORNER=ss_cold
unit:
	signoff sim benches/unit/units.toml $(BENCH) --corner $(CORNER) --out build/unit-$(BENCH)

# Crossed corners outside CI, results in doc/crossings.md
crossings:
	$(PYTHON) tools/crossings.py

# The trim on the model over 1,000 mismatch draws, outside CI; results in doc/trim_draws.md
trim-draws:
	$(PYTHON) tools/trim_draws.py

# The datasheet's runs (model and trim benches over supply and temperature, trim at the five
# corners, through `signoff sim` into build/datasheet/), then its curves and tables in doc/
datasheet-runs:
	$(PYTHON) tools/datasheet.py runs

datasheet:
	@$(PYTHON) -c "import matplotlib" 2>/dev/null || \
	  $(PYTHON) -m pip install --quiet --disable-pip-version-check matplotlib
	$(PYTHON) tools/datasheet.py plot

lock:
	signoff lock

clean:
	rm -rf build runs
