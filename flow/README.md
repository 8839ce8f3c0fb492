# Sequencer layout

We take presla_seq through the stock OpenROAD-flow-scripts flow for sky130hd, from synthesis to the final GDS, and then time and check the result outside the flow. `make flow` (or `tclsh flow/presla_seq.tcl`) runs it all in build/flow from an empty folder, and the bench `flow` of signoff/presla.toml runs the same script. The flow reads the RTL with Yosys's read_slang (SYNTH_HDL_FRONTEND = slang) and keeps the kit clock gate as instantiated.

## Settings

| Setting | Value | Reason |
|---|---|---|
| Liberty corners | slow ss_100C_1v60, fast ff_n40C_1v95 | the sign-off's sky130hd corners; their 1.60 and 1.95 V lie outside the macro's 1.71 to 1.89 V |
| Repair margins | setup 0.2 ns, hold 0.1 ns | room for the difference between the flow's estimates and the final extraction |
| Floorplan | die 60 × 60 um, core 48.8 × 49.0 um, density 0.5 | the stock grid then has one VDD and two VSS straps on met4 and on met5 |
| Clock | 100 ns on clk, uncertainty 0.5 ns setup and 0.1 ns hold | the chip's 10 MHz clock |
| Derate | 0.95 early, 1.05 late | as the specification sets |
| en, rst_n | input delay 30 ns max, 1 ns min; set_max_delay 40 -ignore_clock_latency, no hold or removal check | asynchronous; 10 ns left inside the macro |
| bias_en, clamp, ready | output delay 30 ns max, 0 ns min, 20 fF | kit buffers in the macro and the chip's logic |
| Port delays | from the registers' mean clock arrival (at_mean_arrival of the sign-off's sdc.tcl) | the SDC is read again after the tree |
| Repair after CTS | SKIP_CTS_REPAIR_TIMING = 1; flow/post_cts.tcl sets ::clock_tree_built, reads the SDC through PRESLA_SEQ_SDC, runs repair_timing_helper and detailed_placement | port budgets follow the tree |
| conb_1 | one free site each side (flow/padding.tcl, before every legalisation) | npc.2 beside some cells |
| Port buffers | buf_2 | buffer_ports takes the delay cell clkdlybuf4s15_1 by itself |
| Ports | fixed by flow/pins.tcl on met3: en, clk, rst_n and ready on the left edge, bias_en and clamp on the right, 1.0 × 0.3 um | presla_top wires them from its left edge and to the analog macro on its right |
| Threads | NUM_CORES = 2; timing and DRC on one | shared machine |

After the flow, one openroad session for each corner reads 6_final.odb and the corner's Liberty, extracts the routed nets with the kit's OpenRCX rules (max at slow, min at fast) and reads the SDC, as flow/routed_corner.tcl does for the hard macro's Liberty views too. It then checks that the clk net loads the clock gate's CLK pin and nothing else, and fails if it does not: a buffer ahead of the gate would toggle at 10 MHz while the macro is down. Recovery counts with setup and removal with hold; the only recovery checks are those of the bound on en and rst_n, and removal is not checked, since the synchroniser takes a late en and at the first edge after a clear only sync_first, its first stage, has D unlike its reset value. The violations are the detailed router's final count, the antenna count of check_antennas after routing, and the items of the kit's KLayout deck sky130A_mr.drc (front end, back end and off-grid rules) on 6_final.gds, run on one thread.

## Results

From the bench flow in the CI sign-off run (`.ci/run` on a clean clone at 85d90a7, 2026-12-26), with the ports fixed by flow/pins.tcl; the clk net loaded the clock gate's CLK alone at both corners. The script takes about a minute of wall time on this machine.

| Figure | Slow | Fast | Worst |
|---|---|---|---|
| setup slack (ns) | 8.611 | 9.486 | 8.611 |
| hold slack (ns) | 0.578 | 0.106 | 0.106 |
| setup slack of paths clocked at both ends (ns) | 68.07 | 69.07 | |

The worst setup slack is that of the bound on en and rst_n (to SET_B of the clamp register); the worst hold is from sync_first to bias_en. The router, the antenna check and the KLayout deck report 0 violations. The layout has 33 cells (the 24 of synthesis, five port buffers, three clock buffers and a dummy clock load, without tap and fill cells) on a core of 2387 um².

## Not done

- No LVS here: the flow's `make lvs` fails as installed. The routed block is compared with its netlist in the LVS of the hard macro instead (signoff/presla_top.toml), where `make top-routed` writes 6_final.v as SPICE by the rule of the synthesised netlist (synth/spice_cells.ys); tap and fill cells are in the GDS only, and the sign-off's LVS takes them as wires or empty.
- No density rules, Magic DRC or metal fill.
- The flow's own timing reports (6_finish.rpt) use the platform's nominal extraction rules and both corners in one session; we read only our own.
