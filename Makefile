SHELL := /bin/bash
CELLS := $(basename $(notdir $(wildcard xschem/*.sch)))
NETLISTS := $(CELLS:%=build/xschem/%.spice)
export NETLIST_DIR := $(CURDIR)/build/xschem

.PHONY: all deps netlists build test channel signoff clean

all: build

-include mk/*.mk

deps:
	python3 -m pip install -q -r requirements.txt

netlists: $(NETLISTS)

build/xschem/%.spice: xschem/%.sch xschem/xschemrc
	@mkdir -p build/xschem $(HOME)/.xschem
	cd xschem && xschem -n -s -q -x --rcfile xschemrc --tcl 'set undo_type memory' -o $(NETLIST_DIR) $*.sch >/dev/null
	@test -s $@ || { echo "xschem wrote no netlist for $*"; exit 1; }

build: netlists logic

test: deps build
	python3 -m pytest -q tests

channel: deps build
	signoff sim signoff/cunal.toml channel --corner tt

signoff: deps build
	signoff run signoff/cunal.toml

clean:
	rm -rf build/xschem build/logic build/signoff
