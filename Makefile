# ==============================================================================
# Makefile -- crisp-inject builds, benches and tests
# ==============================================================================

CONFIG  := signoff/crisp-inject.toml
LONG    := benches/long.toml
CORNERS := tt ss_hot ff_cold ss_hot_rclow ff_cold_rchigh
BENCHES := dco div glitch capture loop model paths drift
LONG_BENCHES := detector lock trim trim_low
CROSSINGS_CONFIG := benches/crossings.toml
CROSSINGS        := ss_cold ff_hot
CROSSING_BENCHES := dco div paths glitch capture
BUILD   := build

.PHONY: all lock logic crossings drift test test-rtl test-measure test-spice test-coldstart test-budget signoff plots cosim clean \
        $(foreach b,$(BENCHES) $(LONG_BENCHES),$(foreach c,$(CORNERS),$(b)-$(c))) \
        $(foreach b,$(CROSSING_BENCHES),$(foreach c,$(CROSSINGS),$(b)-$(c)))

all: test

# ------------------------------------------------------------------ main job
# The whole loop on transistors at the typical corner.
lock:
	signoff sim $(LONG) lock --corner tt

# Codes and trim held over temperature, at the typical corner.
drift: drift-tt

# ------------------------------------------------------------------ logic
# The logic testbench closed around the behavioural ring, and the reset test.
logic:
	signoff sim $(CONFIG) logic

# ------------------------------------------------------------------ tests
test: test-rtl test-measure test-spice test-coldstart test-budget

test-rtl: $(BUILD)/rtl/crisp_dlf_tb
	vvp -n $<

$(BUILD)/rtl/crisp_dlf_tb: rtl/crisp_dlf.sv tests/rtl/crisp_dlf_tb.sv
	@mkdir -p $(dir $@)
	iverilog -g2012 -Wall -o $@ $^

test-measure:
	tclsh tests/measure.test

test-spice:
	tclsh tests/spice.test

test-coldstart:
	tclsh tests/coldstart.test

test-budget:
	python3 tests/budget_test.py

# ------------------------------------------------------------------ logic for d_cosim
# vlnggen names its library after the first .v file, so the sources are
# copied under that extension first.
cosim: $(BUILD)/cosim/crisp_cosim.so

$(BUILD)/cosim/crisp_cosim.so: rtl/crisp_cosim.sv rtl/crisp_dlf.sv
	rm -rf $(BUILD)/cosim && mkdir -p $(BUILD)/cosim
	cp rtl/crisp_cosim.sv $(BUILD)/cosim/crisp_cosim.v
	cp rtl/crisp_dlf.sv $(BUILD)/cosim/crisp_dlf.v
	cd $(BUILD)/cosim && ngspice vlnggen crisp_cosim.v crisp_dlf.v > vlnggen.log 2>&1
	test -f $@

# ------------------------------------------------------------------ sign-off
signoff:
	signoff run $(CONFIG)

# One bench at one corner, e.g. make glitch-ss_hot
define BENCH_RULE
$(1)-$(2):
	signoff sim $(3) $(1) --corner $(2)$(4)
endef
$(foreach b,$(BENCHES),$(foreach c,$(CORNERS),$(eval $(call BENCH_RULE,$(b),$(c),$(CONFIG)))))
$(foreach b,$(LONG_BENCHES),$(foreach c,$(CORNERS),$(eval $(call BENCH_RULE,$(b),$(c),$(LONG)))))

# ------------------------------------------------------------------ crossings
# Each block's shortest bench at every crossing, glitch last because it is
# the longest.  The corners of one bench share a run folder under build/, so
# the targets run one after another and never under make -j.
crossings:
	$(foreach b,$(CROSSING_BENCHES),$(foreach c,$(CROSSINGS),$(MAKE) --no-print-directory $(b)-$(c) || status=1;)) exit $${status:-0}

# The paths bench runs without its mismatch samples at the crossings.
$(foreach b,dco div glitch capture,$(foreach c,$(CROSSINGS),$(eval $(call BENCH_RULE,$(b),$(c),$(CROSSINGS_CONFIG)))))
$(foreach c,$(CROSSINGS),$(eval $(call BENCH_RULE,paths,$(c),$(CROSSINGS_CONFIG), --samples 0)))

# ------------------------------------------------------------------ plots
plots:
	tclsh doc/plots/make_plots.tcl

clean:
	rm -rf $(BUILD)
