# Views of the hard macro

A chip's flow needs more of presla_top than its GDS: the LEF that Magic writes from the drawing, Liberty timing at the digital pins, a black box for synthesis and a model for simulation. `make top-views` writes the Liberty and Verilog views to build/top/ and reads each Liberty view back with OpenSTA, and tests/test_views.py checks that the LEF, the three Liberty views, both Verilog views and the schematic cells/presla_top.spice carry the same pins, in the same directions where a view gives them, that the Liberty views give GAIN its setup check and its arc to READY, and that each of their signal pins carries more capacitance than the routed block's port.

| View | File in build/top/ | Made from |
|---|---|---|
| Liberty, slow | presla_top_slow.lib | views/liberty.tcl, kit corner ss_100C_1v60, OpenRCX max rules |
| Liberty, typical | presla_top_typical.lib | views/liberty.tcl, kit corner tt_025C_1v80, OpenRCX nominal rules |
| Liberty, fast | presla_top_fast.lib | views/liberty.tcl, kit corner ff_n40C_1v95, OpenRCX min rules |
| Black box | presla_top_stub.v | views/presla_top_stub.v, copied |
| Simulation model | presla_top_model.sv | views/presla_top_model.sv and rtl/presla_seq.sv in one file |

## Liberty views

views/liberty.tcl reads the routed sequencer as flow/timing.tcl does: the flow's final database, the kit's Liberty for the corner, the routed nets extracted afresh with the corner's OpenRCX rules, and flow/presla_seq.sdc with the clock tree built. OpenSTA's write_timing_model then writes the block's model, and the same script turns it into the macro's: the pins take the macro's names, bias_en, clamp and gain_sel are dropped, VDD and VSS become the primary power and ground pins, every signal pin names them as its related supplies, INP, INN, OUTP and OUTN are added without arcs, each signal pin's capacitance takes presla_top's own load (below), and the area is the LEF's SIZE. The kit corners' 1.60 and 1.95 V lie outside the macro's 1.71 to 1.89 V, as for the flow.

| Pin | Arc in the view | Slow | Typical | Fast |
|---|---|---|---|---|
| CLK | clock pin; insertion delay to the registers (clock tree path) | 0.762 to 0.772 ns | 0.409 to 0.414 ns | 0.271 to 0.274 ns |
| READY | from the rising edge of CLK, at 0.5 fF, rise and fall | 2.490, 2.577 ns | 1.294, 1.311 ns | 0.842, 0.847 ns |
| READY | from GAIN, combinational and non-unate, at 0.5 fF, rise and fall | 1.018, 1.079 ns | 0.543, 0.542 ns | 0.357, 0.351 ns |
| EN | setup to the rising edge of CLK, rise and fall | 0.386, 0.497 ns | 0.192, 0.231 ns | 0.118, 0.143 ns |
| RST_N | setup to the rising edge of CLK, rise only | −0.060 ns | 0.026 ns | 0.025 ns |
| GAIN | setup to the rising edge of CLK, rise and fall | −0.389, −0.217 ns | −0.217, −0.163 ns | −0.148, −0.111 ns |

The figures come from `make top-views` on the sequencer as the flow routes it at commit 4468e6b, extracted by OpenRCX; build/top/views/presla_top_CORNER_check.log lists each view's pins and arcs and times one instance of it.

EN's check is the setup of the clock gate's GATE, the largest of its ends; RST_N's is the recovery of the clamp register's SET_B as the clear is released; GAIN's is the setup of gain_first, the first stage of its synchroniser, and is negative because the clock tree inside the block is longer than GAIN's port buffer. write_timing_model writes all three as setup checks. None has a hold or removal check, because the block's constraints set no hold check from them: the synchronisers take a late EN or GAIN, and at the first edge after a clear only their first stages can have D unlike their reset value. A falling RST_N clears the block without a clock, so it has no check.

READY is the ready register AND (gain equal to gain_sel), so the view has a combinational arc from GAIN to READY in both senses, and READY's arc from CLK is now the longer path through gain_sel and the two gates. The block's constraints bound EN, RST_N and GAIN by 40 ns from their input delay instead of by the period, and GAIN to READY by 70 ns from GAIN's input delay to READY's output delay (set_max_delay -ignore_clock_latency). write_timing_model keeps only the clock checks at their ends and the arcs' delays, so those bounds are not in the views: a chip that drives EN, RST_N or GAIN from another clock, or from none, sets its own bound or false path on them. The views carry no derate, since write_timing_model sets the block's 5 % aside; the chip applies its own.

