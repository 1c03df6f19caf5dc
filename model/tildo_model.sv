// Tildo real-number model

`timescale 1ns / 1ps

module tildo_model (
    input  real  vin,
    input  real  vss,
    input  real  vref,
    input  logic en,
    input  logic clk,
    output real  vout,
    output logic ready
);

    // Parameters, typical at tt and 450 uA: the model bench's block runs at tt (Real-number
    // model and logic testbenches, Parameters), and R_f C_f for the filter
    real    step_ns          = 10.0;
    real    vout_v           = 1.199;
    real    t_bias_us        = 0.104;
    real    tau_bypass_us    = 0.242;
    real    tau_filter_us    = 160.0;
    real    t_rise_us        = 1.667;
    real    tau_settle_us    = 0.744;
    real    tau_discharge_us = 0.0717;
    real    vn_uvrms         = 46.7;
    real    f_noise_hz       = 119.0e3;
    integer seed             = 1;

    localparam real VREF_NOMINAL = 0.6;
    localparam real RISE_FRACTION = 0.9;
    localparam real BAND_LOW_HZ = 10.0e3;
    localparam real BAND_HIGH_HZ = 1.0e6;
    localparam real PI = 3.141592653589793;

    // Sequencer RTL
    logic bias_en;
    logic ldo_en;
    logic bypass;

    tildo_seq sequencer (
        .clk    (clk),
        .en     (en),
        .bias_en(bias_en),
        .ldo_en (ldo_en),
        .bypass (bypass),
        .ready  (ready)
    );

    // Model state, voltages referred to VSS
    real vref_f = 0.0;
    real v_loop = 0.0;
    real noise = 0.0;
    real target;
    real bias_on_ns = 0.0;
    real ldo_on_ns = 0.0;
    real ldo_off_ns = 0.0;
    real last_ns = 0.0;
    logic loop_on = 1'b0;
    event stepped;

    initial vout = 0.0;

    // Read one parameter from the command line
    task automatic read_real(input string name, inout real value);
        string text;
        string rest;
        if ($value$plusargs({name, "=%s"}, text)) begin
            if ($sscanf(text, "%f%s", value, rest) != 1)
                $fatal(1, "tildo_model: +%s=%s is not a number", name, text);
        end
    endtask

    // Stop on a parameter that would give no output or a NaN
    task automatic check_parameters;
        if (step_ns <= 0.0 || step_ns > 100.0)
            $fatal(1, "tildo_model: step_ns must lie above 0 and at most 100 ns, to keep 1 MHz below Nyquist");
        if (t_bias_us < 0.0 || t_rise_us < 0.0 || vn_uvrms < 0.0 || vout_v < 0.0)
            $fatal(1, "tildo_model: t_bias_us, t_rise_us, vn_uvrms and vout_v must not be negative");
        if (tau_bypass_us <= 0.0 || tau_filter_us <= 0.0 || tau_settle_us <= 0.0 || tau_discharge_us <= 0.0)
            $fatal(1, "tildo_model: every time constant must be positive");
        if (f_noise_hz <= 0.0)
            $fatal(1, "tildo_model: f_noise_hz must be positive");
    endtask

    initial begin
        read_real("step_ns", step_ns);
        read_real("vout_v", vout_v);
        read_real("t_bias_us", t_bias_us);
        read_real("tau_bypass_us", tau_bypass_us);
        read_real("tau_filter_us", tau_filter_us);
        read_real("t_rise_us", t_rise_us);
        read_real("tau_settle_us", tau_settle_us);
        read_real("tau_discharge_us", tau_discharge_us);
        read_real("vn_uvrms", vn_uvrms);
        read_real("f_noise_hz", f_noise_hz);
        void'($value$plusargs("seed=%d", seed));
        check_parameters();

        // Step on a fixed grid
        forever begin
            #(step_ns);
            step_model();
        end
    end

    // Mark the rises of the enables
    always @(posedge bias_en) bias_on_ns = $realtime;
    always @(posedge ldo_en) ldo_on_ns = $realtime;
    always @(negedge ldo_en) ldo_off_ns = $realtime;

    // Equations, one step of dt at a time
    //
    // Filter     vref_f approaches VREF with tau_bypass_us while BYPASS is high, else tau_filter_us.
    // Target     vout_v * vref_f / 0.6, never above VIN.
    // Loop on    LDO_EN high and the bias up, from t_on = max(LDO_EN rise, BIAS_EN rise + t_bias_us).
    // Rise       Linear from the value at t_on to 0.9 target at t_on + t_rise_us. A start at or above
    //            0.9 target skips the ramp.
    // Settling   v = target + (v - target) * exp(-dt / tau_settle_us), after the ramp and for good.
    // Off        While LDO_EN is low, v = v * exp(-dt / tau_discharge_us). With LDO_EN high and the
    //            bias down, v holds.
    // Noise      n = a n + (1 - a) g w with w a unit normal draw a step and a = exp(-2 pi f_noise_hz dt).
    //            For g = 1 the band power of n from f1 = 10 kHz to f2 = 1 MHz is
    //                P = 2 (1 - a) / (pi (1 + a)) [atan((1 + a) / (1 - a) tan(pi f dt))] from f1 to f2,
    //            exact for the sampled filter, so g = vn_uvrms / sqrt(P). n is added while the loop is on.
    function automatic real band_power(input real pole, input real dt_s);
        real ratio;
        ratio = (1.0 + pole) / (1.0 - pole);
        return 2.0 * (1.0 - pole) / (PI * (1.0 + pole))
            * ($atan(ratio * $tan(PI * BAND_HIGH_HZ * dt_s)) - $atan(ratio * $tan(PI * BAND_LOW_HZ * dt_s)));
    endfunction

    task automatic step_model;
        real now_ns;
        real dt_us;
        real start_ns;
        real from_ns;
        real ramp_end_ns;
        real until_ns;
        real pole;
        real gain;
        real draw;

        check_parameters();
        now_ns = $realtime;
        dt_us = (now_ns - last_ns) * 1.0e-3;

        // Filter the reference
        vref_f = (vref - vss) + (vref_f - (vref - vss))
            * $exp(-dt_us / (bypass === 1'b0 ? tau_filter_us : tau_bypass_us));
        target = vout_v * vref_f / VREF_NOMINAL;
        if (target > vin - vss) target = vin - vss;

        // Turn the loop on once the bias is up
        start_ns = ldo_on_ns > bias_on_ns + t_bias_us * 1.0e3 ? ldo_on_ns : bias_on_ns + t_bias_us * 1.0e3;
        loop_on = ldo_en === 1'b1 && bias_en === 1'b1 && now_ns >= start_ns;

        // Ramp, then settle
        if (loop_on) begin
            from_ns = last_ns > start_ns ? last_ns : start_ns;
            ramp_end_ns = start_ns + t_rise_us * 1.0e3;
            if (from_ns < ramp_end_ns && v_loop < RISE_FRACTION * target) begin
                until_ns = now_ns < ramp_end_ns ? now_ns : ramp_end_ns;
                v_loop = v_loop
                    + (RISE_FRACTION * target - v_loop) * (until_ns - from_ns) / (ramp_end_ns - from_ns);
                from_ns = until_ns;
            end
            v_loop = target + (v_loop - target) * $exp(-(now_ns - from_ns) * 1.0e-3 / tau_settle_us);
        end else if (ldo_en !== 1'b1) begin
            from_ns = last_ns > ldo_off_ns ? last_ns : ldo_off_ns;
            v_loop = v_loop * $exp(-(now_ns - from_ns) * 1.0e-3 / tau_discharge_us);
        end

        // Shape the noise
        pole = $exp(-2.0 * PI * f_noise_hz * dt_us * 1.0e-6);
        gain = vn_uvrms * 1.0e-6 / $sqrt(band_power(pole, dt_us * 1.0e-6));
        draw = $dist_normal(seed, 0, 1000000) * 1.0e-6;
        noise = pole * noise + (1.0 - pole) * gain * draw;

        vout = vss + v_loop + (loop_on ? noise : 0.0);
        last_ns = now_ns;
        -> stepped;
    endtask

endmodule
