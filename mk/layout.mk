MAGICRC := $(PDK_ROOT)/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc
LAYOUT_CELLS := amp fvf mirror
LAYOUT_GDS := $(LAYOUT_CELLS:%=build/layout/%.gds)

.PHONY: layout

layout: $(LAYOUT_GDS)

# Magic keeps going after an error in a script, so the script's own last line is checked.
# The blocks share generated device cells in build/layout, so they are drawn one at a time.
build/layout/%.gds: layout/%.tcl
	@mkdir -p build/layout
	@rm -f $@
	magic -dnull -noconsole -rcfile $(MAGICRC) $< < /dev/null > build/layout/$*.log 2>&1
	@grep -q '^$* magic drc: 0$$' build/layout/$*.log && test -s $@ || { echo "layout of $* failed, see build/layout/$*.log"; rm -f $@; exit 1; }
	@! grep -q 'problems\? occurred' build/layout/$*.log || { echo "gds write of $* logged problems, see build/layout/$*.log"; rm -f $@; exit 1; }

build/layout/fvf.gds: | build/layout/amp.gds
build/layout/mirror.gds: | build/layout/fvf.gds

# the project's own latch-up (LU.b), wide-metal spacing and hold shield rules on every drawn block
RULES := latchup wide_metal hold_shield

.PHONY: rules
rules: $(LAYOUT_GDS)
	@status=0; \
	for cell in $(LAYOUT_CELLS); do \
	  for rule in $(RULES); do \
	    klayout -b -r rules/$$rule.drc -rd input=build/layout/$$cell.gds || status=1; \
	  done; \
	done; \
	exit $$status

# picture of the drawn core for the documents
.PHONY: layout-png
layout-png: $(LAYOUT_GDS)
	$(PYTHON_EXE) scripts/layout_png.py doc/core_layout.png $(LAYOUT_GDS)
