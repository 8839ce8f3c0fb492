// One instance of presla_top with its digital pins at the ports, for timing its Liberty views.

module presla_top_check (CLK, EN, RST_N, READY, GAIN);
    input CLK;
    input EN;
    input RST_N;
    output READY;
    input GAIN;

    presla_top macro (
        .CLK   (CLK),
        .EN    (EN),
        .RST_N (RST_N),
        .READY (READY),
        .GAIN  (GAIN)
    );
endmodule
