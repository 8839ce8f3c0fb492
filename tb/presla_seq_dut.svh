`ifdef PRESLA_TOP_MODEL
    // The macro's simulation model keeps bias_en, clamp and gain_sel inside, so they are read there,
    // and so is its gain, the output of its gate with EN.
    supply1 vdd;
    supply0 vss;
    wire    outp;
    wire    outn;

    presla_top dut (
        .VDD   (vdd),
        .VSS   (vss),
        .INP   (vss),
        .INN   (vss),
        .OUTP  (outp),
        .OUTN  (outn),
        .EN    (en),
        .CLK   (clk),
        .RST_N (rst_n),
        .READY (ready),
        .GAIN  (gain_pin)
    );

    assign bias_en  = dut.sequencer.bias_en;
    assign clamp    = dut.sequencer.clamp;
    assign gain_sel = dut.sequencer.gain_sel;
    assign gain     = dut.sequencer.gain;
`else
    // presla_top's GAIN input: a gate that EN closes, and a pull-down while awake, so an open
    // pin reads 0.
    assign gain = en & (gain_pin === 1'bz ? 1'b0 : gain_pin);

    presla_seq
`ifndef PRESLA_SEQ_NETLIST
    #(
        .N_REL (N_REL),
        .N_RDY (N_RDY)
    )
`endif
    dut (
        .clk      (clk),
        .rst_n    (rst_n),
        .en       (en),
        .gain     (gain),
        .bias_en  (bias_en),
        .clamp    (clamp),
        .gain_sel (gain_sel),
        .ready    (ready)
    );
`endif
