PYTHON_EXE ?= python3
MAGICRC := $(PDK_ROOT)/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc
LAYOUT_GDS := build/gds/allpass_core.gds build/gds/bias_mirrors.gds

.PHONY: layout layout-plot extracted

layout: $(LAYOUT_GDS)

$(LAYOUT_GDS) &: layout/apcore.tcl layout/extblock.py
	@mkdir -p build/gds
	magic -dnull -noconsole -rcfile $(MAGICRC) layout/apcore.tcl </dev/null >build/gds/apcore.log 2>&1
	@test -s build/gds/allpass_core.gds && test -s build/gds/bias_mirrors.gds || { tail -20 build/gds/apcore.log; exit 1; }
	$(PYTHON_EXE) layout/extblock.py build/gds/bias_mirrors.gds

layout-plot: layout
	$(PYTHON_EXE) layout/plot.py doc/apcore.png

# Magic's extraction drops the schematic's selft=0, and with self-heating on, the tied dummies
# stop the operating point of mismatch runs at 85 C, so it is put back on every npn13G2
EXTRACTED := build/pex/allpass_core.spice build/pex/bias_mirrors.spice

extracted: $(EXTRACTED)

build/extracted/%.spice: build/gds/%.gds build/netlist/%.spice
	signoff extract signoff/apcore.toml $*

build/pex/%.spice: build/extracted/%.spice
	@mkdir -p $(@D)
	sed 's/^\(X[^ ]* .* npn13g2 .*\)$$/\1 selft=0/' $< > $@
	@test "$$(grep -ci ' npn13g2 ' $@)" = "$$(grep -c 'selft=0' $@)" || { echo "selft=0 not on every npn13G2 of $@"; exit 1; }
