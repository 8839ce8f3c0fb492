# TOOLS
MAGIC   ?= magic
MAGICRC ?= $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc
PYTHON_EXE ?= python3

# OUTPUTS
LAYOUT_BUILD := build/layout
LAYOUT_GDS   := $(LAYOUT_BUILD)/presla_input.gds

.PHONY: layout layout-plot

layout: $(LAYOUT_GDS)

# After a script error Magic exits 0, or waits for commands if it has a
# terminal. It reads /dev/null, the GDS is removed first, and its presence
# is the test.
$(LAYOUT_GDS): layout/presla_input.tcl
	@mkdir -p $(@D)
	rm -f $@
	LAYOUT_GDS=$@ $(MAGIC) -dnull -noconsole -rcfile $(MAGICRC) layout/presla_input.tcl < /dev/null > $(LAYOUT_BUILD)/magic.log 2>&1
	@test -s $@ || { echo "layout.mk: Magic wrote no $@; see $(LAYOUT_BUILD)/magic.log" >&2; exit 1; }

# PLOT
layout-plot: $(LAYOUT_GDS)
	$(PYTHON_EXE) layout/plot.py $(LAYOUT_GDS) doc/presla_input_layout.png
