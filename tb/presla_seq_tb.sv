`timescale 1ns / 1ps

// The sequencer's registers, in the RTL and the gate netlist alike, or inside the
// hard macro's simulation model.
`ifdef PRESLA_TOP_MODEL
`define SEQUENCER dut.sequencer
`else
`define SEQUENCER dut
`endif

module presla_seq_tb;

    // The product counts, which the netlist run has built in.
    parameter int N_REL = 12;
    parameter int N_RDY = 20;

    localparam real PERIOD       = 100.0;
    localparam real HALF         = PERIOD / 2.0;
    localparam int  SYNC_EDGES   = 2;
    localparam int  HOLD_CYCLES  = 2 * N_RDY;
    localparam int  MIDDLE       = (N_REL + N_RDY) / 2;
    localparam real SETTLE       = 5.0;
    localparam int  COUNT_WIDTH  = $clog2(N_RDY + 1);

    // Power-up from loaded register states: all ones, the count one short of ready with bias_en
    // high, and RANDOM_STATES states drawn from STATE_SEED; each with en low and with en high.
    localparam int  RANDOM_STATES   = 8;
    localparam int  POWER_UP_STATES = RANDOM_STATES + 2;
    localparam int  STATE_SEED      = 20261226;
    localparam int  STATE_BITS      = COUNT_WIDTH + 5;
    localparam int  RESET_CYCLES    = 5;

    localparam real WATCHDOG     = (80.0 * (N_RDY + 20) + 4.0 * POWER_UP_STATES * (N_RDY + HOLD_CYCLES + 20))
                                   * PERIOD;

    // en is raised at PHASES points across the period and EDGE_MARGIN either side of
    // both clock edges. Within APERTURE before a rising edge the clock gate's latch may
    // or may not pass that edge, so bias_en may take one edge more there.
    localparam int  PHASES       = 16;
    localparam real EDGE_MARGIN  = 0.05;
    localparam real APERTURE     = 1.0;

    logic clk;
    logic rst_n;
    logic en;
    logic bias_en;
    logic clamp;
    logic ready;

    logic clock_run;
    logic reset_applied;
    int   failures;
    int   clock_edges;

    // The state that load_state puts in the registers and in the clock gate's latch.
    logic                   state_sync_first;
    logic                   state_bias_en;
    logic [COUNT_WIDTH-1:0] state_count;
    logic                   state_clamp;
    logic                   state_ready;
    logic                   state_latch;

`ifdef PRESLA_TOP_MODEL
    // The macro's simulation model keeps bias_en and clamp inside, so they are read there.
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
        .READY (ready)
    );

    assign bias_en = dut.sequencer.bias_en;
    assign clamp   = dut.sequencer.clamp;
`else
    presla_seq
`ifndef PRESLA_SEQ_NETLIST
    #(
        .N_REL (N_REL),
        .N_RDY (N_RDY)
    )
`endif
    dut (
        .clk     (clk),
        .rst_n   (rst_n),
        .en      (en),
        .bias_en (bias_en),
        .clamp   (clamp),
        .ready   (ready)
    );
`endif

`ifdef PRESLA_SEQ_NETLIST
    // force_register_inputs, release_register_inputs and LOADED_REGISTERS, written by rtl.mk from
    // the netlist, since the flops' instance names are the synthesis tool's.
