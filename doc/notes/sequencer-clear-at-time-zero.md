# The sequencer's RTL missed a clear held from time zero

## What we saw

With RST_N and EN declared as 0 and held low for 300 ns, then RST_N released and EN raised 50 ns later, the RTL read bias_en, clamp, gain_sel and READY as x x x x at 300 ns and 1 x x x after 5 us; the hard macro's simulation model, which carries the RTL, left READY unknown for good. The gate netlist with the kit's cell models read 0 1 0 0 and then 1 0 0 1. A chip holds RST_N low from power-up, so this is the first reset its simulation applies. The bench tb/presla_seq_power_up_tb.sv runs this case on all three views: before the fix, `signoff sim signoff/presla.toml sequencer --corner tt` counted 58 failed checks on the RTL, 58 on the model and none on the netlist.

## Cause

The clear was a continuous assignment, `assign clear_n = rst_n & en`, and every register clears on `negedge clear_n`. A declaration's value makes no event, and Icarus evaluated the assignment at time zero before the always_ff processes waited on it, so they never saw the fall. With EN low the clock gate is closed, so no register was set by a clock either. After release the clamp stayed unknown, so gain_sel never loaded, the comparison of gain_synced with gain_sel stayed unknown, and with it the count, the clamp and READY. The main bench never showed this, since it loads each state with RST_N high and then lowers it. The kit's flop models clear at any event while their reset is active, so the netlist cleared.

## Fix

The clear is `always_comb clear_n = rst_n & en`. An always_comb runs once at time zero after the other processes have started, so the registers see clear_n fall from x to 0. The same bench now reads 0 1 0 0 at 300 ns and 1 0 0 1 after release on all three views, with 0 failed checks. Yosys maps the same logic: the project's synthesised netlist is unchanged byte for byte, while the flow's synthesis orders the counter's gates differently, so the routed block and its timing figures moved slightly.
