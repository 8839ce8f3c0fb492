// Simulation model of the PRESLA hard macro: the sequencer's RTL, and the analog pins inert.

`timescale 1ns / 1ps

// RST_N must be held low until VDD is within range (1.71 to 1.89 V), since the
// sequencer has no power-on clear: its registers come up in any state, and READY
// may rise before the bias has settled. GAIN is asynchronous; open means 0 (2.0 V/V).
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
    output wire READY,
    input  wire GAIN
);

    // The supplies are not modelled, and OUTP and OUTN are left undriven (z).
    wire bias_en;
    wire clamp;
    wire gain_sel;
    wire gain_pad;
    wire gain;

    // GAIN INPUT
    // The pull-down is a weak driver on a copy of the pin, on only while EN is high, so that an
    // open GAIN reads 0 while awake; the kit and2 with EN holds the sequencer's input at 0 while down.
    assign gain_pad = GAIN;
    assign (weak0, highz1) gain_pad = EN ? 1'b0 : 1'bz;
    and gain_gate (gain, gain_pad, EN);

    presla_seq sequencer (
        .clk      (CLK),
        .rst_n    (RST_N),
        .en       (EN),
        .gain     (gain),
        .bias_en  (bias_en),
        .clamp    (clamp),
        .gain_sel (gain_sel),
        .ready    (READY)
    );

endmodule
