// Wake-up sequencer that biases the preamplifier, then releases its clamp and flags ready.

`timescale 1ns / 1ps

module presla_seq #(
    parameter int N_REL = 12,
    parameter int N_RDY = 20
) (
    input  logic clk,
    input  logic rst_n,
    input  logic en,
    input  logic gain,
    output logic bias_en,
    output logic clamp,
    output logic gain_sel,
    output logic ready
);

    localparam int COUNT_WIDTH = $clog2(N_RDY + 1);

    // PARAMETER CHECKS
    if (N_REL < 1 || N_RDY < N_REL) begin : gen_bad_counts
        $error("presla_seq needs 1 <= N_REL <= N_RDY");
    end

    logic                   gated_clock;
    logic                   clear_n;
    logic                   sync_first;
    logic                   gain_first;
    logic                   gain_synced;
    logic [COUNT_WIDTH-1:0] count;
    logic [COUNT_WIDTH-1:0] count_next;

    // Kept as a net of its own, so that the netlist bench can load and read the ready register
    // even where synthesis joins it with ready.
    (* keep *)
    logic                   ready_register;

    // CLOCK GATE AND CLEAR
    // The latch inside the gate samples en with no regard to clk, so the first
    // gated edge may be a runt; only sync_first and gain_first can have D unlike
    // Q at that edge, and the second stage of each synchroniser absorbs any
    // metastability.
    sky130_fd_sc_hd__dlclkp_1 u_clock_gate (
        .CLK  (clk),
        .GATE (en),
        .GCLK (gated_clock)
    );

    // always_comb, not a continuous assignment: it runs once at time zero after
    // the registers wait on the clear, so a clear held low from power-up still
    // reaches them as a fall from x to 0.
    always_comb clear_n = rst_n & en;

    // ENABLE SYNCHRONISER
    always_ff @(posedge gated_clock or negedge clear_n) begin
        if (!clear_n) begin
            sync_first <= 1'b0;
            bias_en    <= 1'b0;
        end else begin
            sync_first <= 1'b1;
            bias_en    <= sync_first;
        end
    end

    // GAIN SYNCHRONISER
    // gain comes from the macro's pin through a gate that en closes, so it is
    // 0 while en is low and may change at any time while en is high.
    always_ff @(posedge gated_clock or negedge clear_n) begin
        if (!clear_n) begin
            gain_first  <= 1'b0;
            gain_synced <= 1'b0;
        end else begin
            gain_first  <= gain;
            gain_synced <= gain_first;
        end
    end

    // SETTING
    // The setting follows the synchronised gain only behind a closed clamp.
    always_ff @(posedge gated_clock or negedge clear_n) begin
        if (!clear_n)
            gain_sel <= 1'b0;
        else if (clamp)
            gain_sel <= gain_synced;
    end

    // SETTLING COUNTER
    // A setting unlike the synchronised gain holds the count at 0, which closes
    // the clamp; the count starts again on the edge after the setting changes.
    always_comb begin
        count_next = count;
        if (gain_synced != gain_sel)
            count_next = '0;
        else if (bias_en && count != COUNT_WIDTH'(N_RDY))
            count_next = count + 1'b1;
    end

    always_ff @(posedge gated_clock or negedge clear_n) begin
        if (!clear_n)
            count <= '0;
        else
            count <= count_next;
    end

    // CLAMP AND READY
    always_ff @(posedge gated_clock or negedge clear_n) begin
        if (!clear_n) begin
            clamp          <= 1'b1;
            ready_register <= 1'b0;
        end else begin
            clamp          <= count_next < COUNT_WIDTH'(N_REL);
            ready_register <= count_next == COUNT_WIDTH'(N_RDY);
        end
    end

    // READY is combinational from the gain port, so it falls within a gate
    // delay of any gain edge instead of after the synchroniser. When en falls
    // with gain high, gain falls first and the clear of gain_sel makes the two
    // equal again, so READY stays low only if the ready register clears no
    // later than gain_sel; the routed block's timing shows that it does.
    assign ready = ready_register & (gain == gain_sel);

endmodule
