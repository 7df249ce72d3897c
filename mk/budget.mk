BUDGET_OUT := build/budget
BUDGET_CORNERS := tt,ss_cold,ff_hot
BUDGET_BENCHES := comparator offset injection pd_node leakage gain sample sample_noise hold settling
BUDGET_JOBS ?= 2

.PHONY: budget budget-runs budget-table

# the budget benches at each corner, the offset over 30 samples at each corner,
# and the mirror's 30 samples at tt; no row reads them, so signoff run skips them
budget-runs: all
	signoff sim signoff/channel.toml $(BUDGET_BENCHES) --corner $(BUDGET_CORNERS) \
	  --samples 0 -j $(BUDGET_JOBS) --out $(BUDGET_OUT)/corners
	signoff sim signoff/channel.toml offset --corner $(BUDGET_CORNERS) \
	  --samples 30 -j $(BUDGET_JOBS) --out $(BUDGET_OUT)/samples
	signoff sim signoff/channel.toml mirror --corner tt \
	  --samples 30 -j $(BUDGET_JOBS) --out $(BUDGET_OUT)/mirror

budget-table:
	tclsh scripts/budget.tcl $(BUDGET_OUT)

budget: budget-runs
	@$(MAKE) --no-print-directory budget-table
