# SCREEN CALIBRATION
# Every run gets a copy of the tree of its own, because signoff sim empties build/signoff and
# rewrites spec/ in the tree that it runs in.
CALIBRATION_DIR := build/screen_calibration
CALIBRATION_PARTS := $(basename $(notdir $(wildcard tests/calibration/*.patch)))
CALIBRATION_BENCHES := sparams_tx test_mode
CALIBRATION_JOBS ?= 8
CALIBRATION_TYPICAL := $(foreach part,$(CALIBRATION_PARTS),$(foreach bench,$(CALIBRATION_BENCHES),$(CALIBRATION_DIR)/$(part).$(bench).typical.log))
CALIBRATION_SCRIPT := $(PYTHON) doc/screen_calibration.py

.PHONY: screen-calibration calibration-runs

screen-calibration: venv
	rm -rf $(CALIBRATION_DIR)
	@mkdir -p $(CALIBRATION_DIR)
	$(MAKE) -j $(CALIBRATION_JOBS) calibration-runs CALIBRATION_RUNS="$(CALIBRATION_TYPICAL)"
	-$(CALIBRATION_SCRIPT) slow-hot $(CALIBRATION_DIR) > $(CALIBRATION_DIR)/slow_hot.runs
	$(MAKE) -j $(CALIBRATION_JOBS) calibration-runs CALIBRATION_RUNS="$$(cat $(CALIBRATION_DIR)/slow_hot.runs)"
	$(CALIBRATION_SCRIPT) table $(CALIBRATION_DIR) --output doc/screen_calibration.rst

calibration-runs: $(CALIBRATION_RUNS)

# PART.BENCH.CORNER.log
# A run that fails still leaves its log, ending in its exit status, so that the table can show it.
$(CALIBRATION_DIR)/%.log: venv
	@set -e; run=$*; part=$${run%%.*}; rest=$${run#*.}; bench=$${rest%.*}; corner=$${rest##*.}; \
	copy=$(CALIBRATION_DIR)/$$run; \
	rm -rf $$copy; mkdir -p $$copy/build; \
	rsync -a --exclude /build --exclude /spec --exclude /.git ./ $$copy/; \
	ln -s $(CURDIR)/build/venv $$copy/build/venv; \
	patch -s -d $$copy -p1 < tests/calibration/$$part.patch; \
	$(MAKE) -s -C $$copy netlists cosim > $$copy/build.log 2>&1 || { cat $$copy/build.log; exit 1; }; \
	echo "$$run: signoff sim $$bench --corner $$corner"; \
	dirty=$$(git status --porcelain | grep -q . && echo " with uncommitted changes" || true); \
	echo "commit $$(git rev-parse --short HEAD)$$dirty" > $@.part; \
	status=0; \
	(cd $$copy && signoff sim signoff/circulator.toml $$bench --corner $$corner --samples 0 --schematic) >> $@.part 2>&1 || status=$$?; \
	echo "exit status $$status" >> $@.part; \
	mv $@.part $@
