// Tildo reset test from unknown flops

`timescale 1ns / 1ps

module tildo_reset_tb;

    localparam real CLOCK_HALF_NS = 31.25;
    localparam real EN_LOW_NS = 1.0;
    localparam int LOW_CYCLES = 4;
    localparam real RUN_NS = 14000.0;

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

    integer unknown_outputs = 0;
    integer edges = 0;
    logic   watching = 1'b0;

    always #(CLOCK_HALF_NS) clk = ~clk;

    // Count unknown outputs at both clock edges
    always @(clk) begin
        if (watching) begin
            edges++;
            // Reduce with XOR, because Icarus's $isunknown reads a concatenation as unknown
            if (^{ready, model.bias_en, model.ldo_en, model.bypass, model.sequencer.ready} === 1'bx) begin
                unknown_outputs++;
                if (unknown_outputs <= 10)
                    $display("unknown output at %.4f us: READY %b, BIAS_EN %b, LDO_EN %b, BYPASS %b",
                        $realtime * 1.0e-3, ready, model.bias_en, model.ldo_en, model.bypass);
            end
            if (vout != vout) begin
                unknown_outputs++;
                if (unknown_outputs <= 10) $display("VOUT is NaN at %.4f us", $realtime * 1.0e-3);
            end
        end
    end

    // Drop EN with the clock running, then raise it
    // EN is unknown only until 1 ns, before the first clock edge. Left unknown longer, it lets X edges
    // through the clock gate, and the flops settle to known values without any reset.
    initial begin
        $display("EN unknown, every flop unknown");
        #(EN_LOW_NS);
        $display("before reset READY %b, BIAS_EN %b, LDO_EN %b, BYPASS %b", ready, model.bias_en, model.ldo_en,
            model.bypass);
        $display("EN low at %.4f us", $realtime * 1.0e-3);
        en = 1'b0;
        watching = 1'b1;
        repeat (LOW_CYCLES) @(posedge clk);
        #(CLOCK_HALF_NS / 2.0);
        $display("EN high at %.4f us", $realtime * 1.0e-3);
        en = 1'b1;
        #(RUN_NS);
        if (ready !== 1'b1) $display("note: READY did not rise within %.1f us", RUN_NS * 1.0e-3);
        $display("checked %0d clock edges", edges);
        $display("unknown_outputs = %0d", unknown_outputs);
        $finish;
    end

endmodule
