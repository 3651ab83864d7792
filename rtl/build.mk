.PHONY: rtl logic-tb

# the reference's clock ratio comes from its one place, spice/fref.spice
CLOCK_RATIO := $(shell sed -n 's|^\.param fref = .64e6 / \([0-9.]*\).*|\1|p' spice/fref.spice)

rtl: build/rtl/phase_acc.vvp

# the root module is the one d_cosim drives, so name it
build/rtl/phase_acc.vvp: rtl/phase_acc.sv
	@mkdir -p $(@D)
	iverilog -g2012 -Wall -s phase_acc -o $@ $<

build/rtl/phase_acc_tb.vvp: tb/phase_acc_tb.sv rtl/phase_acc.sv spice/fref.spice
	@mkdir -p $(@D)
	@test -n "$(CLOCK_RATIO)" || { echo "no clock ratio in spice/fref.spice"; exit 1; }
	iverilog -g2012 -Wall -DCLOCK_RATIO=$(CLOCK_RATIO) -s phase_acc_tb -o $@ tb/phase_acc_tb.sv rtl/phase_acc.sv

logic-tb: build/rtl/phase_acc_tb.vvp
	vvp -n $<
