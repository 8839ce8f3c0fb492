# TOOLS
IVERILOG ?= iverilog
VVP      ?= vvp
YOSYS    ?= yosys
AWK      ?= awk
PDK_ROOT ?= /opt/pdk

# ngspice loads a .vvp through its own libvvp, so the compiler must be the
# Icarus release that libvvp came from.
SEQ_IVERILOG_RELEASE ?= 13

# KIT
SEQ_KIT         := $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd
SEQ_KIT_VERILOG := $(SEQ_KIT)/verilog/primitives.v $(SEQ_KIT)/verilog/sky130_fd_sc_hd.v
SEQ_KIT_LIB     := $(SEQ_KIT)/lib/sky130_fd_sc_hd__tt_025C_1v80.lib
SEQ_KIT_SPICE   := $(SEQ_KIT)/spice/sky130_fd_sc_hd.spice

# SOURCES AND OUTPUTS
SEQ_BUILD   := build/seq
SEQ_RTL     := rtl/presla_seq.sv
SEQ_COSIM   := $(SEQ_BUILD)/presla_seq_cosim.vvp
SEQ_NETLIST := $(SEQ_BUILD)/presla_seq.v
SEQ_SPICE   := $(SEQ_BUILD)/presla_seq_cells.spice
SEQ_LOADS   := $(SEQ_BUILD)/presla_seq_loads.svh
SEQ_TOP_MODEL   := build/top/presla_top_model.sv

# BENCHES
# presla_seq_tb is the main bench; presla_seq_power_up_tb holds RST_N and EN low from time zero.
# The sequencer bench of the sign-off sets the images and logs to its run folder.
SEQ_TB               := presla_seq_tb
SEQ_TB_SOURCES       := tb/$(SEQ_TB).sv tb/presla_seq_dut.svh
SEQ_BENCH            := $(SEQ_BUILD)/$(SEQ_TB).vvp
SEQ_BENCH_NETLIST    := $(SEQ_BUILD)/$(SEQ_TB)_netlist.vvp
SEQ_BENCH_MODEL      := $(SEQ_BUILD)/$(SEQ_TB)_model.vvp
SEQ_TEST_LOG         := $(SEQ_BUILD)/$(SEQ_TB).log
SEQ_TEST_NETLIST_LOG := $(SEQ_BUILD)/$(SEQ_TB)_netlist.log
SEQ_TEST_MODEL_LOG   := $(SEQ_BUILD)/$(SEQ_TB)_model.log

# The functional kit models need both defines. Each build names its root with
# -s, because every unused cell of the kit library would otherwise be a root
# too, and the d_cosim shim takes the first root it finds for the design.
SEQ_IVERILOG_FLAGS := -g2012 -Wall -DFUNCTIONAL -DUNIT_DELAY=\#1

seq_need = command -v $(1) >/dev/null 2>&1 || { echo "rtl.mk: $(1) not found" >&2; exit 1; }

.PHONY: seq-cosim seq-netlist seq-test seq-test-netlist seq-test-model seq-test-power-up

# COSIMULATION MODEL
seq-cosim: $(SEQ_COSIM)

$(SEQ_COSIM): rtl/presla_seq_cosim.sv $(SEQ_RTL) $(SEQ_KIT_VERILOG)
	@$(call seq_need,$(IVERILOG))
	@$(IVERILOG) -V 2>/dev/null | head -n 1 | grep -q "version $(SEQ_IVERILOG_RELEASE)\." || \
	  { echo "rtl.mk: $(IVERILOG) is not Icarus $(SEQ_IVERILOG_RELEASE), the release of ngspice's libvvp" >&2; exit 1; }
	@mkdir -p $(@D)
	$(IVERILOG) $(SEQ_IVERILOG_FLAGS) -s presla_seq_cosim -o $@ $(filter %.sv %.v,$^)

# NETLISTS
seq-netlist: $(SEQ_NETLIST) $(SEQ_SPICE)

# A failed run removes both outputs, so the next make does not take a partial
# netlist for a finished one. Every instance line must carry the four supply
# pins in a row; one without them is a cell whose supplies were left open.
seq_netlist_fail = { rm -f $(SEQ_NETLIST) $(SEQ_SPICE); echo "rtl.mk: $(1)" >&2; exit 1; }