`include "presla_seq_loads.svh"
`endif

    // CLOCK
    initial clk = 1'b0;

    always begin
        #(HALF);
        if (clock_run)
            clk = !clk;
    end

    always @(posedge clk)
        clock_edges++;

    // CHECKS
    task automatic check(input bit condition, input string message);
        if (!condition) begin
            failures++;
            $display("FAIL %0t: %s", $realtime, message);
        end
    endtask

    task automatic check_outputs(input logic bias_expected, input logic clamp_expected,
                                 input logic ready_expected, input string where);
        check({bias_en, clamp, ready} === {bias_expected, clamp_expected, ready_expected},
              $sformatf("%s: bias_en clamp ready = %b%b%b, expected %b%b%b", where,
                        bias_en, clamp, ready, bias_expected, clamp_expected, ready_expected));
    endtask

    task automatic check_off(input string where);
        check_outputs(1'b0, 1'b1, 1'b0, where);
    endtask

    // Once reset has been applied, an unknown output is a failure at any time,
    // not only at the sampling points of the cases. The reduction XOR stands in
    // for $isunknown, which Icarus 13 gets wrong on a concatenation.
    always @(bias_en or clamp or ready or reset_applied)
        if (reset_applied && (^{bias_en, clamp, ready}) === 1'bx)
            check(1'b0, $sformatf("unknown output: bias_en clamp ready = %b%b%b",
                                  bias_en, clamp, ready));

    always @(posedge `SEQUENCER.gated_clock)
        if (reset_applied && en !== 1'b1)
            check(1'b0, "gated clock edge while en low");

    // STEPS
    task automatic after_rising_edge();
        @(posedge clk);
        #(SETTLE);
    endtask

    task automatic wait_cycles(input int cycles);
        repeat (cycles)
            after_rising_edge();
    endtask

    task automatic raise_enable();
        @(negedge clk);
        #(HALF / 2.0);
        en = 1'b1;
    endtask

    // The enable is raised in the low phase, so the clock gate passes the
    // next rising edge and bias_en rises on the second one.
    task automatic wake(input string where);
        int edges;

        check_off({where, ", before enable"});
        raise_enable();
        #(SETTLE);
        check_off({where, ", just after enable"});
        edges = 0;
        while (bias_en !== 1'b1 && edges < SYNC_EDGES + 4) begin
            after_rising_edge();
            edges++;
            if (bias_en !== 1'b1)
                check_outputs(1'b0, 1'b1, 1'b0, $sformatf("%s, synchroniser edge %0d", where, edges));
        end
        check(edges == SYNC_EDGES,
              $sformatf("%s: bias_en rose %0d edges after enable, expected %0d", where, edges, SYNC_EDGES));
    endtask

    // The enable rises OFFSET after a rising edge. Edges are counted from the enable
    // to the rising edge that sets bias_en.
    task automatic wake_at_phase(input real offset, input string where);
        int  edges_before;
        int  edges;
        bit  near_edge;

        check_off({where, ", before enable"});
        @(posedge clk);
        #(offset);
        edges_before = clock_edges;
        en = 1'b1;
        fork
            wait (bias_en === 1'b1);
            #((SYNC_EDGES + 3) * PERIOD);
        join_any
        disable fork;
        edges = clock_edges - edges_before;
        near_edge = offset > PERIOD - APERTURE;
        $display("%s: bias_en after %0d edges", where, edges);
        check(bias_en === 1'b1, {where, ": bias_en never rose"});
        check(edges == SYNC_EDGES || (near_edge && edges == SYNC_EDGES + 1),
              $sformatf("%s: bias_en rose %0d edges after enable, expected %0d%s", where, edges,
                        SYNC_EDGES, near_edge ? " or one more" : ""));
        check_outputs(1'b1, 1'b1, 1'b0, {where, ", bias_en risen"});
    endtask

    task automatic wake_from_reset(input string where);
        for (int edges = 1; edges <= SYNC_EDGES; edges++) begin
            after_rising_edge();
            check_outputs(edges >= SYNC_EDGES, 1'b1, 1'b0,
                          $sformatf("%s, synchroniser edge %0d", where, edges));
        end
    endtask

    task automatic count_to_ready(input string where);
        for (int cycle = 1; cycle <= N_RDY; cycle++) begin
            after_rising_edge();
            check_outputs(1'b1, cycle < N_REL, cycle >= N_RDY,
                          $sformatf("%s, cycle %0d after bias_en", where, cycle));
        end
    endtask

    task automatic hold_ready(input string where);
        int changes;
        int count_start;

        count_start = `SEQUENCER.count;
        changes = 0;
        fork
            begin
                wait_cycles(HOLD_CYCLES);
            end
            begin
                forever begin
                    @(bias_en or clamp or ready or `SEQUENCER.count);
                    changes++;
                end
            end
        join_any
        disable fork;
        check(changes == 0, $sformatf("%s: %0d register changes while ready", where, changes));
        check(count_start == N_RDY && `SEQUENCER.count == N_RDY,
              $sformatf("%s: count %0d, expected to hold at %0d", where, `SEQUENCER.count, N_RDY));
        check_outputs(1'b1, 1'b0, 1'b1, {where, ", holding"});
    endtask

    task automatic drop_enable_async(input real offset, input string where);
        int edges_before;

        #(offset);
        edges_before = clock_edges;
        en = 1'b0;
        #(SETTLE);
        check_off({where, ", after enable fell"});
        check(clock_edges == edges_before, {where, ": a clock edge came before the check"});
    endtask

    // The clock stops in the same time step as the clear input falls, so only
    // the asynchronous clear can bring the outputs to the off state.
    task automatic clear_with_clock_stopped(input logic clock_level, input bit use_reset,
                                            input string where);
        int edges_before;

        wait (clk === clock_level);
        #(HALF / 4.0);
        edges_before = clock_edges;
        clock_run = 1'b0;
        if (use_reset)
            rst_n = 1'b0;
        else
            en = 1'b0;
        #(SETTLE);
        check_off({where, ", just after the clear"});
        #(10.0 * PERIOD);
        check_off({where, ", ten periods later"});
        check(clock_edges == edges_before, {where, ": the clock was not stopped"});
        check(clk === clock_level, {where, ": the clock moved"});
    endtask

    task automatic restart_clock();
        #(HALF / 3.0);
        clock_run = 1'b1;
    endtask

    // POWER-UP
    // The sequencer has no power-on clear, so its registers and its clock gate's latch come up in
    // any state. load_state puts one there while the clock is stopped high, so that the latch holds
    // what it is given, and while rst_n and en are high. The RTL and the kit's flop models act on a
    // clear only at its edge, so the clear must come after the state for either to see it.
    function automatic logic [STATE_BITS-1:0] loaded_state();
        return {`SEQUENCER.sync_first, `SEQUENCER.bias_en, `SEQUENCER.count,
                `SEQUENCER.clamp, `SEQUENCER.ready, `SEQUENCER.u_clock_gate.m0};
    endfunction

    task automatic load_state(input logic [STATE_BITS-1:0] state, input string where);
        {state_sync_first, state_bias_en, state_count, state_clamp, state_ready, state_latch} = state;

        // clock gate's latch, through its own pins
        force `SEQUENCER.u_clock_gate.CLK = 1'b0;
        if (state_latch)
            force `SEQUENCER.u_clock_gate.GATE = 1'b1;
        else
            force `SEQUENCER.u_clock_gate.GATE = 1'b0;
        #1;
        force `SEQUENCER.u_clock_gate.CLK = 1'b1;
        #1;
        release `SEQUENCER.u_clock_gate.GATE;
        release `SEQUENCER.u_clock_gate.CLK;

`ifdef PRESLA_SEQ_NETLIST
        // The kit's flops are primitives whose state no statement can set, so each one clocks
        // its bit in through its own D and CLK pins.
        force_register_inputs();
        force dut.gated_clock = 1'b0;
        #1;
        force dut.gated_clock = 1'b1;
        #(SETTLE);
        release_register_inputs();
`else
        // The RTL's registers are variables.
        `SEQUENCER.sync_first = state_sync_first;
        `SEQUENCER.bias_en    = state_bias_en;
        `SEQUENCER.count      = state_count;
        `SEQUENCER.clamp      = state_clamp;
        `SEQUENCER.ready      = state_ready;
        #(SETTLE);
`endif
        check(loaded_state() === state,
              $sformatf("%s: loaded %b, expected %b", where, loaded_state(), state));
        $display("%s: loaded %b", where, loaded_state());
    endtask

    // From a loaded state with RST_N low and en at enable, the outputs must take their reset values
    // at once and keep them with the clock running; after RST_N rises the wake-up must run as usual.
    task automatic power_up(input logic [STATE_BITS-1:0] state, input logic enable, input string where);
        @(posedge clk);
        #(HALF / 4.0);
        clock_run = 1'b0;
        rst_n = 1'b1;
        en = 1'b1;
        #(SETTLE);
        load_state(state, where);
        rst_n = 1'b0;
        en = enable;
`ifdef PRESLA_SEQ_NETLIST
        release dut.gated_clock;
`endif
        #(SETTLE);
        check_off({where, ", RST_N low"});
        check(`SEQUENCER.sync_first === 1'b0 && `SEQUENCER.count === '0,
              $sformatf("%s, RST_N low: sync_first %b, count %b, expected 0", where,
                        `SEQUENCER.sync_first, `SEQUENCER.count));

        restart_clock();
        for (int cycle = 1; cycle <= RESET_CYCLES; cycle++) begin
            after_rising_edge();
            check_off($sformatf("%s, RST_N low, cycle %0d", where, cycle));
        end
        @(negedge clk);
        rst_n = 1'b1;
        if (enable) begin
            wake_from_reset({where, ", RST_N released"});
        end else begin
            wait_cycles(2);
            check_off({where, ", RST_N released"});
            wake(where);
        end
        count_to_ready(where);
        hold_ready(where);
        drop_enable_async(PERIOD / 3.0, {where, ", en low"});
        wait_cycles(2);
    endtask

    // CASES
    initial begin
        $timeformat(-9, 1, " ns", 1);
        failures      = 0;
        clock_edges   = 0;
        reset_applied = 1'b0;
        clock_run     = 1'b1;
        rst_n         = 1'b1;
        en            = 1'b0;

        // reset state
        #(PERIOD / 4.0);
        rst_n = 1'b0;
        #(SETTLE);
        reset_applied = 1'b1;
        check_off("reset, en low");
        en = 1'b1;
        wait_cycles(5);
        check_off("reset, en high");
        en = 1'b0;
        #(SETTLE);
        check_off("reset, en low again");
        wait_cycles(2);
        rst_n = 1'b1;
        wait_cycles(5);
        check_off("reset released, en low");

        // wake sequence
        wake("first wake");
        count_to_ready("first wake");
        hold_ready("first wake");

        // en falls when ready and mid-sequence
        drop_enable_async(0.0, "en low while ready");
        wait_cycles(3);
        check_off("en low while ready, three cycles later");
        wake("second wake");
        wait_cycles(MIDDLE);
        check_outputs(1'b1, MIDDLE < N_REL, MIDDLE >= N_RDY, "second wake, mid-sequence");
        drop_enable_async(PERIOD / 3.0, "en low mid-sequence");
        wait_cycles(3);
        check_off("en low mid-sequence, three cycles later");

        // en falls with the synchroniser half full
        raise_enable();
        after_rising_edge();
        check_off("en low after one edge, before drop");
        drop_enable_async(PERIOD / 5.0, "en low after one edge");
        wait_cycles(3);
        check_off("en low after one edge, three cycles later");

        // en falls as the clock stops
        wake("third wake");
        count_to_ready("third wake");
        clear_with_clock_stopped(1'b1, 1'b0, "en low, clock stopped high");
        restart_clock();
        wait_cycles(3);
        check_off("en low, clock restarted");
        wake("fourth wake");
        count_to_ready("fourth wake");
        clear_with_clock_stopped(1'b0, 1'b0, "en low, clock stopped low");

        // re-wake after a stopped clock
        restart_clock();
        wait_cycles(3);
        check_off("en low, clock restarted again");
        wake("re-wake");
        count_to_ready("re-wake");
        hold_ready("re-wake");

        // rst_n low while awake
        #(PERIOD / 7.0);
        rst_n = 1'b0;
        #(SETTLE);
        check_off("rst_n low while ready");
        wait_cycles(4);
        check_off("rst_n low while ready, four cycles later");
        @(negedge clk);
        rst_n = 1'b1;
        wake_from_reset("rst_n released");
        count_to_ready("after rst_n");
        hold_ready("after rst_n");

        // rst_n low with the clock stopped
        clear_with_clock_stopped(1'b1, 1'b1, "rst_n low, clock stopped high");
        rst_n = 1'b1;
        restart_clock();
        wake_from_reset("rst_n released after a stopped clock");
        count_to_ready("rst_n released after a stopped clock");

        // enable at every phase of the clock
        drop_enable_async(PERIOD / 4.0, "en low before the phase sweep");
        wait_cycles(2);
        for (int phase = 0; phase < PHASES + 4; phase++) begin
            real offset;
            string where;

            if (phase < PHASES)
                offset = phase * PERIOD / PHASES;
            else
                offset = (phase - PHASES < 2 ? HALF : PERIOD)
                         + ((phase - PHASES) % 2 == 0 ? -EDGE_MARGIN : EDGE_MARGIN);
            if (offset >= PERIOD)
                offset = offset - PERIOD;
            where = $sformatf("enable %.2f ns after a rising edge", offset);
            wake_at_phase(offset, where);
            count_to_ready(where);
            drop_enable_async(PERIOD / 3.0, {where, ", en low"});
            wait_cycles(2);
        end

        // power-up from loaded states
        begin
            int seed;
            logic [STATE_BITS-1:0] state;
            string name;

`ifdef PRESLA_SEQ_NETLIST
            check(LOADED_REGISTERS == STATE_BITS - 1,
                  $sformatf("the netlist has %0d registers to load, expected %0d",
                            LOADED_REGISTERS, STATE_BITS - 1));
`endif
            seed = STATE_SEED;
            for (int index = 0; index < POWER_UP_STATES; index++) begin
                if (index == 0) begin
                    state = '1;
                    name = "all ones";
                end else if (index == 1) begin
                    state = {1'b1, 1'b1, COUNT_WIDTH'(N_RDY - 1), 1'b0, 1'b0, 1'b1};
                    name = "one count short of ready";
                end else begin
                    state = STATE_BITS'($random(seed));
                    name = $sformatf("random state %0d", index - 1);
                end
                for (int enable = 0; enable < 2; enable++)
                    power_up(state, enable[0],
                             $sformatf("power-up from %s %b, en %0d", name, state, enable));
            end
        end

        // power-down last
        clear_with_clock_stopped(1'b0, 1'b0, "final power-down");
`ifdef PRESLA_TOP_MODEL
        check(outp === 1'bz && outn === 1'bz,
              $sformatf("the model drives OUTP OUTN = %b%b", outp, outn));
`endif

        $display("failures = %0d", failures);
        if (failures > 0)
            $fatal(1, "presla_seq_tb: %0d failed checks", failures);
        $finish;
    end

    // The watchdog keeps the event queue alive, so a hung case ends in $fatal
    // instead of an empty queue that vvp would report as success.
    initial begin
        #(WATCHDOG);
        failures++;
        $display("FAIL %0t: watchdog expired", $realtime);
        $display("failures = %0d", failures);
        $fatal(1, "presla_seq_tb: watchdog expired");
    end

endmodule
