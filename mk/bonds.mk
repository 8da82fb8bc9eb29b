# BOND SWEEP
# sparams_tx at typical and slow_cold with every bond's inductance 30% short and 30% long, with the
# bonds' mutual coupling off, and nominal. Not part of CI; the table is doc/bond_sweep.rst.
BOND_BENCH ?= sparams_tx
BOND_DIR := build/bond_sweep
BOND_CORNERS := typical,slow_cold
BOND_SWEEPS := scale coupling
BOND_AT_scale := bond_scale=1,0.7,1.3
BOND_AT_coupling := bond_coupling=0
BOND_JOBS_scale := 6
BOND_JOBS_coupling := 2
BOND_COMMAND = signoff sim signoff/circulator.toml $(BOND_BENCH) --corner $(BOND_CORNERS) --samples 0 \
  --at $(BOND_AT_$*) -j $(BOND_JOBS_$*) --out $(BOND_DIR)/$*

.PHONY: bond-sweep bond-runs

bond-sweep: all
	rm -rf $(BOND_DIR)
	@mkdir -p $(BOND_DIR)
	$(MAKE) -j 2 bond-runs
	$(PYTHON) doc/bond_sweep.py $(BOND_SWEEPS:%=$(BOND_DIR)/%.log) --output doc/bond_sweep.rst

bond-runs: $(BOND_SWEEPS:%=$(BOND_DIR)/%.log)

# One log for each signoff sim, beside its --out folder, which signoff sim empties first. A sweep
# that fails still leaves its log, ending in its exit status, so that the table can show its runs.
$(BOND_DIR)/%.log:
	@set -e; \
	dirty=$$(git status --porcelain | grep -q . && echo " with uncommitted changes" || true); \
	echo "commit $$(git rev-parse --short HEAD)$$dirty" > $@.part; \
	echo "$(BOND_COMMAND)" >> $@.part; \
	status=0; \
	$(BOND_COMMAND) >> $@.part 2>&1 || status=$$?; \
	echo "exit status $$status" >> $@.part; \
	mv $@.part $@; \
	cat $@
