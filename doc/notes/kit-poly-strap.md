# No kit element can join two ports of one block

## What we saw

The plan gives presla_casc separate ports for the sink currents (ITAIL, ICAS) and the gate lines (VBT, VBC), which are the same node in a low-voltage cascode diode. We joined them with a short sky130_fd_pr__res_generic_po, and ngspice stopped with "Too many parameters for subcircuit type sky130_fd_pr__res_generic_po".

## Cause

That kit subcircuit declares only mult on its .subckt line, and sets w, l and r inside it, so an instance can't size it. With the defaults its resistance is zero. The kit has no metal resistor subcircuit either, and an ideal element between blocks is not allowed.

## Fix

presla_casc has the ports VDD VSS EN VBT VBC. The bias core sinks its tail reference current at VBT and its cascode bias current at VBC directly.
