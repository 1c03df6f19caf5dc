// Packet measurement cases

`timescale 1ns / 1ps

module packet_measure_tb;

    localparam real STEP_US = 0.01;
    localparam real EN_RISE_US = 2.0;
    localparam real READY_US = 13.0;
    localparam real EN_FALL_US = 370.0;
    localparam real END_US = 373.02;
    localparam real PI = 3.141592653589793;

    tildo_packet_measure measure ();

    string name = "";
    real   end_us = END_US;
    logic  mark_ready = 1'b1;

    function automatic real sine(input real amplitude, input real frequency_hz, input real time_us);
        return amplitude * $sin(2.0 * PI * frequency_hz * time_us * 1.0e-6);
    endfunction

    // Rise from 3 to 5 us, hold 1.2 V, discharge with 0.4 us after EN falls
    function automatic real base(input real time_us);
        if (time_us < 3.0) return 0.0;
        if (time_us < 5.0) return 1.2 * (time_us - 3.0) / 2.0;
        if (time_us < EN_FALL_US) return 1.2;
        return 1.2 * $exp(-(time_us - EN_FALL_US) / 0.4);
    endfunction

    typedef enum int {BIG_FIRST, SMALL_FIRST, IN_BAND, OUT_OF_BAND, NO_READY, SHORT_RECORD} case_t;
    case_t kind;

    function automatic real output_at(input real time_us);
        real value;
        value = base(time_us);
        if (kind == BIG_FIRST) begin
            if (time_us >= 6.005 && time_us < 6.505) value = 1.5;
            if (time_us >= 7.005 && time_us < 7.205) value = 1.17;
        end
        if (kind == SMALL_FIRST) begin
            if (time_us >= 6.005 && time_us < 6.505) value = 1.17;
            if (time_us >= 7.005 && time_us < 7.205) value = 1.5;
        end
        if (time_us >= 5.0 && time_us < EN_FALL_US) begin
            if (kind == IN_BAND) value += sine(1.0e-3, 100.0e3, time_us);
            if (kind == OUT_OF_BAND) value += sine(1.0e-3, 2.0e3, time_us) + sine(1.0e-3, 3.0e6, time_us);
        end
        return value;
    endfunction

    initial begin
        real time_us;
        if (!$value$plusargs("case=%s", name)) $fatal(1, "give +case=NAME");
        $display("case %s", name);
        if (name == "big_first") kind = BIG_FIRST;
        else if (name == "small_first") kind = SMALL_FIRST;
        else if (name == "in_band") kind = IN_BAND;
        else if (name == "out_of_band") kind = OUT_OF_BAND;
        else if (name == "no_ready") kind = NO_READY;
        else if (name == "short_record") kind = SHORT_RECORD;
        else $fatal(1, "no case %s", name);
        mark_ready = kind != NO_READY;
        end_us = kind == SHORT_RECORD ? EN_FALL_US + 1.0 : END_US;

        // Feed the samples and the edges in time order
        for (int index = 0; index * STEP_US <= end_us; index++) begin
            time_us = index * STEP_US;
            if (time_us >= EN_RISE_US && time_us - STEP_US < EN_RISE_US) measure.enable_rose(EN_RISE_US);
            if (mark_ready && time_us >= READY_US && time_us - STEP_US < READY_US) measure.ready_rose(READY_US);
            if (time_us >= EN_FALL_US && time_us - STEP_US < EN_FALL_US) measure.enable_fell(EN_FALL_US);
            measure.record(time_us, output_at(time_us));
        end
        measure.report(3.0);
        $finish;
    end

endmodule
