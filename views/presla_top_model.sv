// Simulation model of the PRESLA hard macro: the sequencer's RTL, and the analog pins inert.

`timescale 1ns / 1ps

// RST_N must be held low until VDD is within range (1.71 to 1.89 V), since the
// sequencer has no power-on clear: its registers come up in any state, and READY
// may rise before the bias has settled.
module presla_top (
    inout  wire VDD,
    inout  wire VSS,
    input  wire INP,
    input  wire INN,
    output wire OUTP,
    output wire OUTN,
    input  wire EN,
    input  wire CLK,
    input  wire RST_N,
    output wire READY
);

    // The supplies are not modelled, and OUTP and OUTN are left undriven (z).
    wire bias_en;
    wire clamp;

    presla_seq sequencer (
        .clk     (CLK),
        .rst_n   (RST_N),
        .en      (EN),
        .bias_en (bias_en),
        .clamp   (clamp),
        .ready   (READY)
    );

endmodule
