# sessile-driver: the commands a designer runs.
#   make sim     the whole driver at typical (tt_27C_1v80), every bench of a locked row, figures printed
#   make check   the tests as CI runs them: measurement tests, the whole sign-off, then the pending list
#   make blocks  the block benches at typical
#   make plots   the datasheet's step plot
SIGNOFF ?= signoff
PYTHON  ?= python3
TT      := tt_27C_1v80
ROW_BENCHES   := idle loop boost step startup sample
BLOCK_BENCHES := blk_ref_startup blk_ref_zero blk_switch_ron blk_vsg blk_abbias blk_outstage_ac blk_outstage_step \
                 blk_core_law blk_core_step blk_core_ac

.PHONY: sim check test signoff pending blocks plots clean

sim:
	$(SIGNOFF) sim signoff/driver.toml $(ROW_BENCHES) --corner $(TT)
	$(SIGNOFF) sim signoff/driver.toml offset --corner $(TT) --samples 0

check: test
	@status=0; $(SIGNOFF) run signoff/driver.toml || status=$$?; \
	echo "== signoff/pending: what is not met or not built yet"; cat signoff/pending; exit $$status

test:
	$(PYTHON) -m pytest -q tests

signoff:
	$(SIGNOFF) run signoff/driver.toml

pending:
	@echo "== signoff/pending: what is not met or not built yet"
	@cat signoff/pending

blocks:
	$(SIGNOFF) sim signoff/driver.toml $(BLOCK_BENCHES) --corner $(TT)

# The datasheet's step plot (needs matplotlib): the step bench at the four corners, then docs/plots/step.py.
plots:
	$(SIGNOFF) sim signoff/driver.toml step
	$(PYTHON) docs/plots/step.py build/signoff/driver.sim.step/spec docs/plots/step.png

clean:
	rm -rf build
