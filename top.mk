# OUTPUTS
TOP_BUILD    := build/top
FLOW_RESULTS := build/flow/results/sky130hd/presla_seq/base
TOP_ROUTED   := $(TOP_BUILD)/presla_seq.gds $(TOP_BUILD)/presla_seq.v $(TOP_BUILD)/presla_seq.odb $(TOP_BUILD)/presla_seq.spef
TOP_SPICE    := $(TOP_BUILD)/presla_seq_routed.spice
TOP_VERILOG  := $(TOP_BUILD)/presla_top_stub.v $(TOP_BUILD)/presla_top_model.sv

.PHONY: top-routed top-views

top-routed: $(TOP_ROUTED) $(TOP_SPICE)

top-views: $(TOP_VERILOG)

# ROUTED SEQUENCER
# The flow bench of the sign-off empties build/flow when it runs, so the views of the hard macro
# read copies of the flow's results.
$(TOP_ROUTED) &: $(SEQ_RTL) flow/config.mk flow/presla_seq.sdc flow/presla_seq.tcl flow/timing.tcl \
                 flow/pins.tcl flow/padding.tcl flow/post_cts.tcl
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
	@grep -q '^\.SUBCKT presla_seq_routed VPWR VGND clk rst_n en bias_en clamp ready$$' $@ || \
	  { rm -f $@; echo "top.mk: $@ lacks the expected subckt line" >&2; exit 1; }
	@instances=$$(grep -c '^X' $@); \
	 supplied=$$(grep -c '^X.* VGND VGND VPWR VPWR ' $@); \
	 cells=$$(grep -c '^ sky130_fd_sc_hd__' $<); \
	 test "$$instances" -gt 0 && test "$$instances" -eq "$$supplied" && test "$$instances" -eq "$$cells" || \
	  { rm -f $@; echo "top.mk: $@ has $$instances instances, $$supplied with supplies, against $$cells cells in $<" >&2; exit 1; }

# VERILOG VIEWS
$(TOP_BUILD)/presla_top_stub.v: views/presla_top_stub.v
	@mkdir -p $(@D)
	cp $< $@

# One file with the sequencer's RTL, which a chip's simulation compiles with the kit's cell models.
$(TOP_BUILD)/presla_top_model.sv: views/presla_top_model.sv $(SEQ_RTL)
	@mkdir -p $(@D)
	{ echo "// Assembled by top.mk from views/presla_top_model.sv and $(SEQ_RTL)."; echo; \
	  cat views/presla_top_model.sv; echo; cat $(SEQ_RTL); } > $@
