# CROSSED CORNERS
# Each block's shortest bench at the corners that the operating ranges allow beyond the locked
# four. Not part of CI; the log is recorded in doc/crossed_corners.rst.
CROSSED_CORNERS := fast_hot_low,slow_cold_high,slow_bcs_passives,fast_wcs_passives
CROSSED_BENCHES := phase_gen detector pin_cap quiet test_mode sparams_tx

.PHONY: crossed-corners
crossed-corners: all
	signoff sim corners/crossed.toml $(CROSSED_BENCHES) --corner $(CROSSED_CORNERS) --samples 0 \
	  -j $(shell nproc) --out build/crossed > build/crossed.log 2>&1; status=$$?; cat build/crossed.log; exit $$status
