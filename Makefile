# truquad-clock build, tests and sign-off

SHELL := /bin/bash
CONFIG := signoff/truquad.toml
CORNER ?= typ

MODELS := build/model/osc.osdi build/model/osc_phase.osdi build/model/filter.osdi
COSIM := build/cosim/pll_ctrl_cosim.vvp
RTL := $(wildcard rtl/*.sv)

# signoff sim of one bench at one corner, with the bench's own lines shown as they come: the
# run going and its simulated time
define sim
	@rm -rf build/signoff/truquad.sim.$(1) && mkdir -p build/signoff
	@signoff sim $(CONFIG) $(1) --corner $(2) > build/signoff/sim.$(1).txt 2>&1 & sim=$$!; \
	tail -n +1 -F --pid=$$sim build/signoff/truquad.sim.$(1)/spec/$(1)/$(2)/command.log 2> /dev/null; \
	wait $$sim; status=$$?; cat build/signoff/sim.$(1).txt; exit $$status
endef

.PHONY: all models cosim test loop model osc crossings signoff startup synth plots loop-whole logic-sweep review review-dr1 review-dr2 review-r3 review-dr18 sampler window review-dr8 clean

all: models cosim

models: $(MODELS)

# OpenVAF compiles for the host's own instruction set unless told otherwise; the generic
# target gives every machine the same model code, and so the same figures.
build/model/%.osdi: model/%.va
	@mkdir -p $(@D)
	openvaf --target_cpu generic $< -o $@

cosim: $(COSIM)

$(COSIM): model/pll_ctrl_cosim.sv model/reg_writer.sv $(RTL)
	@mkdir -p $(@D)
	iverilog -g2012 -o $@ model/pll_ctrl_cosim.sv model/reg_writer.sv $(RTL)

# tests of the measurements and the logic
test: all
	tclsh tests/all.tcl

# the loop bench at one corner, one ngspice run at a time unless PLL_JOBS=2 is given, which
# lets the transistor run go beside the fits and the settling run
loop: export PLL_JOBS ?= 1
loop: all
	$(call sim,loop,$(CORNER))

# The model bench runs one ngspice at a time under signoff; by hand it may take more.
MODEL_JOBS ?= 4
model review review-dr1 review-dr2 review-r3 review-dr18: export PLL_JOBS = $(MODEL_JOBS)

model: all
	$(call sim,model,$(CORNER))

# the oscillator's range, overlap, fine step, drift and limits at one corner; OSC_JOBS=4 runs
# four ngspice sessions side by side where the machine has the cores
osc: all
	$(call sim,osc,$(CORNER))

# Each block's bench at the crossings of the specification's ranges, one run after another:
# ss at -40 C and 2.375 V, ff at 125 C at 2.375 V and at 2.625 V. An entry is
# BENCH/CORNER/NAME=VALUE+NAME=VALUE, and every log is kept in build/crossings.
CROSSINGS := osc/slow/temp=-40 osc/fast/temp=125+vcc=2.375 osc/fast/temp=125+vcc=2.625

crossings: all
	@mkdir -p build/crossings
	@status=0; \
	for entry in $(CROSSINGS); do \
		IFS=/ read bench corner settings <<< "$$entry"; \
		name=$$bench.$$corner.$$(echo $$settings | tr '+=' '._'); \
		options=$$(echo $$settings | tr '+' ' ' | sed 's/[^ ]*/--at &/g'); \
		echo "$$bench at $$corner $$options"; \
		signoff sim $(CONFIG) $$bench --corner $$corner $$options > build/crossings/$$name.txt 2>&1 || status=1; \
		cp build/signoff/truquad.sim.$$bench/spec/$$bench/*/command.log build/crossings/$$name.log || status=1; \
		grep -E '^[a-z_]+ = |limits crossed' build/crossings/$$name.log; \
	done; \
	exit $$status

signoff: all
	signoff run $(CONFIG)

synth:
	@mkdir -p build/synth
	TMPDIR=/tmp yosys -q -l build/synth/yosys.log -p "read_slang $(RTL) --top pll_ctrl; synth -top pll_ctrl; stat"

clean:
	rm -rf build

# cold start of ptat, ref_rx, the clk_ref converter and the logic
startup: all
	$(call sim,startup,$(CORNER))

# datasheet plots, from the last make loop and a tuning run
plots: all
	signoff sim $(CONFIG) tuning --corner typ
	tclsh bench/plots.tcl

# the whole loop on transistors with the logic; hours a corner
loop-whole: all
	$(call sim,whole,$(CORNER))

# band search and correction around the model over target, count phase and band step; not in CI
logic-sweep: all
	$(call sim,logic_sweep,typ)

# Review cases of the model at the corner's fits (DR1: Kvp and ripple-pole extremes; DR2: lowest
# jitter with the lowest Kvp and the largest fine step; R3: sampler skew of -10 and +10 ps;
# DR18: sampler history of 0, the corner's figure before the repair and the plan's bound after
# it, with PLL_HISTORY in ps where the corner has no figure). The results are kept in
# build/review.
review-dr1 review-dr2 review-r3 review-dr18: review-%: all
	@mkdir -p build/review
	-PLL_REVIEW=$* signoff sim $(CONFIG) model --corner $(CORNER)
	grep '^review' build/signoff/truquad.sim.model/spec/model/$(CORNER)/command.log | tee build/review/$*_$(CORNER).txt

# both, on one set of fits
review: all
	@mkdir -p build/review
	-PLL_REVIEW="dr1 dr2" signoff sim $(CONFIG) model --corner $(CORNER)
	grep '^review' build/signoff/truquad.sim.model/spec/model/$(CORNER)/command.log | tee build/review/review_$(CORNER).txt

# bbpd's decision point against the PFD's zero at one corner, kept in build/review
sampler: all
	@mkdir -p build/review
	$(call sim,sampler,$(CORNER))
	cp build/signoff/truquad.sim.sampler/spec/sampler/$(CORNER)/command.log build/review/sampler_$(CORNER).txt

# edges of the window flip-flop's phase window at one corner, kept in build/review
window: all
	@mkdir -p build/review
	$(call sim,window,$(CORNER))
	cp build/signoff/truquad.sim.window/spec/window/$(CORNER)/command.log build/review/window_$(CORNER).txt

# Design review case DR8: the loop bench at slow in a copy of the committed tree for each test
# patch (fine preset 2 MHz off, sampler offset planted), and the sampler bench in the same copy.
# Each loop log ends with pfd_offset_ps and each sampler log with sampler_offset_ps.
DR8_PATCHES := tests/cases/dr8_preset.patch tests/cases/dr8_sampler.patch

review-dr8: all
	@for patch in $(DR8_PATCHES); do \
		case=$$(basename $$patch .patch); copy=build/review/$$case; \
		rm -rf $$copy && mkdir -p $$copy && git archive HEAD | tar -x -C $$copy && \
		patch -s -d $$copy -p1 < $$patch && $(MAKE) -s -C $$copy all && \
		(cd $$copy && signoff sim $(CONFIG) loop --corner slow) > build/review/$$case.log 2>&1; \
		grep -H "pfd_offset_ps\|locked\|step_error" build/review/$$case.log; \
		(cd $$copy && signoff sim $(CONFIG) sampler --corner slow) > build/review/$${case}_sampler.log 2>&1; \
		grep -H "sampler" build/review/$${case}_sampler.log; \
	done
