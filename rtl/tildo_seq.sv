// Tildo power-up sequencer

module tildo_seq #(
    parameter int unsigned BIAS_CYCLES    = 16,
    parameter int unsigned SETTLE_CYCLES  = 144,
    parameter int unsigned RELEASE_CYCLES = 16
) (
    input  logic clk,
    input  logic en,
    output logic bias_en,
    output logic ldo_en,
    output logic bypass,
    output logic ready
);

    // Each step changes one bit, and the three unused codes decode to OFF.
    typedef enum logic [2:0] {
        OFF     = 3'b000,
        BIAS    = 3'b001,
        SETTLE  = 3'b011,
        RELEASE = 3'b111,
        READY   = 3'b110
    } state_t;

    logic       gated_clk;
    logic       sync_first;
    logic       run_n;
    state_t     state;
    state_t     state_next;
    logic [7:0] count;
    logic       last_cycle;

    // Stop the clock while EN is low and once READY is set.
    // EN reaches the latch of the gate cell directly, so a late EN edge can give one
    // short clock pulse, which only the synchroniser sees.
    sky130_fd_sc_hd__dlclkp_1 clock_gate (
        .CLK (clk),
        .GATE(en & ~ready),
        .GCLK(gated_clk)
    );

    // Synchronise the release of reset
    always_ff @(posedge gated_clk or negedge en) begin
        if (!en) begin
            sync_first <= 1'b0;
            run_n      <= 1'b0;
        end else begin
            sync_first <= 1'b1;
            run_n      <= sync_first;
        end
    end

    // Count the cycles of each step
    always_comb begin
        case (state)
            BIAS:    last_cycle = count == 8'(BIAS_CYCLES - 1);
            SETTLE:  last_cycle = count == 8'(SETTLE_CYCLES - 1);
            RELEASE: last_cycle = count == 8'(RELEASE_CYCLES - 1);
            default: last_cycle = 1'b0;
        endcase
    end

    // Step through the sequence
    always_comb begin
        state_next = state;
        case (state)
            OFF:     state_next = BIAS;
            BIAS:    if (last_cycle) state_next = SETTLE;
            SETTLE:  if (last_cycle) state_next = RELEASE;
            RELEASE: if (last_cycle) state_next = READY;
            READY:   state_next = READY;
            default: state_next = OFF;
        endcase
    end

    always_ff @(posedge gated_clk or negedge run_n) begin
        if (!run_n) begin
            state <= OFF;
            count <= '0;
        end else begin
            state <= state_next;
            count <= (state_next == state) ? count + 8'd1 : 8'd0;
        end
    end

    // Register the outputs from the next state, so that none of them glitches
    always_ff @(posedge gated_clk or negedge run_n) begin
        if (!run_n) begin
            bias_en <= 1'b0;
            ldo_en  <= 1'b0;
            bypass  <= 1'b1;
            ready   <= 1'b0;
        end else begin
            bias_en <= state_next != OFF;
            ldo_en  <= state_next == SETTLE || state_next == RELEASE || state_next == READY;
            bypass  <= state_next == OFF || state_next == BIAS || state_next == SETTLE;
            ready   <= state_next == READY;
        end
    end

endmodule
