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
    // high, and RANDOM_STATES states drawn from STATE_SEED; each with en low and with en high,
    // and GAIN high for every other state.
    localparam int  RANDOM_STATES   = 8;
    localparam int  POWER_UP_STATES = RANDOM_STATES + 2;
    localparam int  STATE_SEED      = 20261226;
    localparam int  STATE_BITS      = COUNT_WIDTH + 8;
    localparam int  RESET_CYCLES    = 5;

    // en is raised at PHASES points across the period and EDGE_MARGIN either side of
    // both clock edges. Within APERTURE before a rising edge the clock gate's latch may
    // or may not pass that edge, so bias_en may take one edge more there.
    localparam int  PHASES       = 16;
    localparam real EDGE_MARGIN  = 0.05;
    localparam real APERTURE     = 1.0;

    // GAIN edges across the period, and EDGE_MARGIN either side of both clock edges
    localparam int  GAIN_PHASES  = 8;

    // READY must fall within READY_BOUND of a GAIN edge that leaves gain unlike gain_sel. The
    // routed path, a port buffer and two gates each way, takes about a nanosecond at the slow
    // corner, while the synchroniser would take two to three periods. The kit's models in
    // these runs have no gate delay, so here READY falls in the same time step.
    localparam real READY_BOUND  = 2.0;

    // every case with room to spare
    localparam int  GAIN_CASES   = 60;
    localparam real WATCHDOG     = (80.0 * (N_RDY + 20) + 4.0 * POWER_UP_STATES * (N_RDY + HOLD_CYCLES + 20)
                                   + 2.0 * GAIN_CASES * (N_RDY + HOLD_CYCLES + 10)) * PERIOD;

    logic clk;
    logic rst_n;
    logic en;
    logic gain_pin;
    wire  gain;
    logic bias_en;
    logic clamp;
    logic gain_sel;
    logic ready;

    logic    clock_run;
    logic    reset_applied;
    logic    loading;
    int      failures;
    int      clock_edges;
    int      ready_falls_timed;
    int      ready_falls_missed;
    realtime ready_fall_worst;
    realtime clamp_closed_at;

    // The state that load_state puts in the registers and in the clock gate's latch.
    logic                   state_sync_first;
    logic                   state_bias_en;
    logic [COUNT_WIDTH-1:0] state_count;
    logic                   state_clamp;
    logic                   state_ready_register;
    logic                   state_gain_first;
    logic                   state_gain_synced;
    logic                   state_gain_sel;
    logic                   state_latch;

    // the sequencer, alone or inside the macro's simulation model
