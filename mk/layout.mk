# LAYOUT
MAGICRC := $(PDK_ROOT)/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc

.PHONY: layout
layout: build/layout/bank.gds

build/layout/bank.gds: layout/bank.tcl
	@mkdir -p build/layout
	cd build/layout && BANK_GDS=bank.gds magic -dnull -noconsole -rcfile $(MAGICRC) ../../layout/bank.tcl > magic.log 2>&1 \
		|| { tail -20 magic.log; exit 1; }
	@test -s $@ || { echo "$@: Magic wrote no GDS"; tail -20 build/layout/magic.log; exit 1; }

# EXTRACTED BANK
# Magic writes each finger as a device; the merged netlist gives the schematic's
# devices back with their ng and keeps every extracted capacitor.
.PHONY: extracted
extracted: build/extracted/bank_merged.spice

# merged= takes the project's netlist out of the configuration, so that
# signoff extract writes Magic's own
build/extracted/magic/bank.spice: build/layout/bank.gds build/xschem/bank.spice
	signoff extract -D merged= --out build/signoff/bank.extract --to build/extracted/magic signoff/bank.toml bank

build/extracted/bank_merged.spice: build/extracted/magic/bank.spice layout/merge_fingers.py | venv
	$(PYTHON) layout/merge_fingers.py $< $@
