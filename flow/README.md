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
| en, rst_n, gain | input delay 30 ns max, 1 ns min; set_max_delay 40 -ignore_clock_latency, no hold or removal check | asynchronous; 10 ns left inside the macro |
| gain to ready | set_max_delay 70 -ignore_clock_latency | ready falls through gates alone on a gain edge; 30 ns in, 10 ns inside the macro and 30 ns out, so READY is low before the chip's next edge |
| Input drive | buf_4 on clk, en and rst_n; and2_1 on gain | gain comes from presla_top's kit and2 with EN, beside the block |
| bias_en, clamp, gain_sel, ready | output delay 30 ns max, 0 ns min, 20 fF | kit buffers in the macro and the chip's logic |
| Port delays | from the registers' mean clock arrival (at_mean_arrival of the sign-off's sdc.tcl) | the SDC is read again after the tree |
| Repair after CTS | SKIP_CTS_REPAIR_TIMING = 1; flow/post_cts.tcl sets ::clock_tree_built, reads the SDC through PRESLA_SEQ_SDC, runs repair_timing_helper and detailed_placement | port budgets follow the tree |
| conb_1 | one free site each side (flow/padding.tcl, before every legalisation) | npc.2 beside some cells |
| Port buffers | buf_2 | buffer_ports takes the delay cell clkdlybuf4s15_1 by itself |
| Ports | fixed by flow/pins.tcl on met3, 1.0 × 0.3 um: gain, en, clk, rst_n and ready on the left edge (y 43.86, 37.74, 31.62, 25.50, 19.38 um), bias_en, gain_sel and clamp on the right (y 44.54, 29.58, 15.30 um) | presla_top wires them from its left edge and to the analog macro on its right |
| Threads | NUM_CORES = 2; timing and DRC on one; the job flags of an outer make are cleared before the flow's make | shared machine; the flow's stages do not run side by side (note "The flow stopped at once under make -j2") |

After the flow, one openroad session for each corner reads 6_final.odb and the corner's Liberty, extracts the routed nets with the kit's OpenRCX rules (max at slow, min at fast) and reads the SDC, as flow/routed_corner.tcl does for the hard macro's Liberty views too. It then checks that the clk net loads the clock gate's CLK pin and nothing else, and fails if it does not: a buffer ahead of the gate would toggle at 10 MHz while the macro is down. Recovery counts with setup and removal with hold; the only recovery checks are those of the bound on en and rst_n, and removal is not checked, since the synchronisers take a late en or gain and at the first edge after a clear only sync_first and gain_first, their first stages, can have D unlike their reset value. The violations are the detailed router's final count, the antenna count of check_antennas after routing, and the items of the kit's KLayout deck sky130A_mr.drc (front end, back end and off-grid rules) on 6_final.gds, run on one thread.

## Results

From the bench flow in the sign-off run of `.ci/run` on a clean clone at 4468e6b (2026-12-26), with the ports fixed by flow/pins.tcl; the clk net loaded the clock gate's CLK alone at both corners. The script takes about a minute of wall time on this machine.

| Figure | Slow | Fast | Worst |
|---|---|---|---|
| setup slack (ns) | 8.049 | 9.336 | 8.049 |
| hold slack (ns) | 0.576 | 0.106 | 0.106 |
| setup slack of paths clocked at both ends (ns) | 67.59 | 68.89 | |

The worst setup slack is that of the bound on gain to ready: the path, a port buffer, an xnor2, an and2 and the output buffer, takes 1.14 ns of its 10 ns at the slow corner and 0.38 ns at the fast. The bound on en and rst_n leaves 8.38 ns (to SET_B of the clamp register) and that on gain to gain_first 8.63 ns (an OpenSTA session on the same database), both at the slow corner. The worst hold is from gain_first to gain_synced. The router, the antenna check and the KLayout deck report 0 violations. The layout has 58 cells (the 47 of synthesis, seven port buffers, three clock buffers and a dummy clock load, without tap and fill cells) on a core of 2387 um².

## Not done

- No LVS here: the flow's `make lvs` fails as installed. The routed block is compared with its netlist in the LVS of the hard macro instead (signoff/presla_top.toml), where `make top-routed` writes 6_final.v as SPICE by the rule of the synthesised netlist (synth/spice_cells.ys); tap and fill cells are in the GDS only, and the sign-off's LVS takes them as wires or empty.
- No density rules, Magic DRC or metal fill.
- The flow's own timing reports (6_finish.rpt) use the platform's nominal extraction rules and both corners in one session; we read only our own.
