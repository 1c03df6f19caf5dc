// Tildo sequencer testbench

`timescale 1ns / 1ps

module tildo_logic_tb;

    localparam real CLOCK_HALF_NS = 31.25;
    localparam real EN_PHASE_NS = 15.0;
    localparam real WINDOW_LOW_V = 1.164;
    localparam real WINDOW_HIGH_V = 1.236;
    localparam real ENTRY_US = 10.0;
    localparam real ENTRY_TOLERANCE_US = 0.02;
    localparam real DISCHARGED_V = 0.01;
    localparam real OFF_HOLD_NS = 3000.0;

    // Clock rises from EN to each step
    localparam int SYNC_CYCLES = 3;
    localparam int BIAS_CYCLES = 16;
    localparam int SETTLE_CYCLES = 144;
    localparam int RELEASE_CYCLES = 16;
    localparam int READY_CYCLES = SYNC_CYCLES + BIAS_CYCLES + SETTLE_CYCLES + RELEASE_CYCLES;

    localparam logic [2:0] OFF = 3'b000;
    localparam logic [2:0] BIAS = 3'b001;
    localparam logic [2:0] SETTLE = 3'b011;
    localparam logic [2:0] RELEASE = 3'b111;
    localparam logic [2:0] READY = 3'b110;

    real  vin = 1.8;
    real  vss = 0.0;
    real  vref = 0.6;
    real  vout;
    logic en;
    logic clk = 1'b0;
    logic ready;

    tildo_model model (
        .vin  (vin),
        .vss  (vss),
        .vref (vref),
        .en   (en),
        .clk  (clk),
        .vout (vout),
        .ready(ready)
    );

    integer failures = 0;
    integer checks = 0;
    logic   started = 1'b0;
    real    en_rise_ns = 0.0;
    integer rises_since_en = 0;
    logic   en_fell = 1'b0;
    logic [2:0] previous = OFF;
    integer cycles = 0;
    logic   in_window = 1'b0;
    real    entry_ns = -1.0;
    logic   excursion = 1'b0;

    always #(CLOCK_HALF_NS) clk = ~clk;

    function automatic string state_name(input logic [2:0] state);
        case (state)
            OFF:     return "OFF";
            BIAS:    return "BIAS";
            SETTLE:  return "SETTLE";
            RELEASE: return "RELEASE";
            READY:   return "READY";
            default: return "an unused code";
        endcase
    endfunction

    task automatic check(input logic condition, input string what);
        checks++;
        if (!condition) begin
            failures++;
            if (failures <= 50) $display("FAIL at %.4f us: %s", $realtime * 1.0e-3, what);
            if (failures == 50) $display("later failures are counted but not printed");
        end
    endtask

    // Compare the outputs with the state table
    task automatic check_outputs;
        logic [3:0] expected;
        logic [3:0] seen;
        case (model.sequencer.state)
            OFF:     expected = 4'b0010;
            BIAS:    expected = 4'b1010;
            SETTLE:  expected = 4'b1110;
            RELEASE: expected = 4'b1100;
            READY:   expected = 4'b1101;
            default: expected = 4'bxxxx;
        endcase
        seen = {model.bias_en, model.ldo_en, model.bypass, ready};
        check(seen === expected, $sformatf("in %s the outputs BIAS_EN LDO_EN BYPASS READY read %b",
            state_name(model.sequencer.state), seen));
        check(model.sequencer.ready === ready, "READY differs from the sequencer's own output");
    endtask

    // Check every flop and the clock gate's latch for a known value
    task automatic check_defined(input string when);
        check(^{model.sequencer.sync_first, model.sequencer.run_n, model.sequencer.state,
            model.sequencer.count, model.bias_en, model.ldo_en, model.bypass, ready,
            model.sequencer.clock_gate.m0} !== 1'bx, {"a flop or the clock gate is unknown ", when});
    endtask

    // Count the clock rises of each step and check the step order
    task automatic track_state;
        logic [2:0] state;
        state = model.sequencer.state;
        if (state === previous) begin
            cycles++;
        end else begin
            if (state === OFF) begin
                check(en_fell, $sformatf("%s went to OFF with EN high", state_name(previous)));
            end else if (previous === OFF && state === BIAS) begin
                check(rises_since_en == SYNC_CYCLES,
                    $sformatf("BIAS began %0d clock rises after EN instead of %0d", rises_since_en, SYNC_CYCLES));
            end else if (previous === BIAS && state === SETTLE) begin
                check(cycles == BIAS_CYCLES, $sformatf("BIAS lasted %0d cycles instead of %0d", cycles, BIAS_CYCLES));
            end else if (previous === SETTLE && state === RELEASE) begin
                check(cycles == SETTLE_CYCLES,
                    $sformatf("SETTLE lasted %0d cycles instead of %0d", cycles, SETTLE_CYCLES));
            end else if (previous === RELEASE && state === READY) begin
                check(cycles == RELEASE_CYCLES,
                    $sformatf("RELEASE lasted %0d cycles instead of %0d", cycles, RELEASE_CYCLES));
                check(rises_since_en == READY_CYCLES,
                    $sformatf("READY came %0d clock rises after EN instead of %0d", rises_since_en, READY_CYCLES));
            end else begin
                check(1'b0, $sformatf("the state went from %s to %s", state_name(previous), state_name(state)));
            end
            previous = state;
            cycles = 1;
        end
        en_fell = 1'b0;
    endtask

    // Check after every clock rise, once the flops have switched
    always @(posedge clk) begin
        if (en === 1'b1) rises_since_en++;
        #1;
        if (started) begin
            check_outputs();
            track_state();
        end
    end

    // Check that the gated clock stops while EN is low and in READY
    always @(posedge model.sequencer.gated_clk) begin
        if (started) begin
            check(en === 1'b1, "the gated clock rose while EN was low");
            check(ready !== 1'b1, "the gated clock rose in READY");
        end
    end

    // Check the reset at every EN fall
    always @(negedge en) begin
        en_fell = 1'b1;
        #0.5;
        check(ready === 1'b0 && model.ldo_en === 1'b0 && model.bias_en === 1'b0 && model.bypass === 1'b1,
            "READY, LDO_EN and BIAS_EN did not fall and BYPASS did not rise at once when EN fell");
        check(model.sequencer.state === OFF && model.sequencer.run_n === 1'b0, "EN low left the sequencer running");
    end

    always @(posedge en) begin
        en_rise_ns = $realtime;
        rises_since_en = 0;
    end

    // Slowest edge: time the ramp so that the output enters its window exactly 10 us after EN
    always @(posedge model.ldo_en) begin
        real settle_ns;
        settle_ns = model.tau_settle_us * 1.0e3
            * $ln((1.0 - model.RISE_FRACTION) * model.vout_v / (model.vout_v - WINDOW_LOW_V));
        model.t_rise_us = (en_rise_ns + ENTRY_US * 1.0e3 - $realtime - settle_ns) * 1.0e-3;
        check(model.t_rise_us > 0.0, "LDO_EN rose too late for the output to enter its window 10 us after EN");
    end

    // Follow the output window
    always @(model.stepped) begin
        if (vout >= WINDOW_LOW_V && vout <= WINDOW_HIGH_V) begin
            if (!in_window) entry_ns = $realtime;
            in_window = 1'b1;
        end else begin
            in_window = 1'b0;
        end
        if (ready === 1'b1 && en === 1'b1 && !in_window && !excursion)
            check(1'b0, $sformatf("the output left its window with READY high, at %.4f V", vout));
        excursion = ready === 1'b1 && !in_window;
    end

    always @(posedge ready) begin
        if (started) begin
            if (in_window)
                $display("READY rose %.4f us after EN, the output entered its window %.4f us after EN",
                    ($realtime - en_rise_ns) * 1.0e-3, (entry_ns - en_rise_ns) * 1.0e-3);
            else
                $display("READY rose %.4f us after EN, with the output outside its window",
                    ($realtime - en_rise_ns) * 1.0e-3);
            check(in_window, $sformatf("READY rose with the output at %.4f V, outside its window", vout));
            check(entry_ns >= en_rise_ns && entry_ns - en_rise_ns > (ENTRY_US - ENTRY_TOLERANCE_US) * 1.0e3
                && entry_ns - en_rise_ns < (ENTRY_US + ENTRY_TOLERANCE_US) * 1.0e3,
                "the output did not enter its window 10 us after EN");
        end
    end

    // Move EN at a fixed phase, 15 ns after a clock fall
    task automatic set_en(input logic value);
        @(negedge clk);
        #(EN_PHASE_NS);
        en = value;
    endtask

    task automatic wait_ready;
        integer count;
        count = 0;
        while (ready !== 1'b1 && count < 2 * READY_CYCLES) begin
            @(posedge clk);
            count++;
        end
        #2;
        check(ready === 1'b1, "READY never rose");
    endtask

    task automatic wait_state(input logic [2:0] state);
        integer count;
        count = 0;
        while (model.sequencer.state !== state && count < 2 * READY_CYCLES) begin
            @(posedge clk);
            #2;
            count++;
        end
        check(model.sequencer.state === state, {"the sequencer never reached ", state_name(state)});
    endtask

    // Drop EN and check the discharge
    task automatic power_down;
        set_en(1'b0);
        #(OFF_HOLD_NS);
        check(vout < DISCHARGED_V, $sformatf("the output was %.4f V 3 us after EN fell", vout));
    endtask

    task automatic wake_up;
        set_en(1'b1);
        wait_ready();
        #(2000.0);
    endtask

    // Pulse EN high in OFF, and check that no sequence starts
    task automatic pulse_en_in_off(input real width_ns, input string what);
        en = 1'b1;
        #(width_ns);
        en = 1'b0;
        #1;
        check_defined({"after the ", what});
        repeat (32) @(posedge clk);
        #2;
        check(model.sequencer.state === OFF && ready === 1'b0 && model.bias_en === 1'b0,
            {"the ", what, " started the sequence"});
        wake_up();
        power_down();
    endtask

    initial begin
        logic [2:0] cut_states [0:3];
        cut_states = '{OFF, BIAS, SETTLE, RELEASE};

        // Reset with EN low, and charge the filter through the bypass
        // EN is driven low after time zero, so that its fall from X resets the flops.
        #1;
        en = 1'b0;
        started = 1'b1;
        #(2000.0);

        $display("checking a whole wake-up and EN falling in READY");
        wake_up();
        power_down();

        // Cut the sequence in each earlier state, then run it whole
        foreach (cut_states[index]) begin
            $display("checking EN falling in %s", state_name(cut_states[index]));
            set_en(1'b1);
            if (cut_states[index] != OFF) wait_state(cut_states[index]);
            repeat (2) @(posedge clk);
            #1;
            if (cut_states[index] == OFF)
                check(model.sequencer.state === OFF && model.sequencer.run_n === 1'b1,
                    "the synchroniser had not released two clock rises after EN");
            power_down();
            wake_up();
            power_down();
        end

        $display("checking a 3 ns low glitch on EN in READY");
        wake_up();
        @(negedge clk);
        #(EN_PHASE_NS);
        en = 1'b0;
        #3;
        en = 1'b1;
        #1;
        check_defined("after the low glitch");
        check(ready === 1'b0 && model.sequencer.state === OFF, "the low glitch left READY high or the state not OFF");
        wait_ready();
        #(2000.0);
        power_down();

        $display("checking a 3 ns high pulse on EN in OFF, clock low");
        @(negedge clk);
        #(EN_PHASE_NS);
        pulse_en_in_off(3.0, "high pulse with the clock low");

        $display("checking a 4 ns high pulse on EN in OFF, across a clock rise");
        @(posedge clk);
        #(2.0 * CLOCK_HALF_NS - 2.0);
        pulse_en_in_off(4.0, "high pulse across a clock rise");

        $display("ran %0d checks", checks);
        $display("failures = %0d", failures);
        $finish;
    end

    // Give up on a hung sequence
    initial begin
        #(2.0e6);
        check(1'b0, "the testbench timed out");
        $display("failures = %0d", failures);
        $finish;
    end

endmodule
