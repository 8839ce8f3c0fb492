# Stress parameters in metres put every finger at the edge

## What we saw

In the first per-finger deck for the edge-stress estimate we gave sa and sb in metres (sa=0.29e-6). A single pfet_01v8_lvt finger then carried the same current for every sa from 0.29 um to 1 mm, 14 % more than with no sa at all, and the offset came out as zero.

## Cause

The kit's model files set `.options parser scale=1.0u`, and ngspice applies that scale to sa, sb and sd as it does to w and l. A value written in metres became a few picometres, which the model reads as a gate at the very edge of the diffusion.

## Fix

We write sa and sb in micrometres, like w and l. A sweep of sa with sb at 1000 then falls smoothly from 10.46 uA at 0.29 um to 9.73 uA at 1000 um for one 10/2 um finger at V_SG 0.75 V, and the edge-stress estimate of the first drawing gives 3.56 mV at tt.