`include "presla_seq_dut.svh"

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
                                 input logic ready_expected, input logic setting_expected,
                                 input string where);
        check({bias_en, clamp, ready, gain_sel} ===
              {bias_expected, clamp_expected, ready_expected, setting_expected},
              $sformatf("%s: bias_en clamp ready gain_sel = %b%b%b%b, expected %b%b%b%b", where,
                        bias_en, clamp, ready, gain_sel,
                        bias_expected, clamp_expected, ready_expected, setting_expected));
    endtask

    task automatic check_off(input string where);
        check_outputs(1'b0, 1'b1, 1'b0, 1'b0, where);
    endtask

    task automatic check_count(input int expected, input string where);
        check(`SEQUENCER.count === COUNT_WIDTH'(expected),
              $sformatf("%s: count %0d, expected %0d", where, `SEQUENCER.count, expected));
    endtask

    // setting asked for, an open pin as 0
    function automatic logic pin_level();
        return gain_pin === 1'b1;
    endfunction

    // Once reset has been applied, an unknown output is a failure at any time,
    // not only at the sampling points of the cases. The reduction XOR stands in
    // for $isunknown, which Icarus 13 gets wrong on a concatenation.
    always @(bias_en or clamp or ready or gain_sel or reset_applied)
        if (reset_applied && (^{bias_en, clamp, ready, gain_sel}) === 1'bx)
            check(1'b0, $sformatf("unknown output: bias_en clamp ready gain_sel = %b%b%b%b",
                                  bias_en, clamp, ready, gain_sel));

    always @(posedge `SEQUENCER.gated_clock)
        if (reset_applied && en !== 1'b1)
            check(1'b0, "gated clock edge while en low");

    // READY against the setting in force
    always @(gain or gain_sel or ready)
        if (reset_applied && !loading && ready === 1'b1 && gain !== gain_sel)
            fork
                begin
                    #(READY_BOUND);
                    if (ready === 1'b1 && gain !== gain_sel)
                        check(1'b0, $sformatf("READY high for %.1f ns with gain %b and gain_sel %b",
                                              READY_BOUND, gain, gain_sel));
                end
            join_none

    // setting while en is low
    always @(negedge en)
        if (reset_applied && !loading)
            fork
                begin
                    #(READY_BOUND);
                    if (en === 1'b0 && gain_sel !== 1'b0)
                        check(1'b0, $sformatf("gain_sel %b after en fell", gain_sel));
                end
            join_none

    always @(gain_sel)
        if (reset_applied && !loading && en === 1'b0 && gain_sel !== 1'b0)
            check(1'b0, $sformatf("gain_sel became %b while en low", gain_sel));

    // A clocked change of the setting needs the clamp closed from an earlier edge to a later
    // one; a clear drops the setting as it closes the clamp.
    always @(posedge clamp)
        clamp_closed_at = $realtime;

    always @(gain_sel)
        if (reset_applied && !loading && (gain_sel === 1'b0 || gain_sel === 1'b1))
            fork
                setting_changed();
            join_none

    task automatic setting_changed();
        realtime changed_at;

        changed_at = $realtime;
        if (rst_n === 1'b1 && en === 1'b1) begin
            check(clamp === 1'b1 && changed_at - clamp_closed_at >= HALF,
                  $sformatf("gain_sel became %b with the clamp %b, closed %.1f ns before",
                            gain_sel, clamp, changed_at - clamp_closed_at));
            #(HALF);
            if (rst_n === 1'b1 && en === 1'b1)
                check(clamp === 1'b1 && clamp_closed_at <= changed_at,
                      $sformatf("the clamp opened within half a period of gain_sel changing at %.1f ns",
                                changed_at));
        end else begin
            #(READY_BOUND);
            check(clamp === 1'b1, $sformatf("gain_sel cleared with the clamp %b", clamp));
        end
    endtask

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

    // A GAIN edge that leaves gain unlike the setting while READY is high must take READY low
    // within READY_BOUND; the time it takes is kept for the summary.
    task automatic set_gain(input logic level, input string where);
        bit      fall_expected;
        realtime start;

        fall_expected = ready === 1'b1 && en === 1'b1 && (level === 1'b1) !== gain_sel;
        gain_pin = level;
        if (fall_expected) begin
            start = $realtime;
            fork
                wait (ready !== 1'b1);
                #(READY_BOUND);
            join_any
            disable fork;
            check(ready === 1'b0, $sformatf("%s: READY still %b %.1f ns after GAIN went %b", where,
                                            ready, $realtime - start, level));
            ready_falls_timed++;
            if (ready !== 1'b0)
                ready_falls_missed++;
            else if ($realtime - start > ready_fall_worst)
                ready_fall_worst = $realtime - start;
        end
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
                check_off($sformatf("%s, synchroniser edge %0d", where, edges));
        end
        check(edges == SYNC_EDGES,
              $sformatf("%s: bias_en rose %0d edges after enable, expected %0d", where, edges, SYNC_EDGES));
        check_outputs(1'b1, 1'b1, 1'b0, 1'b0, {where, ", bias_en risen"});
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
        check_outputs(1'b1, 1'b1, 1'b0, 1'b0, {where, ", bias_en risen"});
    endtask

    task automatic wake_from_reset(input string where);
        for (int edges = 1; edges <= SYNC_EDGES; edges++) begin
            after_rising_edge();
            check_outputs(edges >= SYNC_EDGES, 1'b1, 1'b0, 1'b0,
                          $sformatf("%s, synchroniser edge %0d", where, edges));
        end
    endtask

    // From the edge that leaves the count at 0 with the setting in force: the clamp opens at
    // N_REL and READY rises at N_RDY.
    task automatic count_to_ready(input string where);
        check_count(0, {where, ", count start"});
        for (int cycle = 1; cycle <= N_RDY; cycle++) begin
            after_rising_edge();
            check_outputs(1'b1, cycle < N_REL, cycle >= N_RDY, pin_level(),
                          $sformatf("%s, cycle %0d after the count start", where, cycle));
        end
    endtask

    // With GAIN high at wake-up, the setting is taken on the edge after bias_en, which costs
    // one clock.
    task automatic ready_after_wake(input string where);
        if (pin_level()) begin
            after_rising_edge();
            check_outputs(1'b1, 1'b1, 1'b0, 1'b1, {where, ", setting taken"});
        end
        count_to_ready(where);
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
                    @(bias_en or clamp or ready or gain_sel or `SEQUENCER.ready_register
                      or `SEQUENCER.count);
                    changes++;
                end
            end
        join_any
        disable fork;
        check(changes == 0, $sformatf("%s: %0d register changes while ready", where, changes));
        check(count_start == N_RDY && `SEQUENCER.count == N_RDY,
              $sformatf("%s: count %0d, expected to hold at %0d", where, `SEQUENCER.count, N_RDY));
        check_outputs(1'b1, 1'b0, 1'b1, pin_level(), {where, ", holding"});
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

    // GAIN CHANGES
    // GAIN goes to LEVEL OFFSET after a rising edge while the sequencer is awake past its
    // synchroniser. The synchronised gain differs from the setting after the second rising edge,
    // so the third restarts the count and closes the clamp; the setting changes on that edge if
    // the clamp was already closed, else on the next, and the count runs from 0 after it.
    task automatic change_gain(input logic level, input real offset, input int switch_edge,
                               input string where);
        int   edges_before;
        int   edge_number;
        logic clamp_before;
        logic old_setting;
        logic new_setting;
        bit   switched;

        @(posedge clk);
        #(offset);
        edges_before = clock_edges;
        clamp_before = clamp;
        old_setting  = gain_sel;
        new_setting  = level === 1'b1;
        set_gain(level, where);
        switched = 1'b0;
        while (!switched && clock_edges - edges_before < switch_edge + 2) begin
            after_rising_edge();
            edge_number = clock_edges - edges_before;
            switched = gain_sel === new_setting;
            if (edge_number < SYNC_EDGES + 1)
                check_outputs(1'b1, clamp_before, 1'b0, old_setting,
                              $sformatf("%s, edge %0d after GAIN", where, edge_number));
            else if (!switched)
                check_outputs(1'b1, 1'b1, 1'b0, old_setting,
                              $sformatf("%s, restart at edge %0d after GAIN", where, edge_number));
            else
                check_outputs(1'b1, 1'b1, 1'b0, new_setting,
                              $sformatf("%s, setting at edge %0d after GAIN", where, edge_number));
            if (edge_number >= SYNC_EDGES + 1)
                check_count(0, $sformatf("%s, edge %0d after GAIN", where, edge_number));
        end
        if (switched)
            check(edge_number == switch_edge,
                  $sformatf("%s: gain_sel changed %0d edges after GAIN, expected %0d", where,
                            edge_number, switch_edge));
        else
            check(1'b0, $sformatf("%s: gain_sel unchanged %0d edges after GAIN, expected to change at %0d",
                                  where, edge_number, switch_edge));
    endtask

    // GAIN pulses to LEVEL and back while READY is high: between two rising edges the
    // synchroniser never sees it, and READY comes back with nothing else changed; across one
    // rising edge the count restarts on the third edge with the setting unchanged.
    task automatic pulse_gain(input logic level, input bit across_edge, input string where);
        int   changes;
        logic setting;

        setting = gain_sel;
        changes = 0;
        @(posedge clk);
        #(across_edge ? PERIOD - 10.0 : 20.0);
        fork
            begin
                set_gain(level, {where, ", pulse"});
                #(across_edge ? 20.0 : 40.0);
                set_gain(setting, {where, ", pulse back"});
                #(SETTLE);
                check_outputs(1'b1, 1'b0, 1'b1, setting, {where, ", READY back"});
                if (across_edge) begin
                    after_rising_edge();
                    check_outputs(1'b1, 1'b0, 1'b1, setting, {where, ", second edge"});
                    after_rising_edge();
                    check_outputs(1'b1, 1'b1, 1'b0, setting, {where, ", restart"});
                    check_count(0, {where, ", restart"});
                end else begin
                    wait_cycles(4);
                end
            end
            begin
                forever begin
                    @(bias_en or clamp or gain_sel or `SEQUENCER.ready_register or `SEQUENCER.count);
                    changes++;
                end
            end
        join_any
        disable fork;
        if (across_edge)
            count_to_ready(where);
        else
            check(changes == 0, $sformatf("%s: %0d register changes after a pulse between edges",
                                          where, changes));
        check_outputs(1'b1, 1'b0, 1'b1, setting, {where, ", after the pulse"});
    endtask

    // POWER-UP
    // The sequencer has no power-on clear, so its registers and its clock gate's latch come up in
    // any state. load_state puts one there while the clock is stopped high, so that the latch holds
    // what it is given, and while rst_n and en are high. The RTL's registers act on the clear's
    // falling edge and the kit's flops take no clocked bit while it is low, so the clear comes after
    // the state. tb/presla_seq_power_up_tb.sv holds the clear from time zero instead.
    function automatic logic [STATE_BITS-1:0] loaded_state();
        return {`SEQUENCER.sync_first, `SEQUENCER.bias_en, `SEQUENCER.count,
                `SEQUENCER.clamp, `SEQUENCER.ready_register, `SEQUENCER.gain_first,
                `SEQUENCER.gain_synced, `SEQUENCER.gain_sel, `SEQUENCER.u_clock_gate.m0};
    endfunction

    task automatic load_state(input logic [STATE_BITS-1:0] state, input string where);
        {state_sync_first, state_bias_en, state_count, state_clamp, state_ready_register,
         state_gain_first, state_gain_synced, state_gain_sel, state_latch} = state;
        loading = 1'b1;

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
        `SEQUENCER.sync_first     = state_sync_first;
        `SEQUENCER.bias_en        = state_bias_en;
        `SEQUENCER.count          = state_count;
        `SEQUENCER.clamp          = state_clamp;
        `SEQUENCER.ready_register = state_ready_register;
        `SEQUENCER.gain_first     = state_gain_first;
        `SEQUENCER.gain_synced    = state_gain_synced;
        `SEQUENCER.gain_sel       = state_gain_sel;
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
        loading = 1'b0;
        check_off({where, ", RST_N low"});
        check(`SEQUENCER.sync_first === 1'b0 && `SEQUENCER.count === '0 &&
              `SEQUENCER.gain_first === 1'b0 && `SEQUENCER.gain_synced === 1'b0 &&
              `SEQUENCER.ready_register === 1'b0,
              $sformatf("%s, RST_N low: sync_first %b, count %b, gain_first %b, gain_synced %b, ready_register %b, expected 0",
                        where, `SEQUENCER.sync_first, `SEQUENCER.count, `SEQUENCER.gain_first,
                        `SEQUENCER.gain_synced, `SEQUENCER.ready_register));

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
        ready_after_wake(where);
        hold_ready(where);
        drop_enable_async(PERIOD / 3.0, {where, ", en low"});
        wait_cycles(2);
    endtask

    // CASES
    initial begin
        $timeformat(-9, 1, " ns", 1);
        failures           = 0;
        clock_edges        = 0;
        ready_falls_timed  = 0;
        ready_falls_missed = 0;
        ready_fall_worst   = 0.0;
        clamp_closed_at    = 0.0;
        reset_applied      = 1'b0;
        loading            = 1'b0;
        clock_run          = 1'b1;
        rst_n              = 1'b1;
        en                 = 1'b0;
        gain_pin           = 1'b0;

        // reset state
        #(PERIOD / 4.0);
        rst_n = 1'b0;
        #(SETTLE);
        reset_applied = 1'b1;
        check_off("reset, en low");
        en = 1'b1;
        wait_cycles(5);
        check_off("reset, en high");
        gain_pin = 1'b1;
        wait_cycles(3);
        check_off("reset, en and GAIN high");
        en = 1'b0;
        #(SETTLE);
        check_off("reset, en low again");
        gain_pin = 1'b0;
        wait_cycles(2);
        rst_n = 1'b1;
        wait_cycles(5);
        check_off("reset released, en low");

        // wake sequence
        wake("first wake");
        ready_after_wake("first wake");
        hold_ready("first wake");

        // en falls when ready and mid-sequence
        drop_enable_async(0.0, "en low while ready");
        wait_cycles(3);
        check_off("en low while ready, three cycles later");
        wake("second wake");
        wait_cycles(MIDDLE);
        check_outputs(1'b1, MIDDLE < N_REL, MIDDLE >= N_RDY, 1'b0, "second wake, mid-sequence");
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
        ready_after_wake("third wake");
        clear_with_clock_stopped(1'b1, 1'b0, "en low, clock stopped high");
        restart_clock();
        wait_cycles(3);
        check_off("en low, clock restarted");
        wake("fourth wake");
        ready_after_wake("fourth wake");
        clear_with_clock_stopped(1'b0, 1'b0, "en low, clock stopped low");

        // re-wake after a stopped clock
        restart_clock();
        wait_cycles(3);
        check_off("en low, clock restarted again");
        wake("re-wake");
        ready_after_wake("re-wake");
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
        ready_after_wake("after rst_n");
        hold_ready("after rst_n");

        // rst_n low with the clock stopped
        clear_with_clock_stopped(1'b1, 1'b1, "rst_n low, clock stopped high");
        rst_n = 1'b1;
        restart_clock();
        wake_from_reset("rst_n released after a stopped clock");
        ready_after_wake("rst_n released after a stopped clock");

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
            ready_after_wake(where);
            drop_enable_async(PERIOD / 3.0, {where, ", en low"});
            wait_cycles(2);
        end

        // GAIN while en is low
        set_gain(1'b1, "GAIN high while en low");
        wait_cycles(3);
        check_off("GAIN high while en low, three cycles later");
        check(gain === 1'b0, "gain follows GAIN while en low");
        set_gain(1'b0, "GAIN low while en low");
        #(PERIOD / 3.0);
        set_gain(1'b1, "GAIN high again while en low");
        wait_cycles(2);
        check_off("GAIN toggled while en low");

        // GAIN before en, then en falls with GAIN high
        wake("GAIN before en");
        ready_after_wake("GAIN before en");
        hold_ready("GAIN before en");
        drop_enable_async(PERIOD / 3.0, "en low with GAIN high");
        wait_cycles(3);
        check_off("en low with GAIN high, three cycles later");

        // GAIN falls before en
        set_gain(1'b0, "GAIN low before en");
        wake("GAIN low before en");
        ready_after_wake("GAIN low before en");
        hold_ready("GAIN low before en");
        drop_enable_async(PERIOD / 3.0, "en low with GAIN low");
        wait_cycles(2);

        // GAIN with en, rising and then falling
        @(negedge clk);
        #(HALF / 2.0);
        en = 1'b1;
        set_gain(1'b1, "GAIN with en");
        wait (bias_en === 1'b1);
        #(SETTLE);
        check_outputs(1'b1, 1'b1, 1'b0, 1'b0, "GAIN with en, bias_en risen");
        ready_after_wake("GAIN with en");
        hold_ready("GAIN with en");
        drop_enable_async(PERIOD / 3.0, "en low after GAIN with en");
        wait_cycles(2);
        @(negedge clk);
        #(HALF / 2.0);
        en = 1'b1;
        set_gain(1'b0, "GAIN falls with en");
        wait (bias_en === 1'b1);
        #(SETTLE);
        ready_after_wake("GAIN falls with en");
        hold_ready("GAIN falls with en");

        // GAIN rises after READY, falls after READY
        change_gain(1'b1, PERIOD / 3.0, SYNC_EDGES + 2, "GAIN rises after READY");
        count_to_ready("GAIN rises after READY");
        hold_ready("GAIN rises after READY");
        change_gain(1'b0, PERIOD / 3.0, SYNC_EDGES + 2, "GAIN falls after READY");
        count_to_ready("GAIN falls after READY");
        hold_ready("GAIN falls after READY");

        // GAIN during the wake-up count, with the clamp closed and with it open
        drop_enable_async(PERIOD / 3.0, "en low before the count cases");
        wait_cycles(2);
        wake("GAIN rises with the clamp closed");
        wait_cycles(3);
        change_gain(1'b1, PERIOD / 3.0, SYNC_EDGES + 1, "GAIN rises with the clamp closed");
        wait_cycles(3);
        change_gain(1'b0, PERIOD / 3.0, SYNC_EDGES + 1, "GAIN falls with the clamp closed");
        wait_cycles(MIDDLE - 1);
        check_outputs(1'b1, 1'b0, 1'b0, 1'b0, "GAIN rises with the clamp open, before");
        change_gain(1'b1, PERIOD / 3.0, SYNC_EDGES + 2, "GAIN rises with the clamp open");
        wait_cycles(MIDDLE - 1);
        change_gain(1'b0, PERIOD / 3.0, SYNC_EDGES + 2, "GAIN falls with the clamp open");
        count_to_ready("GAIN falls with the clamp open");
        hold_ready("GAIN during the count");

        // GAIN during the synchroniser. Rising after the first edge, it is caught one edge after
        // en, so the count has reached 1 before the setting changes on the fourth edge. Falling
        // there after rising with en, the setting takes the high gain on the third edge and
        // drops it again on the fourth, both behind the clamp.
        drop_enable_async(PERIOD / 3.0, "en low before GAIN in the synchroniser");
        wait_cycles(2);
        raise_enable();
        after_rising_edge();
        check_off("GAIN rises in the synchroniser, first edge");
        #(PERIOD / 3.0);
        set_gain(1'b1, "GAIN rises in the synchroniser");
        after_rising_edge();
        check_outputs(1'b1, 1'b1, 1'b0, 1'b0, "GAIN rises in the synchroniser, second edge");
        check_count(0, "GAIN rises in the synchroniser, second edge");
        after_rising_edge();
        check_outputs(1'b1, 1'b1, 1'b0, 1'b0, "GAIN rises in the synchroniser, third edge");
        check_count(1, "GAIN rises in the synchroniser, third edge");
        after_rising_edge();
        check_outputs(1'b1, 1'b1, 1'b0, 1'b1, "GAIN rises in the synchroniser, fourth edge");
        count_to_ready("GAIN rises in the synchroniser");
        hold_ready("GAIN rises in the synchroniser");
        drop_enable_async(PERIOD / 3.0, "en low before GAIN falls in the synchroniser");
        wait_cycles(2);
        raise_enable();
        after_rising_edge();
        #(PERIOD / 3.0);
        set_gain(1'b0, "GAIN falls in the synchroniser");
        after_rising_edge();
        check_outputs(1'b1, 1'b1, 1'b0, 1'b0, "GAIN falls in the synchroniser, second edge");
        after_rising_edge();
        check_outputs(1'b1, 1'b1, 1'b0, 1'b1, "GAIN falls in the synchroniser, third edge");
        check_count(0, "GAIN falls in the synchroniser, third edge");
        after_rising_edge();
        check_outputs(1'b1, 1'b1, 1'b0, 1'b0, "GAIN falls in the synchroniser, fourth edge");
        count_to_ready("GAIN falls in the synchroniser");
        hold_ready("GAIN falls in the synchroniser");

        // en falls with a change under way, and with GAIN at the same time
        set_gain(1'b1, "en falls during a change");
        wait_cycles(SYNC_EDGES + 1);
        check_outputs(1'b1, 1'b1, 1'b0, 1'b0, "en falls during a change, restart");
        drop_enable_async(PERIOD / 3.0, "en falls during a change");
        wait_cycles(2);
        wake("GAIN high after a change cut short");
        ready_after_wake("GAIN high after a change cut short");
        @(posedge clk);
        #(PERIOD / 3.0);
        en = 1'b0;
        set_gain(1'b0, "en and GAIN fall together");
        #(SETTLE);
        check_off("en and GAIN fall together");
        wait_cycles(2);
        wake("en rises with GAIN low");
        ready_after_wake("en rises with GAIN low");
        @(posedge clk);
        #(PERIOD / 3.0);
        en = 1'b0;
        set_gain(1'b1, "en falls as GAIN rises");
        #(SETTLE);
        check_off("en falls as GAIN rises");
        wait_cycles(2);
        check_off("en falls as GAIN rises, two cycles later");

        // rst_n low with GAIN high
        wake("rst_n with GAIN high");
        ready_after_wake("rst_n with GAIN high");
        #(PERIOD / 7.0);
        rst_n = 1'b0;
        #(SETTLE);
        check_off("rst_n low with GAIN high");
        wait_cycles(3);
        @(negedge clk);
        rst_n = 1'b1;
        wake_from_reset("rst_n released with GAIN high");
        ready_after_wake("rst_n released with GAIN high");
        clear_with_clock_stopped(1'b1, 1'b0, "en low with GAIN high, clock stopped");
        restart_clock();
        wait_cycles(2);

        // GAIN pulses while ready
        wake("GAIN pulses");
        ready_after_wake("GAIN pulses");
        pulse_gain(1'b0, 1'b0, "GAIN low pulse between edges");
        pulse_gain(1'b0, 1'b1, "GAIN low pulse across an edge");
        change_gain(1'b0, PERIOD / 3.0, SYNC_EDGES + 2, "GAIN low before the pulses");
        count_to_ready("GAIN low before the pulses");
        pulse_gain(1'b1, 1'b0, "GAIN high pulse between edges");
        pulse_gain(1'b1, 1'b1, "GAIN high pulse across an edge");

        // an open GAIN reads 0
        set_gain(1'bz, "GAIN open while ready");
        #(SETTLE);
        check_outputs(1'b1, 1'b0, 1'b1, 1'b0, "GAIN open while ready");
        hold_ready("GAIN open while ready");
        change_gain(1'b1, PERIOD / 3.0, SYNC_EDGES + 2, "GAIN driven high from open");
        count_to_ready("GAIN driven high from open");
        change_gain(1'bz, PERIOD / 3.0, SYNC_EDGES + 2, "GAIN left open from high");
        count_to_ready("GAIN left open from high");
        drop_enable_async(PERIOD / 3.0, "en low with GAIN open");
        wait_cycles(2);
        wake("wake with GAIN open");
        ready_after_wake("wake with GAIN open");
        hold_ready("wake with GAIN open");

        // GAIN at every phase of the clock while ready
        for (int phase = 0; phase < GAIN_PHASES + 4; phase++) begin
            real offset;
            string where;

            if (phase < GAIN_PHASES)
                offset = (phase + 0.5) * PERIOD / GAIN_PHASES;
            else
                offset = (phase - GAIN_PHASES < 2 ? HALF : PERIOD)
                         + ((phase - GAIN_PHASES) % 2 == 0 ? -EDGE_MARGIN : EDGE_MARGIN);
            if (offset >= PERIOD)
                offset = offset - PERIOD;
            where = $sformatf("GAIN to %b %.2f ns after a rising edge", !pin_level(), offset);
            change_gain(!pin_level(), offset, SYNC_EDGES + 2, where);
            count_to_ready(where);
        end
        hold_ready("after the GAIN phase sweep");

        // power-up from loaded states
        drop_enable_async(PERIOD / 4.0, "en low before the power-up cases");
        set_gain(1'b0, "GAIN low before the power-up cases");
        wait_cycles(2);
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
                    state = {1'b1, 1'b1, COUNT_WIDTH'(N_RDY - 1), 1'b0, 1'b0, 3'b000, 1'b1};
                    name = "one count short of ready";
                end else begin
                    state = STATE_BITS'($random(seed));
                    name = $sformatf("random state %0d", index - 1);
                end
                gain_pin = index[0];
                for (int enable = 0; enable < 2; enable++)
                    power_up(state, enable[0],
                             $sformatf("power-up from %s %b, en %0d, GAIN %0d", name, state, enable,
                                       index[0]));
            end
        end

        // power-down last
        gain_pin = 1'b0;
        wake("last wake");
        ready_after_wake("last wake");
        clear_with_clock_stopped(1'b0, 1'b0, "final power-down");
`ifdef PRESLA_TOP_MODEL
        check(outp === 1'bz && outn === 1'bz,
              $sformatf("the model drives OUTP OUTN = %b%b", outp, outn));
`endif

        check(ready_falls_timed > 0, "no GAIN edge was taken while READY was high");
        $display("READY fell within %.3f ns of %0d of the %0d GAIN edges taken while ready",
                 ready_fall_worst, ready_falls_timed - ready_falls_missed, ready_falls_timed);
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