The macro's GAIN reaches the block's gain port through presla_top's kit and2_1 with EN and its pull-down, which we draw beside the routed block, not in it. The views time GAIN as the block's port and leave the gate out. We state its share instead of folding an estimate into the tables: the and2_1 from A to X takes 0.288 and 0.334 ns at the slow corner, 0.166 and 0.181 ns at typical and 0.110 and 0.127 ns at fast (rise and fall, from OpenSTA on the kit's Liberty with the gate alone, 0.1 ns at its input and 8.1 fF of load: the block's gain port and 5.6 fF of wire, Magic's extraction of that net in presla_top less the block's share), which adds to GAIN's setup and to its arc to READY. The chip's driver sees GAIN's capacitance in the views, 9.3 to 9.5 fF, of which the and2's A pin is 1.42 to 1.59 fF over the corners.

The arcs from CLK include the clock tree inside the block. With an ideal clock, OpenSTA takes the insertion delay off the pin's arrival, so one instance times READY at 1.831 ns after CLK at the slow corner with no load beyond READY's own, and at 1.105 ns after GAIN. OpenSTA's report_lib_cell crashes (signal 11) on the clock tree path arcs, which have no related pin, so views/liberty_check.tcl lists the pins and arcs itself.

Each signal pin's capacitance is the routed block's port, as write_timing_model gives it, plus presla_top's own load on the pin, which views/liberty.tcl adds at each corner. GAIN reaches the block only through the and2, so its capacitance is presla_top's load alone.

| Pin | Block's port | presla_top's own load | In the views, slow, typical, fast |
|---|---|---|---|
| EN | 2.4 to 2.5 fF | the GAIN pull-down's gate (0.5 by 20 um), the and2's B pin and the pin wire: 81.0, 81.8, 82.3 fF | 83.4, 84.3, 84.8 fF |
| GAIN | not on the pin | the and2's A pin, the pull-down's drain and the pin wire | 9.5, 9.4, 9.3 fF |
| CLK | 7.3 to 7.5 fF | the pin wire: 3.4, 3.3, 3.4 fF | 10.7, 10.8, 10.8 fF |
| RST_N | 2.4 fF | the pin wire: 2.4, 2.5, 2.5 fF | 4.8, 4.9, 4.9 fF |
| READY | 1.5 to 1.8 fF | the pin wire: 2.5 fF | 4.3, 4.2, 4.0 fF |

For the inputs, the total is the charge that a 1 ns step from 0 to the corner's supply puts into the pin, with the other inputs held (EN, CLK and GAIN low, RST_N high), on presla_top extracted in Magic as one flat cell, as `signoff sim signoff/presla_top.toml top` extracts it at 4468e6b. We ran these as scratch ngspice decks at each view's own corner (ss, 1.60 V, 100 °C, resistors and capacitors high; tt, 1.80 V, 25 °C; ff, 1.95 V, −40 °C), and presla_top's share is the total less the block's port. READY's wire is the net's capacitance in that extraction, 4.70 fF, less that of the routed block extracted alone in Magic, 2.24 fF. OpenSTA counts an output pin's capacitance in the load of the net it drives, so READY's arcs see the wire. The shares are constants in views/liberty.tcl, so a change to presla_top's drawing needs them measured again, while the block's share follows the routed block.

EN's load is mostly the pull-down's gate, and it is more than a kit buf_1 may drive at the slow corner (81.5 fF in ss_100C_1v60); a buf_2 allows 199 fF there.

## Verilog views

The black box has the pins and nothing else, marked as a black box, so that synthesising a chip builds no second sequencer. The simulation model instantiates presla_seq as sequencer, keeps bias_en, clamp and gain_sel inside, leaves OUTP and OUTN undriven and INP, INN, VDD and VSS unused; a chip's simulation compiles it with the kit's primitives and cell models under FUNCTIONAL, for the clock gate. GAIN enters the model as it enters the macro: an and gate with EN, and a weak pull-down on a copy of the pin that is on only while EN is high, so an open GAIN reads 0 while awake and the sequencer sees 0 while down. Both views say that RST_N must be held low until VDD is within range (1.71 to 1.89 V) and that an open GAIN means 2.0 V/V.

## Power-up

The sequencer runs from the analog VDD and has no power-on clear, so its registers come up in any state. The sequencer bench (tb/presla_seq_tb.sv) runs on the RTL, on the synthesised gate netlist and on the simulation model, the last through the macro's pins. In each it loads 10 states into the twelve registers and the clock gate's latch (all ones, the count one short of ready with bias_en high, and 8 states drawn from a fixed seed), each with EN low and with EN high, GAIN high for every other state, and then pulls RST_N low. bias_en, clamp, gain_sel and READY must take their reset values within 5 ns, without a clock edge, and keep them for 5 cycles with the clock running; after RST_N rises the wake-up must run as it does from reset, 2, 12 and 20 cycles with GAIN low and 2, 13 and 21 with GAIN high, and hold.

