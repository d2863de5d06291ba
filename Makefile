# sessile-driver: the commands a designer runs.
#   make sim     the whole driver at typical (tt_27C_1v80), every bench of a locked row, figures printed
#   make check   the tests as CI runs them: measurement tests, the drawn core, the whole sign-off of every
#                configuration (signoff/core.toml, signoff/driver.toml, signoff/ranges.toml), then the pending list
#   make blocks  the block benches at typical
#   make plots   the datasheet's plots: step, loop gain at rest and boosted, the drawn core, the sweep
#   make layout  the drawn core, build/gds/core.gds (layout/core.py; checked by signoff/core.toml)
#   make model   the Verilog-A model compiled by OpenVAF, build/model/driver.osdi (the model bench loads it)
#   make sweep   settling against step size and position on the model at the four corners, with transistor points
#                at tt and ss (model/sweep.py; not CI): doc/sweep.md and doc/plots/sweep.png
SIGNOFF ?= signoff
PYTHON  ?= python3
PYTHON_EXE ?= /opt/eda/bin/python3
TT      := tt_27C_1v80
ROW_BENCHES   := idle loop boost step startup sample
BLOCK_BENCHES := blk_ref_startup blk_ref_zero blk_switch_ron blk_vsg blk_abbias blk_outstage_ac blk_outstage_step \
                 blk_core_law blk_core_step blk_core_ac

.PHONY: sim check test signoff pending blocks plots clean

sim: layout model
	$(SIGNOFF) sim signoff/driver.toml $(ROW_BENCHES) --corner $(TT)
	$(SIGNOFF) sim signoff/driver.toml offset --corner $(TT) --samples 0

check: test layout model
	@status=0; $(SIGNOFF) run signoff/core.toml || status=$$?; \
	$(SIGNOFF) run signoff/driver.toml || status=$$?; \
	$(SIGNOFF) run signoff/ranges.toml || status=$$?; \
	echo "== signoff/pending: what is not met or not built yet"; cat signoff/pending; exit $$status

test:
	$(PYTHON) -m pytest -q tests

signoff: layout model
	$(SIGNOFF) run signoff/core.toml
	$(SIGNOFF) run signoff/driver.toml
	$(SIGNOFF) run signoff/ranges.toml

pending:
	@echo "== signoff/pending: what is not met or not built yet"
	@cat signoff/pending

blocks: layout
	$(SIGNOFF) sim signoff/driver.toml $(BLOCK_BENCHES) --corner $(TT)

# The datasheet's plots (need matplotlib): the step bench at the five corners (doc/plots/step.py), the loop and boost
# benches at each corner (doc/plots/loop.py), the drawn core (doc/plots/core_layout.py), and the settling sweep's
# plot from its last run (doc/plots/sweep.py; make sweep makes build/sweep/sweep.csv).
LOCKED_CORNERS := tt_27C_1v80 ss_m20C_1v62 sf_m20C_1v62 ff_85C_1v98 fs_85C_1v98
plots: build/gds/core.gds
	$(SIGNOFF) sim signoff/driver.toml step
	$(PYTHON) doc/plots/step.py build/signoff/driver.sim.step/spec doc/plots/step.png
	for c in $(LOCKED_CORNERS); do $(SIGNOFF) sim signoff/driver.toml loop boost --corner $$c --out build/signoff/plots_loop/$$c --samples 0 || exit 1; done
	$(PYTHON) doc/plots/loop.py $(addprefix build/signoff/plots_loop/,$(LOCKED_CORNERS)) doc/plots/loop.png
	$(PYTHON_EXE) doc/plots/core_layout.py build/gds/core.gds doc/plots/core_layout.png
	$(PYTHON) doc/plots/sweep.py build/sweep/sweep.csv doc/plots/sweep.png

# Settling against step size and position on the model at the four corners, transistor points at tt and ss
# (model/sweep.py; not CI): doc/sweep.md and doc/plots/sweep.png.
.PHONY: sweep
sweep: layout model
	rm -rf build/sweep
	$(PYTHON) -m model.sweep
	$(PYTHON) doc/plots/sweep.py build/sweep/sweep.csv doc/plots/sweep.png

# The drawn core (KLayout's Python): build/gds/core.gds; signoff/core.toml checks it (drc, lvs, one DC row).
.PHONY: layout
layout: build/gds/core.gds

build/gds/core.gds: layout/core.py
	$(PYTHON_EXE) layout/core.py

# The behavioural model (OpenVAF): the model bench of signoff/driver.toml loads build/model/driver.osdi.
.PHONY: model
model: build/model/driver.osdi

build/model/driver.osdi: model/driver.va
	@mkdir -p build/model
	openvaf model/driver.va -o build/model/driver.osdi

clean:
	rm -rf build

# The block benches and the row benches step, loop and boost once at the crossings of the specification's ranges
# (crossings/driver.toml; not CI, and not a sign-off): writes doc/crossings.md.
.PHONY: crossings
crossings: layout
	SIGNOFF=$(SIGNOFF) $(PYTHON) crossings/run.py
