# ==============================================================================
# Makefile -- crisp-inject builds, benches and tests
# ==============================================================================

CONFIG  := signoff/crisp-inject.toml
LONG    := benches/long.toml
CORNERS := tt ss_hot ff_cold
BENCHES := dco div glitch loop model paths
LONG_BENCHES := detector lock
BUILD   := build

.PHONY: all lock logic test test-rtl test-measure test-budget signoff plots cosim clean \
        $(foreach b,$(BENCHES) $(LONG_BENCHES),$(foreach c,$(CORNERS),$(b)-$(c)))

all: test

# ------------------------------------------------------------------ main job
# The whole loop on transistors at the typical corner.
lock:
	signoff sim $(LONG) lock --corner tt

# ------------------------------------------------------------------ logic
# The logic testbench closed around the behavioural ring, and the reset test.
logic:
	signoff sim $(CONFIG) logic

# ------------------------------------------------------------------ tests
test: test-rtl test-measure test-budget

test-rtl: $(BUILD)/rtl/crisp_dlf_tb
	vvp -n $<

$(BUILD)/rtl/crisp_dlf_tb: rtl/crisp_dlf.sv tests/rtl/crisp_dlf_tb.sv
	@mkdir -p $(dir $@)
	iverilog -g2012 -Wall -o $@ $^

test-measure:
	tclsh tests/measure.test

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
	signoff sim $(3) $(1) --corner $(2)
endef
$(foreach b,$(BENCHES),$(foreach c,$(CORNERS),$(eval $(call BENCH_RULE,$(b),$(c),$(CONFIG)))))
$(foreach b,$(LONG_BENCHES),$(foreach c,$(CORNERS),$(eval $(call BENCH_RULE,$(b),$(c),$(LONG)))))

# ------------------------------------------------------------------ plots
plots:
	tclsh doc/plots/make_plots.tcl

clean:
	rm -rf $(BUILD)
