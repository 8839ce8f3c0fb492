// Black box of the PRESLA hard macro for a chip's synthesis.

// RST_N must be held low until VDD is within range (1.71 to 1.89 V), since the
// sequencer inside has no power-on clear. GAIN is asynchronous; open means 0 (2.0 V/V).
(* blackbox *)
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
endmodule
