# ERROR MODEL AT EVERY CORNER
# The model bench at each locked corner, then Touchstone files across the ISM band and the
# screen's calibration curve from its parameters. Not part of CI, which runs the model at typical.
MODEL_CORNERS := typical slow_hot slow_cold fast_cold
MODEL_CORNER_LIST := $(shell echo $(MODEL_CORNERS) | tr ' ' ',')
MODEL_PARAMETERS := $(foreach corner,$(MODEL_CORNERS),build/model/spec/model/$(corner)/parameters.json)

.PHONY: model-corners touchstone model-calibration
model-corners: all
	signoff sim signoff/circulator.toml model --corner $(MODEL_CORNER_LIST) \
	  -j $(words $(MODEL_CORNERS)) --out build/model > build/model.log 2>&1; status=$$?; cat build/model.log; exit $$status

touchstone: model-corners
	OMP_NUM_THREADS=1 $(PYTHON) -m model.touchstone $(MODEL_PARAMETERS) --out build/touchstone

model-calibration: model-corners
	OMP_NUM_THREADS=1 $(PYTHON) -m model.calibration $(MODEL_PARAMETERS) --plot doc/screen_model.png \
	  > build/screen_model.csv; status=$$?; cat build/screen_model.csv; exit $$status
