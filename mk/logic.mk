all: logic

LOGIC_SOURCES := rtl/cunal_pkg.sv rtl/cunal_decode.sv rtl/cunal_logic.sv rtl/cosim/cunal_cosim.sv
LOGIC_X_RISE ?= 15
LOGIC_FINE_OFFSET ?= -39

.PHONY: logic

logic: build/logic/cunal_cosim.vvp

build/logic/cunal_cosim.vvp: $(LOGIC_SOURCES) mk/logic.mk
	@mkdir -p build/logic
	iverilog -g2012 -o $@ -s cunal_cosim \
	  -P cunal_cosim.X_RISE=$(LOGIC_X_RISE) -P cunal_cosim.FINE_OFFSET=$(LOGIC_FINE_OFFSET) $(LOGIC_SOURCES)
