# CONTROLLER AS GATES
LOGIC_DIR := build/logic
LOGIC_LIBERTY := $(FLOW_HOME)/platforms/ihp-sg13g2/lib/sg13g2_stdcell_typ_1p20V_25C.lib
LOGIC_CELLS := $(PDK_ROOT)/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice
LOGIC_DONT_USE := sg13g2_lgcp_1 sg13g2_sighold sg13g2_slgcp_1 sg13g2_dfrbp_2

.PHONY: gates
gates: $(LOGIC_DIR)/test_ctrl_gates.spice

LOGIC_SYNTH := read_liberty -lib $(LOGIC_LIBERTY); \
	read_slang --top test_ctrl rtl/test_ctrl.sv; \
	synth -top test_ctrl -flatten; \
	dfflibmap -liberty $(LOGIC_LIBERTY) $(LOGIC_DONT_USE:%=-dont_use %); \
	setundef -zero; \
	abc -liberty $(LOGIC_LIBERTY) $(LOGIC_DONT_USE:%=-dont_use %); \
	splitnets; \
	hilomap -singleton -hicell sg13g2_tiehi L_HI -locell sg13g2_tielo L_LO; \
	opt_clean -purge; \
	insbuf -buf sg13g2_buf_1 A X; \
	check -assert; \
	stat -liberty $(LOGIC_LIBERTY)

# Yosys's abc hangs under a long TMPDIR.
$(LOGIC_DIR)/test_ctrl.json: rtl/test_ctrl.sv mk/logic.mk
	@test -f "$(LOGIC_LIBERTY)" || { echo "no Liberty at $(LOGIC_LIBERTY); is FLOW_HOME set?"; exit 1; }
	@mkdir -p $(@D)
	TMPDIR=/tmp yosys -q -l $(LOGIC_DIR)/yosys.log -p '$(LOGIC_SYNTH); write_json $@'

$(LOGIC_DIR)/test_ctrl_gates.spice: $(LOGIC_DIR)/test_ctrl.json flow/gates_spice.py
	python3 flow/gates_spice.py $< $(LOGIC_CELLS) $@ > $(LOGIC_DIR)/cells.txt
	@tail -n 1 $(LOGIC_DIR)/cells.txt
