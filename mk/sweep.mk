SWEEP := signoff/sweep/channel.toml
SWEEP_CORNERS := tt,ss_cold,ff_hot
SWEEP_JOBS ?= 3
SWEEP_OUT := build/sweep

.PHONY: sweep sweep-tables

# transfer of both modes and the loop curves at the three corners, run once outside CI;
# figures go to doc/sweep.rst
# the tables are made even after a failed run, so that its lost points are listed
sweep: netlists layout
	@tclsh scripts/sweep.tcl $(SWEEP) $(SWEEP_CORNERS) $(SWEEP_JOBS) $(SWEEP_OUT); status=$$?; \
	  $(MAKE) --no-print-directory sweep-tables || exit 1; exit $$status

sweep-tables:
	tclsh scripts/sweep_tables.tcl $(SWEEP_OUT)

.PHONY: plots

# datasheet plots from the sweep's tables; magick renders the SVG that the script writes
plots:
	@command -v magick >/dev/null || { echo "plots: magick (ImageMagick) is not installed"; exit 1; }
	tclsh scripts/sweep_plots.tcl $(SWEEP_OUT) doc
