ROOT ?= $(abspath $(dir $(lastword $(MAKEFILE_LIST)))..)
THRESHOLD ?= 90

# Products are named relative to the root when make runs there, so that
# targets such as build/cosim/channel_logic_cosim.vvp can be asked for as
# written.
LOGIC_PREFIX := $(if $(filter $(CURDIR),$(abspath $(ROOT))),,$(ROOT)/)
LOGIC_RTL := $(ROOT)/rtl/channel_logic.sv
LOGIC_COSIM_RTL := $(ROOT)/rtl/channel_logic_cosim.sv
LOGIC_BUILD := $(LOGIC_PREFIX)build/logic
COSIM_BUILD := $(LOGIC_PREFIX)build/cosim

.PHONY: cosim logic-test logic-bench fit-test synth-check logic-threshold-stamp

# cosim model
# The stamp changes only when THRESHOLD does, so a new value rebuilds the
# model and an unchanged one does not.
$(COSIM_BUILD)/threshold: logic-threshold-stamp
	@mkdir -p $(@D)
	@echo $(THRESHOLD) | cmp -s - $@ || echo $(THRESHOLD) > $@

cosim: $(COSIM_BUILD)/channel_logic_cosim.vvp

$(COSIM_BUILD)/channel_logic_cosim.vvp: $(LOGIC_COSIM_RTL) $(LOGIC_RTL) $(COSIM_BUILD)/threshold
	@mkdir -p $(@D)
	iverilog -g2012 -P channel_logic_cosim.THRESHOLD=$(THRESHOLD) -o $@ \
		$(LOGIC_COSIM_RTL) $(LOGIC_RTL)

# rtl self-check
$(LOGIC_BUILD)/logic_tb.vvp: $(ROOT)/tests/logic_tb.sv $(LOGIC_RTL)
	@mkdir -p $(@D)
	iverilog -g2012 -o $@ $(LOGIC_RTL) $(ROOT)/tests/logic_tb.sv

logic-test: $(LOGIC_BUILD)/logic_tb.vvp
	vvp -n $< > $(LOGIC_BUILD)/logic_tb.log; status=$$?; cat $(LOGIC_BUILD)/logic_tb.log; \
		test $$status -eq 0 && grep -q '^logic_tb: [0-9]* passed, 0 failed$$' $(LOGIC_BUILD)/logic_tb.log

# self-checking bench around the channel model, at each corner's parameters
logic-bench:
	@mkdir -p $(ROOT)/build/logic
	cd $(ROOT) && tclsh scripts/logic_bench.tcl > build/logic/logic_bench.log; status=$$?; \
		cat $(ROOT)/build/logic/logic_bench.log; \
		test $$status -eq 0 && grep -q '^failures = 0$$' $(ROOT)/build/logic/logic_bench.log && \
		grep -q '^unknown_outputs = 0$$' $(ROOT)/build/logic/logic_bench.log

# fit tests
fit-test:
	tclsh $(ROOT)/tests/all.tcl -tmpdir $(ROOT)/build/tests

# synthesis
$(LOGIC_BUILD)/synth.log: $(LOGIC_RTL)
	@mkdir -p $(@D)
	cd $(ROOT) && yosys -q -l $(abspath $@).tmp -p 'read_slang rtl/channel_logic.sv; synth -top channel_logic'
	mv $@.tmp $@

synth-check: $(LOGIC_BUILD)/synth.log
	@grep -E '^ +[0-9]+ +cells$$' $< | tail -1

# stock flow of the logic
.PHONY: flow

flow:
	cd $(ROOT) && SIGNOFF_DIR= tclsh scripts/flow.tcl