$(SEQ_NETLIST) $(SEQ_SPICE) &: $(SEQ_RTL) synth/presla_seq.ys synth/spice_cells.ys synth/presla_seq_cells.v synth/spice_ports.awk $(SEQ_KIT_LIB) $(SEQ_KIT_SPICE)
	@$(call seq_need,$(YOSYS))
	@$(call seq_need,$(AWK))
	@mkdir -p $(SEQ_BUILD)
	ln -sfn $(SEQ_KIT) $(SEQ_BUILD)/kit
	$(AWK) -f synth/spice_ports.awk $(SEQ_KIT_SPICE) > $(SEQ_BUILD)/cell_ports.v
	$(YOSYS) -q -l $(SEQ_BUILD)/yosys.log synth/presla_seq.ys || \
	  $(call seq_netlist_fail,yosys failed; see $(SEQ_BUILD)/yosys.log)
	@grep -q '^\.SUBCKT presla_seq_cells VPWR VGND clk rst_n en gain bias_en clamp gain_sel ready$$' $(SEQ_SPICE) || \
	  $(call seq_netlist_fail,$(SEQ_SPICE) lacks the expected subckt line)
	@instances=$$(grep -c '^X' $(SEQ_SPICE)); \
	 supplied=$$(grep -c '^X.* VGND VGND VPWR VPWR ' $(SEQ_SPICE)); \
	 test "$$instances" -gt 0 && test "$$instances" -eq "$$supplied" || \
	  $(call seq_netlist_fail,$(SEQ_SPICE) has instances without supplies)

# LOGIC BENCH
seq-test: $(SEQ_BENCH)
	@$(call seq_need,$(VVP))
	@$(VVP) -n $(SEQ_BENCH) > $(SEQ_TEST_LOG) 2>&1; status=$$?; \
	 cat $(SEQ_TEST_LOG); \
	 test $$status -eq 0 && grep -qx 'failures = 0' $(SEQ_TEST_LOG)

$(SEQ_BENCH): $(SEQ_TB_SOURCES) $(SEQ_RTL) $(SEQ_KIT_VERILOG)
	@$(call seq_need,$(IVERILOG))
	@mkdir -p $(@D)
	$(IVERILOG) $(SEQ_IVERILOG_FLAGS) -Itb -s $(SEQ_TB) -o $@ $(filter %.sv %.v,$^)

# The same bench on the Yosys netlist, with the kit's functional cell models.
seq-test-netlist: $(SEQ_NETLIST) $(SEQ_LOADS) $(SEQ_TB_SOURCES) $(SEQ_KIT_VERILOG)
	@$(call seq_need,$(IVERILOG))
	@$(call seq_need,$(VVP))
	$(IVERILOG) $(SEQ_IVERILOG_FLAGS) -Wno-timescale -DPRESLA_SEQ_NETLIST -Itb -I$(SEQ_BUILD) -s $(SEQ_TB) \
	  -o $(SEQ_BENCH_NETLIST) tb/$(SEQ_TB).sv $(SEQ_NETLIST) $(SEQ_KIT_VERILOG)
	@$(VVP) -n $(SEQ_BENCH_NETLIST) > $(SEQ_TEST_NETLIST_LOG) 2>&1; status=$$?; \
	 cat $(SEQ_TEST_NETLIST_LOG); \
	 test $$status -eq 0 && grep -qx 'failures = 0' $(SEQ_TEST_NETLIST_LOG)

# The power-up cases load the netlist's flops through their own pins, named here.
$(SEQ_LOADS): $(SEQ_NETLIST) tb/register_loads.awk
	@$(call seq_need,$(AWK))
	$(AWK) -f tb/register_loads.awk $(SEQ_NETLIST) > $@.part || { rm -f $@.part; exit 1; }
	mv $@.part $@

# The same bench on the hard macro's simulation model, which top.mk assembles.
seq-test-model: $(SEQ_TOP_MODEL) $(SEQ_TB_SOURCES) $(SEQ_KIT_VERILOG)
	@$(call seq_need,$(IVERILOG))
	@$(call seq_need,$(VVP))
	@mkdir -p $(SEQ_BUILD)
	$(IVERILOG) $(SEQ_IVERILOG_FLAGS) -DPRESLA_TOP_MODEL -Itb -s $(SEQ_TB) \
	  -o $(SEQ_BENCH_MODEL) tb/$(SEQ_TB).sv $(SEQ_TOP_MODEL) $(SEQ_KIT_VERILOG)
	@$(VVP) -n $(SEQ_BENCH_MODEL) > $(SEQ_TEST_MODEL_LOG) 2>&1; status=$$?; \
	 cat $(SEQ_TEST_MODEL_LOG); \
	 test $$status -eq 0 && grep -qx 'failures = 0' $(SEQ_TEST_MODEL_LOG)

# The power-up bench on the same three views.
seq-test-power-up:
	$(MAKE) seq-test seq-test-netlist seq-test-model SEQ_TB=presla_seq_power_up_tb
