module presla_seq_cells (
    input  VPWR,
    input  VGND,
    input  clk,
    input  rst_n,
    input  en,
    input  gain,
    output bias_en,
    output clamp,
    output gain_sel,
    output ready
);

    presla_seq core (
        .VPWR     (VPWR),
        .VGND     (VGND),
        .VPB      (VPWR),
        .VNB      (VGND),
        .clk      (clk),
        .rst_n    (rst_n),
        .en       (en),
        .gain     (gain),
        .bias_en  (bias_en),
        .clamp    (clamp),
        .gain_sel (gain_sel),
        .ready    (ready)
    );

endmodule
