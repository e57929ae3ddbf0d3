all: logic

LOGIC_SOURCES := rtl/cunal_pkg.sv rtl/cunal_decode.sv rtl/cunal_logic.sv rtl/cosim/cunal_cosim.sv
LOGIC_X_RISE ?= 5
LOGIC_FINE_OFFSET ?= 108

# The clock gate is the kit's own cell, simulated from its functional model.
LOGIC_KIT_VERILOG := $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/verilog
LOGIC_KIT_MODELS := $(LOGIC_KIT_VERILOG)/primitives.v $(LOGIC_KIT_VERILOG)/sky130_fd_sc_hd.v

.PHONY: logic

logic: build/logic/cunal_cosim.vvp build/logic/word_timing.vvp

build/logic/cunal_cosim.vvp: $(LOGIC_SOURCES) mk/logic.mk
	@mkdir -p build/logic
	iverilog -g2012 -DFUNCTIONAL -DUNIT_DELAY= -o $@ -s cunal_cosim \
	  -P cunal_cosim.X_RISE=$(LOGIC_X_RISE) -P cunal_cosim.FINE_OFFSET=$(LOGIC_FINE_OFFSET) \
	  $(LOGIC_KIT_MODELS) $(LOGIC_SOURCES)

build/logic/word_timing.vvp: $(LOGIC_SOURCES) benches/word_timing.sv mk/logic.mk
	@mkdir -p build/logic
	iverilog -g2012 -DFUNCTIONAL -DUNIT_DELAY= -o $@ -s word_timing \
	  -P word_timing.X_RISE=$(LOGIC_X_RISE) -P word_timing.FINE_OFFSET=$(LOGIC_FINE_OFFSET) \
	  $(LOGIC_KIT_MODELS) $(filter-out rtl/cosim/%,$(LOGIC_SOURCES)) benches/word_timing.sv