The states are set in three ways. The RTL's registers are variables, which the bench assigns. The kit's flops in the netlist are primitives whose state no statement can reach, so each one clocks its bit in through its own pins: its D is forced, the gated clock net is forced through a rising edge, and the forces are released; rtl.mk names the flops from the netlist (tb/register_loads.awk), and a flop that synthesis joined with an output port by the name that the netlist keeps for its register (the RTL marks the ready register keep). The latch is loaded likewise through the clock gate's GATE and CLK pins. The bench reads every loaded bit back before the clear, and a state that did not load counts as a failure.

A chip holds RST_N low from power-up, so a second bench (tb/presla_seq_power_up_tb.sv) holds the clear from the first instant on the same three views: RST_N and EN are declared with the value 0, so they never fall, RST_N rises at 300 ns and EN 50 ns later, with GAIN at 0 and CLK at 10 MHz. Any unknown output after the first 5 ns is a failure, and after every rising edge the outputs must be those of the wake-up from reset: off until EN, then bias_en on the second edge after EN, and the clamp's release and READY 12 and 20 edges after bias_en. The RTL's clear is an always_comb, which runs once at time zero after the registers wait on it, so they see it fall from x to 0; the kit's flop models clear at any event while their reset input is active, including its first value at time zero. The sequencer row adds both benches' failures.

What this shows: from each of these states, including counts above 20 that normal operation never reaches and a setting unlike GAIN, RST_N clears every register of the RTL and of the netlist's functional models, the clear reaches every flop with its polarity (the clamp register is preset), and nothing of the old state survives its release; and a clear held from time zero leaves no output unknown. What it does not show: the supply ramp itself; the states real flops take; the least time RST_N must stay low once VDD is in range; the release of RST_N against CLK, which the Liberty views' recovery check covers; and the routed netlist, with its port buffers and clock tree, which neither bench simulates.

## Changing setting

The same bench drives GAIN through the macro's gate with EN: the model has the gate inside, and the RTL and netlist runs model it in the bench. With GAIN high at wake-up the setting is taken on the edge after bias_en, so the clamp opens and READY rises one clock later than with GAIN low. A GAIN edge while awake reaches the synchronised gain on the second rising edge; the third restarts the count and closes the clamp, the setting changes on that edge if the clamp was already closed and on the fourth if not, and from the edge that changes it the clamp opens after 12 counts and READY rises after 20, as at wake-up.

| Case | What the bench checks |
|---|---|
| GAIN while EN is low, GAIN before EN, with EN, and EN falling with GAIN high, low, rising or falling | no gated clock edge, the off state and gain_sel 0 while EN is low; the wake-up at the level GAIN has when EN rises |
| GAIN rising and falling in the synchroniser, during the count with the clamp closed and with it open, and after READY | each edge's outputs and count, the edge where gain_sel changes, and READY exactly 20 counts after the count last restarts |
| GAIN at 8 phases of the clock and 0.05 ns either side of both edges, while ready | the same, with the setting toggled each time |
| GAIN pulses between two edges and across one | READY falls and comes back with the setting unchanged; across an edge the count restarts once |
| GAIN open while ready and at wake-up, RST_N low with GAIN high, EN falling during a change | an open pin reads 0; the clear drops gain_sel with the clamp |

Throughout every case, READY high with gain unlike gain_sel for longer than 2 ns is a failure, and so is gain_sel changing with the clamp open, a clocked change without the clamp closed from an earlier edge to a later one, or gain_sel above 0 while EN is low. One hazard lies outside what the bench can see. When EN falls with GAIN high, gain falls first through the gate and the clear of gain_sel makes the two equal again, so READY stays low only if the ready register clears no later than gain_sel. In the routed block it clears 0.20 ns earlier at the slow corner and 0.07 ns earlier at the fast (late arrivals from a falling en through the clear to each register's Q, in an OpenSTA session on the routed block at 4468e6b with the clear arcs enabled); the bench's models clear both at once.

We take 2 ns as the gate delay: the routed path from the gain port to READY takes 1.14 ns at the slow corner, and presla_top's and2 adds about 0.3 ns. The kit's cell models in these runs have no gate delay, so READY falls in the same time step of each GAIN edge, which the bench prints: 22 edges taken while ready, in each of the main bench's three runs of `signoff sim signoff/presla.toml sequencer --corner tt` at 4468e6b, with 0 failed checks. In a copy with the planted fault ready_without_gain applied, READY as the ready register alone, the same command counted 77 failed checks in each of those runs and none in the power-up bench's, which holds GAIN at 0.
