.PHONY: rtl logic-tb

rtl: build/rtl/phase_acc.vvp

# the root module is the one d_cosim drives, so name it
build/rtl/phase_acc.vvp: rtl/phase_acc.sv
	@mkdir -p $(@D)
	iverilog -g2012 -Wall -s phase_acc -o $@ $<

build/rtl/phase_acc_tb.vvp: tb/phase_acc_tb.sv rtl/phase_acc.sv
	@mkdir -p $(@D)
	iverilog -g2012 -Wall -s phase_acc_tb -o $@ $^

logic-tb: build/rtl/phase_acc_tb.vvp
	vvp -n $<
