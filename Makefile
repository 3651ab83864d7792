PDK_ROOT ?= /opt/pdk
PDK ?= ihp-sg13g2
export PDK_ROOT PDK

XSCHEMRC := $(PDK_ROOT)/ihp-sg13g2/libs.tech/xschem/xschemrc
CELLS := allpass_core bias_mirrors input_stage comparator coupler chopper
NETLISTS := $(CELLS:%=build/netlist/%.spice)

.PHONY: all netlists rtl sim test clean law-fit crossings harmonics model-records datasheet-plots mismatch-corners

all: netlists rtl layout extracted

netlists: $(NETLISTS)

# three cells are typed out by a short script beside their schematic, which is kept
.SECONDARY: $(CELLS:%=xschem/%.sch)
xschem/%.sch: xschem/%_sch.py xschem/sheet.py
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
-include layout/build.mk

# whole circuit at tt and TEMP, its lag read through the reading law with the typical design's trim
# TEMP is neither read from the environment nor passed to the recipes, because iverilog
# and other tools take it for their temporary folder
TEMP := 27
unexport TEMP
# away from 27 C the row function_typ misses and signoff sim exits 1, so the recipe goes on
# and fails only if no reading was printed
sim: all
	-signoff sim signoff/padphasetemp.toml top --corner tt --samples 0 --at temp=$(TEMP)
	@grep -q '^reading_c = ' build/signoff/padphasetemp.sim.top/spec/top/tt_*/post.log \
	  || { echo "sim: the top bench printed no reading"; exit 1; }

# phase_acc through the kit's OpenROAD flow at the slow and fast corners, in build/flow (about 2 minutes)
.PHONY: flow
flow:
	flow/run.sh build/flow

# the model's long records at tt: error over temperature in 5 C steps, noise against window length
# and the clock ratio (about 3 minutes); the run can miss a row, so its exit status is not used,
# and model.records refuses a log that is not a full 5 C sweep
model-records: all
	-signoff sim signoff/padphasetemp.toml model --corner tt --samples 0 --at temp_step=5 --out build/model_records
	python3 -c "import matplotlib" 2>/dev/null || python3 -m pip install -q matplotlib
	python3 -m model.records build/model_records/spec/model/tt_temp_step_5.0/command.log doc

# datasheet curves from the run folders that `make test` leaves
datasheet-plots:
	python3 -c "import matplotlib" 2>/dev/null || python3 -m pip install -q matplotlib
	python3 -m model.plots build/signoff/padphasetemp/spec doc

# what CI runs; at most four simulations at once, because a full machine stretches every
# simulation's processor time by up to twice on this kind of host
JOBS := $(shell n=$$(nproc); echo $$(( n < 4 ? n : 4 )))
test: all
	@echo "open items (signoff/pending):"
	@sed 's/^/  /' signoff/pending
	python3 -m unittest discover -s tests -t .
	signoff run signoff/apcore.toml -j $(JOBS)
	signoff run signoff/padphasetemp.toml -j $(JOBS)

# reading law's systematic terms, fitted on the typical schematic (about 3 minutes)
# the sweep leaves the supply rows unmeasured, so signoff sim exits 1; fit_law refuses a log
# that lacks any of the seven temperatures, and signoff empties the run folder first
law-fit: all
	-signoff sim signoff/padphasetemp.toml trim --corner tt --samples 0 --at fit_sweep=1 --at supply_points=0 --at harmonic_level=-200
	python3 -m model.fit_law build/signoff/padphasetemp.sim.trim/spec/trim/tt_fit_sweep_1.0_harmonic_level_-200.0_supply_points_0.0/run.log model/law_constants.json

# each block's shortest bench at the crossings of the ranges, outside CI (about 20 minutes on 8 cores)
CROSSINGS := ss_cold_3v6 ff_hot_3v0 ss_hot_3v6 ff_cold_3v0 ss_passives_bcs ff_passives_wcs
CROSSING_BENCHES := bias_mirrors comparator input_stage ac dc trim top startup
crossings: all
	@mkdir -p build/crossings
	printf '%s\n' $(CROSSINGS) | xargs -P 6 -I{} sh -c 'for bench in $(CROSSING_BENCHES); do \
	  signoff sim crossings/crossings.toml $$bench --corner {} --samples 0 -D crossing={} > build/crossings/{}.$$bench.log 2>&1; done'
	python3 crossings/table.py $(CROSSINGS) -- $(CROSSING_BENCHES) > doc/crossings.rst

# each source harmonic alone at -50 dBc and four phases through the trim bench, outside CI (about 6 minutes on 8 cores)
# as with law-fit, signoff sim exits 1 on the unmeasured supply rows; model.harmonics refuses
# a sweep that lacks any harmonic or phase
harmonics: all
	-signoff sim signoff/padphasetemp.toml trim --corner tt --samples 0 --at harmonic_level=-50 --at supply_points=0 \
	  --at sweep_k=2,3,4,5,6,7,8,9 --at sweep_phase=0,90,180,270
	python3 -m model.harmonics doc/harmonics.rst benches/harmonics_worst.inc build/signoff/padphasetemp.sim.trim/spec/trim/tt_*sweep_k*

# the model bench with 20 mismatch samples at slow_cold and fast_hot, with the transistor chain beside
# each sample as CI runs it at tt, outside CI; a sample that misses a row makes signoff sim exit 1, so
# its status is not used, and model.mismatch_table refuses a corner without its runs. The tt table
# comes from the run folders that `make test` leaves.
MISMATCH_CORNERS := slow_cold fast_hot
mismatch-corners: all
	for corner in $(MISMATCH_CORNERS); do \
	  signoff sim signoff/padphasetemp.toml model --corner $$corner --samples 20 --at transistor_chain=1 \
	    --out build/mismatch/$$corner > build/mismatch.$$corner.log 2>&1; done; true
	python3 -m model.mismatch_table doc/mismatch_samples.rst tt=build/signoff/padphasetemp/spec/model \
	  $(foreach corner,$(MISMATCH_CORNERS),$(corner)=build/mismatch/$(corner)/spec/model)
