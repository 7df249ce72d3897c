ROOT := $(CURDIR)
XSCHEMRC := $(PDK_ROOT)/ihp-sg13g2/libs.tech/xschem/xschemrc
LEAVES := pd_reset amp fvf mirror mode_switch
NETLISTS := $(LEAVES:%=build/xschem/%.spice)
CONFIGS := $(wildcard signoff/*.toml)
JOBS ?= $(shell nproc)

.PHONY: all netlists channel fit lowend test test-fast clean

all: netlists cosim

netlists: $(NETLISTS)

# xschem exits non-zero even on a clean netlist, so the result is checked instead
build/xschem/%.spice: xschem/%.sch
	@mkdir -p build/xschem $(HOME)/.xschem
	-@xschem --rcfile $(XSCHEMRC) -n -s -q -x -o build/xschem --tcl 'set undo_type memory; set top_is_subckt 1' $< >/dev/null 2>&1
	@grep -q '^\.subckt $* ' $@ || { echo "netlist of $* failed"; rm -f $@; exit 1; }

include mk/logic.mk

channel: all
	signoff sim signoff/channel.toml channel --corner tt
	tclsh scripts/bench_post.tcl channel -table build/signoff/channel.sim.channel/spec/channel/tt/run.log

fit: all
	signoff sim signoff/channel.toml pwm direct --corner tt
	tclsh scripts/fit.tcl -o fit/constants.tcl \
	  build/signoff/channel.sim.pwm/spec/pwm/tt/run.log \
	  build/signoff/channel.sim.direct/spec/direct/tt_vcol_0.5/run.log \
	  build/signoff/channel.sim.direct/spec/direct/tt_vcol_2.5/run.log

test: all fit-test logic-test synth-check
	@echo "pending items:"; cat signoff/pending
	@for config in $(CONFIGS); do signoff run $$config -j $(JOBS) || exit 1; done

clean:
	rm -rf build
