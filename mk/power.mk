POWER_SOURCES := rtl/cunal_pkg.sv rtl/cunal_decode.sv rtl/cunal_logic.sv
POWER_KIT := $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd
POWER_LIBERTY := $(POWER_KIT)/lib/sky130_fd_sc_hd__tt_025C_1v80.lib
POWER_DIR ?= build/power

.PHONY: power_netlist

power_netlist: $(POWER_DIR)/cunal_logic.spice

# The bench adds one clkbuf_16 in front of the clock pins, so it is written out with the cells used.
$(POWER_DIR)/cunal_logic.spice: $(POWER_DIR)/cunal_logic.json measure/power.py
	env PYTHONPATH=. python3 -m measure.power $< $(POWER_KIT)/spice/sky130_fd_sc_hd.spice cunal_logic $@ \
	  sky130_fd_sc_hd__clkbuf_16

# The clock gate is instantiated as the kit's sky130_fd_sc_hd__dlclkp_1, which read_liberty -lib
# leaves as a black box.
$(POWER_DIR)/cunal_logic.json: $(POWER_SOURCES) mk/power.mk
	@mkdir -p $(POWER_DIR)
	yosys -q -l $(POWER_DIR)/synth.log -p "read_liberty -lib $(POWER_LIBERTY); \
	  read_slang -G X_RISE=$(LOGIC_X_RISE) -G FINE_OFFSET=$(LOGIC_FINE_OFFSET) --top cunal_logic $(POWER_SOURCES); \
	  synth -top cunal_logic -flatten; \
	  dfflibmap -liberty $(POWER_LIBERTY) -dont_use *lpflow*; \
	  abc -liberty $(POWER_LIBERTY) -dont_use *lpflow* -dont_use *probe*; \
	  opt_clean; hilomap -singleton -hicell sky130_fd_sc_hd__conb_1 HI -locell sky130_fd_sc_hd__conb_1 LO; \
	  opt_clean; stat -liberty $(POWER_LIBERTY); write_json $@"

build: power_netlist
