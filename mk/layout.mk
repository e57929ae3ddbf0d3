LAYOUT_RC := $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc
PYTHON_EXE ?= python3

.PHONY: layout layout_png

build: layout

layout: build/gds/fine_bank.gds

# Magic exits cleanly even when the script stops on an error, so the old GDS is removed first
# and the log is checked for the script's last step.
build/gds/fine_bank.gds: layout/fine_bank.tcl mk/layout.mk
	@mkdir -p build/gds
	@rm -f $@
	magic -dnull -noconsole -rcfile $(LAYOUT_RC) layout/fine_bank.tcl > build/gds/fine_bank.log 2>&1
	@grep -q "Generating output for cell fine_bank" build/gds/fine_bank.log && test -s $@ \
	  || { grep -i -m 5 "error" build/gds/fine_bank.log; echo "layout/fine_bank.tcl wrote no GDS"; exit 1; }

layout_png: build/gds/fine_bank.gds
	$(PYTHON_EXE) layout/picture.py build/gds/fine_bank.gds fine_bank doc/fine_bank_layout.png
