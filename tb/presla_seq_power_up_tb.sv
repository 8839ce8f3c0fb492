`timescale 1ns / 1ps

module presla_seq_power_up_tb;

    parameter int N_REL = 12;
    parameter int N_RDY = 20;

    localparam real PERIOD       = 100.0;
    localparam real HALF         = PERIOD / 2.0;
    localparam real FIRST_EDGE   = PERIOD / 4.0;
    localparam real SETTLE       = 5.0;
    localparam real RELEASE      = 300.0;
    localparam real ENABLE_DELAY = 50.0;
    localparam real RUN          = 5000.0;
    localparam int  SYNC_EDGES   = 2;

    // A chip holds RST_N low from power-up, so RST_N and EN start low by their declarations
    // and never fall. A declaration's value makes no event, unlike an assignment at time zero.
    logic rst_n    = 1'b0;
    logic en       = 1'b0;
    logic gain_pin = 1'b0;
    logic clk      = 1'b0;
    wire  gain;
    logic bias_en;
    logic clamp;
    logic gain_sel;
    logic ready;

    int failures = 0;
    int edges_after_enable = -1;

    // the sequencer, alone or inside the macro's simulation model
`include "presla_seq_dut.svh"

    // CLOCK
    // Rising edges a quarter period after each 100 ns, clear of the RST_N and EN edges.
    initial begin
        #(FIRST_EDGE);
        forever begin
            clk = 1'b1;
            #(HALF);
            clk = 1'b0;
            #(HALF);
        end
    end

    // CHECKS
    task automatic check(input bit condition, input string message);
        if (!condition) begin
            failures++;
            $display("FAIL %0t: %s", $realtime, message);
        end
    endtask

    task automatic check_outputs(input logic bias_expected, input logic clamp_expected,
                                 input logic ready_expected, input string where);
        check({bias_en, clamp, gain_sel, ready} === {bias_expected, clamp_expected, 1'b0, ready_expected},
              $sformatf("%s: bias_en clamp gain_sel ready = %b%b%b%b, expected %b%b0%b", where,
                        bias_en, clamp, gain_sel, ready, bias_expected, clamp_expected, ready_expected));
    endtask

    // Any unknown output after the first SETTLE is a failure, whenever it appears.
    always @(bias_en or clamp or gain_sel or ready)
        if ($realtime >= SETTLE && (^{bias_en, clamp, gain_sel, ready}) === 1'bx)
            check(1'b0, $sformatf("unknown output: bias_en clamp gain_sel ready = %b%b%b%b",
                                  bias_en, clamp, gain_sel, ready));

    // The outputs after every rising edge: off until EN, then bias_en on the second edge, the
    // clamp open N_REL edges later and READY N_RDY edges later, as from a clear with an edge.
    always @(posedge clk) begin
        if (edges_after_enable >= 0)
            edges_after_enable++;
        #(SETTLE);
        if (edges_after_enable < 0)
            check_outputs(1'b0, 1'b1, 1'b0, "before enable");
        else if (edges_after_enable < SYNC_EDGES)
            check_outputs(1'b0, 1'b1, 1'b0, $sformatf("edge %0d after enable", edges_after_enable));
        else
            check_outputs(1'b1, edges_after_enable - SYNC_EDGES < N_REL,
                          edges_after_enable - SYNC_EDGES >= N_RDY,
                          $sformatf("edge %0d after enable", edges_after_enable));
    end

    // CASE
    initial begin
        $timeformat(-9, 1, " ns", 1);
        #(SETTLE);
        check_outputs(1'b0, 1'b1, 1'b0, "RST_N and EN low from time zero");
        #(RELEASE - SETTLE);
        check_outputs(1'b0, 1'b1, 1'b0, "RST_N and EN low, before release");
        $display("at %0t: bias_en clamp gain_sel ready = %b%b%b%b", $realtime, bias_en, clamp, gain_sel, ready);
        rst_n = 1'b1;
        #(ENABLE_DELAY);
        en = 1'b1;
        edges_after_enable = 0;
        #(RUN);
        check(edges_after_enable - SYNC_EDGES > N_RDY,
              $sformatf("only %0d edges after enable", edges_after_enable));
        check_outputs(1'b1, 1'b0, 1'b1, "5 us after enable");
        $display("at %0t: bias_en clamp gain_sel ready = %b%b%b%b", $realtime, bias_en, clamp, gain_sel, ready);
`ifdef PRESLA_TOP_MODEL
        check(outp === 1'bz && outn === 1'bz,
              $sformatf("the model drives OUTP OUTN = %b%b", outp, outn));
`endif
        $display("failures = %0d", failures);
        if (failures > 0)
            $fatal(1, "presla_seq_power_up_tb: %0d failed checks", failures);
        $finish;
    end

endmodule
