LAYOUT_RC := $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc
PYTHON_EXE ?= python3

.PHONY: layout pex layout_png

build: pex

layout: build/gds/fine_bank.gds

pex: build/pex/fine_bank.spice

# Magic exits cleanly even when the script stops on an error, so the old GDS is removed first
# and the log is checked for the script's last step.
build/gds/fine_bank.gds: layout/fine_bank.tcl mk/layout.mk
	@mkdir -p build/gds
	@rm -f $@ build/gds/fine_bank.labels
	magic -dnull -noconsole -rcfile $(LAYOUT_RC) layout/fine_bank.tcl > build/gds/fine_bank.log 2>&1
	@grep -q "Generating output for cell fine_bank" build/gds/fine_bank.log && test -s $@ && test -s build/gds/fine_bank.labels \
	  || { grep -i -m 5 "error" build/gds/fine_bank.log; echo "layout/fine_bank.tcl wrote no GDS"; exit 1; }

# The netlist that the benches simulate: Magic's extraction with parallel devices merged.
build/pex/fine_bank.spice: build/gds/fine_bank.gds layout/extract.tcl layout/netlist.py spice/fine_bank.spice
	@mkdir -p build/pex
	@rm -f $@ build/pex/fine_bank.raw.spice build/pex/fine_bank.unmerged.spice
	cd build/pex && PEX_GDS=../gds/fine_bank.gds PEX_LABELS=../gds/fine_bank.labels PEX_NETLIST=fine_bank.spice \
	  magic -dnull -noconsole -rcfile $(LAYOUT_RC) ../../layout/extract.tcl > extract.log 2>&1
	@test -s build/pex/fine_bank.raw.spice || { grep -i -m 5 "error" build/pex/extract.log; echo "layout/extract.tcl wrote no netlist"; exit 1; }
	$(PYTHON_EXE) layout/netlist.py spice/fine_bank.spice build/pex/fine_bank.raw.spice build/pex/fine_bank.unmerged.spice $@

layout_png: build/gds/fine_bank.gds
	$(PYTHON_EXE) layout/picture.py build/gds/fine_bank.gds fine_bank doc/fine_bank_layout.png
