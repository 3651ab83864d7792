PDK_ROOT ?= /opt/pdk
PDK ?= ihp-sg13g2
export PDK_ROOT PDK

XSCHEMRC := $(PDK_ROOT)/ihp-sg13g2/libs.tech/xschem/xschemrc
CELLS := allpass_core bias_mirrors input_stage comparator
NETLISTS := $(CELLS:%=build/netlist/%.spice)

.PHONY: all netlists rtl sim test clean

all: netlists rtl

netlists: $(NETLISTS)

# two cells are typed out by a short script beside their schematic
xschem/%.sch: xschem/%_sch.py
	python3 $<

# xschem wants its own folder under HOME, and parallel runs need the undo buffer in memory
build/netlist/%.spice: xschem/%.sch xschem/%.sym
	@mkdir -p $(@D) $(HOME)/.xschem
	xschem -n -s -q -x --rcfile $(XSCHEMRC) \
	  --tcl 'set top_is_subckt 1; set undo_type memory' \
	  -o $(abspath $(@D)) -N $(@F) $< >$@.log 2>&1
	@test -s $@ || { cat $@.log; exit 1; }

clean:
	rm -rf build

-include rtl/build.mk

# whole circuit at typical: lag from phase_acc's counts and the ideal law's temperature
sim: all
	signoff sim signoff/padphasetemp.toml top --corner tt

# what CI runs
test: all
	@echo "open items (signoff/pending):"
	@sed 's/^/  /' signoff/pending
	signoff run signoff/padphasetemp.toml
