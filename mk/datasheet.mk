# DETECTOR TRANSFER
# The detector bench with its larger input swept, for the datasheet's transfer plot. Not part
# of CI.
.PHONY: detector-transfer
detector-transfer: all
	signoff sim signoff/circulator.toml detector --corner typical,slow_hot,fast_cold \
	  --at high=10m,20m,46m,80m,120m,160m -j 3 --out build/detector_transfer > build/detector_transfer.log 2>&1; \
	  cat build/detector_transfer.log
	@# rows miss at the amplitudes away from 46 mV by design; a run that gave no value still fails
	@! grep -q "gave no value" build/detector_transfer.log
	$(PYTHON) doc/detector_transfer.py build/detector_transfer/spec
