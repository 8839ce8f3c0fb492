# OUTPUTS
TOP_BUILD    := build/top
FLOW_RESULTS := build/flow/results/sky130hd/presla_seq/base
TOP_ROUTED   := $(TOP_BUILD)/presla_seq.gds $(TOP_BUILD)/presla_seq.v $(TOP_BUILD)/presla_seq.odb $(TOP_BUILD)/presla_seq.spef
TOP_SPICE    := $(TOP_BUILD)/presla_seq_routed.spice
TOP_LEF      := $(TOP_BUILD)/presla_top.lef
TOP_CORNERS  := slow typical fast
TOP_LIBERTY  := $(TOP_CORNERS:%=$(TOP_BUILD)/presla_top_%.lib)
TOP_VERILOG  := $(TOP_BUILD)/presla_top_stub.v $(TOP_BUILD)/presla_top_model.sv
TOP_VIEWS    := $(TOP_BUILD)/views
TOP_CHECKS   := $(TOP_CORNERS:%=$(TOP_VIEWS)/presla_top_%_check.log)
STA          ?= sta

.PHONY: top-routed top-views

top-routed: $(TOP_ROUTED) $(TOP_SPICE)

top-views: $(TOP_LIBERTY) $(TOP_CHECKS) $(TOP_VERILOG)

# ROUTED SEQUENCER
# The flow bench of the sign-off empties build/flow when it runs, so the views of the hard macro
# read copies of the flow's results.
$(TOP_ROUTED) &: $(SEQ_RTL) flow/config.mk flow/presla_seq.sdc flow/presla_seq.tcl flow/timing.tcl \
                 flow/pins.tcl flow/padding.tcl flow/post_cts.tcl flow/routed_corner.tcl
	@mkdir -p $(TOP_BUILD)
	rm -f $(TOP_ROUTED)
	tclsh flow/presla_seq.tcl > $(TOP_BUILD)/flow.log 2>&1 || { cat $(TOP_BUILD)/flow.log >&2; exit 1; }
	cp $(FLOW_RESULTS)/6_final.gds $(TOP_BUILD)/presla_seq.gds
	cp $(FLOW_RESULTS)/6_final.v $(TOP_BUILD)/presla_seq.v
	cp $(FLOW_RESULTS)/6_final.odb $(TOP_BUILD)/presla_seq.odb
	cp $(FLOW_RESULTS)/6_final.spef $(TOP_BUILD)/presla_seq.spef

# ROUTED NETLIST
# The same rule as the synthesised netlist; every instance must carry its four supply pins.
$(TOP_SPICE): $(TOP_BUILD)/presla_seq.v synth/presla_seq_routed.ys synth/spice_cells.ys synth/presla_seq_cells.v $(SEQ_NETLIST)
	@$(call seq_need,$(YOSYS))
	rm -f $@
	$(YOSYS) -q -l $(TOP_BUILD)/yosys.log synth/presla_seq_routed.ys || { echo "top.mk: yosys failed; see $(TOP_BUILD)/yosys.log" >&2; exit 1; }
	@grep -q '^\.SUBCKT presla_seq_routed VPWR VGND clk rst_n en gain bias_en clamp gain_sel ready$$' $@ || \
	  { rm -f $@; echo "top.mk: $@ lacks the expected subckt line" >&2; exit 1; }
	@instances=$$(grep -c '^X' $@); \
	 supplied=$$(grep -c '^X.* VGND VGND VPWR VPWR ' $@); \
	 cells=$$(grep -c '^ sky130_fd_sc_hd__' $<); \
	 test "$$instances" -gt 0 && test "$$instances" -eq "$$supplied" && test "$$instances" -eq "$$cells" || \
	  { rm -f $@; echo "top.mk: $@ has $$instances instances, $$supplied with supplies, against $$cells cells in $<" >&2; exit 1; }

# LIBERTY VIEWS
# OpenSTA's model of the routed block at each corner, with the macro's pins and size.
$(TOP_BUILD)/presla_top_%.lib: $(TOP_BUILD)/presla_seq.odb $(TOP_LEF) views/liberty.tcl flow/routed_corner.tcl flow/presla_seq.sdc
	@$(call seq_need,openroad)
	@mkdir -p $(TOP_VIEWS)
	rm -f $@
	PRESLA_CORNER=$* PRESLA_ODB=$(TOP_BUILD)/presla_seq.odb PRESLA_LEF=$(TOP_LEF) PRESLA_SDC=flow/presla_seq.sdc \
	  PRESLA_SPEF=$(TOP_VIEWS)/presla_seq_$*.spef PRESLA_MODEL=$(TOP_VIEWS)/presla_seq_$*.lib PRESLA_LIBERTY=$@ \
	  openroad -exit -no_init -no_splash -threads 1 views/liberty.tcl > $(TOP_VIEWS)/liberty_$*.log 2>&1 || \
	  { rm -f $@; cat $(TOP_VIEWS)/liberty_$*.log >&2; exit 1; }
	@test -s $@ || { echo "top.mk: views/liberty.tcl wrote no $@" >&2; exit 1; }

# Each view read back by OpenSTA, its pins and arcs listed and one instance timed. A warning
# fails the step as an error does.
$(TOP_VIEWS)/presla_top_%_check.log: $(TOP_BUILD)/presla_top_%.lib views/liberty_check.tcl views/liberty_check.v
	@$(call seq_need,$(STA))
	rm -f $@
	@PRESLA_LIBERTY=$< PRESLA_NETLIST=views/liberty_check.v $(STA) -no_init -no_splash -exit views/liberty_check.tcl \
	  > $@.part 2>&1; status=$$?; cat $@.part; \
	 if [ $$status -ne 0 ] || grep -qi 'warning' $@.part; then \
	   echo "top.mk: OpenSTA did not read $< cleanly" >&2; rm -f $@.part; exit 1; \
	 fi; \
	 mv $@.part $@

# VERILOG VIEWS
$(TOP_BUILD)/presla_top_stub.v: views/presla_top_stub.v
	@mkdir -p $(@D)
	cp $< $@

# One file with the sequencer's RTL, which a chip's simulation compiles with the kit's cell models.
$(TOP_BUILD)/presla_top_model.sv: views/presla_top_model.sv $(SEQ_RTL)
	@mkdir -p $(@D)
	{ echo "// Assembled by top.mk from views/presla_top_model.sv and $(SEQ_RTL)."; echo; \
	  cat views/presla_top_model.sv; echo; cat $(SEQ_RTL); } > $@
