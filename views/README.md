# Views of the hard macro

A chip's flow needs more of presla_top than its GDS: the LEF that Magic writes from the drawing, Liberty timing at the digital pins, a black box for synthesis and a model for simulation. `make top-views` writes the Liberty and Verilog views to build/top/ and reads each Liberty view back with OpenSTA, and tests/test_views.py checks that the LEF, the three Liberty views, both Verilog views and the schematic cells/presla_top.spice carry the same pins, in the same directions where a view gives them.

| View | File in build/top/ | Made from |
|---|---|---|
| Liberty, slow | presla_top_slow.lib | views/liberty.tcl, kit corner ss_100C_1v60, OpenRCX max rules |
| Liberty, typical | presla_top_typical.lib | views/liberty.tcl, kit corner tt_025C_1v80, OpenRCX nominal rules |
| Liberty, fast | presla_top_fast.lib | views/liberty.tcl, kit corner ff_n40C_1v95, OpenRCX min rules |
| Black box | presla_top_stub.v | views/presla_top_stub.v, copied |
| Simulation model | presla_top_model.sv | views/presla_top_model.sv and rtl/presla_seq.sv in one file |

## Liberty views

views/liberty.tcl reads the routed sequencer as flow/timing.tcl does: the flow's final database, the kit's Liberty for the corner, the routed nets extracted afresh with the corner's OpenRCX rules, and flow/presla_seq.sdc with the clock tree built. OpenSTA's write_timing_model then writes the block's model, and the same script turns it into the macro's: the pins take the macro's names, bias_en and clamp are dropped, VDD and VSS become the primary power and ground pins, every signal pin names them as its related supplies, INP, INN, OUTP and OUTN are added without arcs, and the area is the LEF's SIZE. The kit corners' 1.60 and 1.95 V lie outside the macro's 1.71 to 1.89 V, as for the flow.

| Pin | Arc in the view | Slow | Typical | Fast |
|---|---|---|---|---|
| CLK | clock pin; insertion delay to the registers (clock tree path) | 0.748 ns | 0.400 ns | 0.263 to 0.266 ns |
| READY | from the rising edge of CLK, at 0.5 fF, rise and fall | 1.682, 1.801 ns | 0.878, 0.912 ns | 0.571, 0.588 ns |
| EN | setup to the rising edge of CLK, rise and fall | 0.385, 0.499 ns | 0.190, 0.231 ns | 0.116, 0.143 ns |
| RST_N | setup to the rising edge of CLK, rise only | −0.225 ns | −0.074 ns | −0.055 ns |

The figures come from `make top-views` on the sequencer as the flow routes it at commit ab99166, extracted by OpenRCX; build/top/views/presla_top_CORNER_check.log lists each view's pins and arcs and times one instance of it.

EN's check is the setup of the clock gate's GATE, the largest of its ends; RST_N's is the recovery of the clamp register's SET_B as the clear is released, and write_timing_model writes both as setup checks. Neither has a hold or removal check, because the block's constraints set no hold check from either: the synchroniser takes a late EN, and at the first edge after a clear only its first stage has D unlike its reset value. A falling RST_N clears the block without a clock, so it has no check.

The block's constraints bound EN and RST_N by 40 ns from their input delay instead of by the period (set_max_delay -ignore_clock_latency). write_timing_model keeps only the clock checks at their ends, so that bound is not in the views: a chip that drives EN or RST_N from another clock, or from none, sets its own bound or false path on them. The views carry no derate, since write_timing_model sets the block's 5 % aside; the chip applies its own.

The arcs from CLK include the clock tree inside the block. With an ideal clock, OpenSTA takes the insertion delay off the pin's arrival, so one instance times READY at 1.056 ns after CLK at the slow corner with no load. OpenSTA's report_lib_cell crashes (signal 11) on the clock tree path arcs, which have no related pin, so views/liberty_check.tcl lists the pins and arcs itself.

## Verilog views

The black box has the pins and nothing else, marked as a black box, so that synthesising a chip builds no second sequencer. The simulation model instantiates presla_seq as sequencer, keeps bias_en and clamp inside, leaves OUTP and OUTN undriven and INP, INN, VDD and VSS unused; a chip's simulation compiles it with the kit's primitives and cell models under FUNCTIONAL, for the clock gate. Both views say that RST_N must be held low until VDD is within range (1.71 to 1.89 V).

## Power-up

The sequencer runs from the analog VDD and has no power-on clear, so its registers come up in any state. The sequencer bench (tb/presla_seq_tb.sv) runs on the RTL, on the synthesised gate netlist and on the simulation model, the last through the macro's pins. In each it loads 10 states into the nine registers and the clock gate's latch (all ones, the count one short of ready with bias_en high, and 8 states drawn from a fixed seed), each with EN low and with EN high, and then pulls RST_N low. bias_en, clamp and ready must take their reset values within 5 ns, without a clock edge, and keep them for 5 cycles with the clock running; after RST_N rises the wake-up must run as it does from reset, 2, 12 and 20 cycles, and hold.

The states are set in three ways. The RTL's registers are variables, which the bench assigns. The kit's flops in the netlist are primitives whose state no statement can reach, so each one clocks its bit in through its own pins: its D is forced, the gated clock net is forced through a rising edge, and the forces are released; rtl.mk names the flops from the netlist (tb/register_loads.awk). The latch is loaded likewise through the clock gate's GATE and CLK pins. The bench reads every loaded bit back before the clear, and a state that did not load counts as a failure.

What this shows: from each of these states, including counts above 20 that normal operation never reaches, RST_N clears every register of the RTL and of the netlist's functional models, the clear reaches every flop with its polarity (the clamp register is preset), and nothing of the old state survives its release. What it does not show: the supply ramp itself, the states real flops take, and a clear held from the first instant, since the RTL and the kit's models act on a clear only at its edge and the bench therefore loads the state with RST_N high and then lowers it; the least time RST_N must stay low once VDD is in range; the release of RST_N against CLK, which the Liberty views' recovery check covers; and the routed netlist, with its port buffers and clock tree, which the bench does not simulate.
