module presla_seq_cells (
    input  VPWR,
    input  VGND,
    input  clk,
    input  rst_n,
    input  en,
    output bias_en,
    output clamp,
    output ready
);

    presla_seq core (
        .VPWR    (VPWR),
        .VGND    (VGND),
        .VPB     (VPWR),
        .VNB     (VGND),
        .clk     (clk),
        .rst_n   (rst_n),
        .en      (en),
        .bias_en (bias_en),
        .clamp   (clamp),
        .ready   (ready)
    );

endmodule
