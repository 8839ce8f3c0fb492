# The flow stopped at once under make -j2

## What we saw

`make -j2` in a fresh worktree failed within a second at build/top/presla_seq.gds: the flow's own make stopped with "No rule to make target .../2_1_floorplan.sdc, needed by .../2_floorplan.sdc". Plain `make`, and the bench flow of the sign-off, ran the same flow to the end.

## Cause

flow/presla_seq.tcl runs the stock flow's make through tclsh, and the outer make's MAKEFLAGS (-j2 and its job server) reached it through the environment. The stock flow's makefile is not written for its stages to run side by side, and under -j2 it asked for the floorplan's SDC before any step had written it.

## Fix

The script unsets MAKEFLAGS, MFLAGS and MAKELEVEL before it starts the flow's make, so the flow runs its stages in order whatever make called it. `make -j2 top-routed` then gave the same figures as plain `make` (setup 8.0424 ns, hold 0.1050 ns, 0 violations).
