// Tildo model over one packet

`timescale 1ns / 1ps

module tildo_packet_measure;

    localparam int MAX_SAMPLES = 1 << 18;
    localparam real BAND_LOW_HZ = 10.0e3;
    localparam real BAND_HIGH_HZ = 1.0e6;
    localparam int MIN_NOISE_SAMPLES = 1024;
    localparam real PI = 3.141592653589793;

    real    times_us [0:MAX_SAMPLES-1];
    real    volts    [0:MAX_SAMPLES-1];
    real    real_part[0:MAX_SAMPLES-1];
    real    imag_part[0:MAX_SAMPLES-1];
    integer count = 0;
    real    en_rise_us = -1.0;
    real    en_fall_us = -1.0;
    real    ready_rise_us = -1.0;
    logic   failed = 1'b0;
    integer wake_file = 0;
    integer en_level = 0;
    integer ready_level = 0;

    // Record the output and the edges
    //
    // From EN's rise to its fall every sample also goes to the wake-up file, from which scripts/logic.py
    // takes t_wake_us. Each edge adds a row at its own time with the new level, so that the edges in the
    // file are exact.
    task automatic record(input real time_us, input real value);
        if (count >= MAX_SAMPLES) begin
            fail("more samples than the record holds");
            return;
        end
        times_us[count] = time_us;
        volts[count] = value;
        count = count + 1;
        write_row(time_us);
    endtask

    task automatic write_row(input real time_us);
        if (wake_file != 0)
            $fwrite(wake_file, "%.9e %.9e %0d %0d\n", time_us * 1.0e-6, count > 0 ? volts[count - 1] : 0.0,
                    en_level, ready_level);
    endtask

    task automatic enable_rose(input real time_us);
        string path;
        if (en_rise_us >= 0.0) return;
        en_rise_us = time_us;
        en_level = 1;
        if (!$value$plusargs("wake_file=%s", path)) path = "tildo_packet_wake.dat";
        wake_file = $fopen(path, "w");
        if (wake_file == 0) begin
            fail({"cannot write ", path});
            return;
        end
        $fwrite(wake_file, "time vout en ready\n");
        write_row(time_us);
    endtask

    task automatic enable_fell(input real time_us);
        if (en_rise_us < 0.0 || en_fall_us >= 0.0) return;
        en_fall_us = time_us;
        en_level = 0;
        write_row(time_us);
        if (wake_file != 0) $fclose(wake_file);
        wake_file = 0;
    endtask

    task automatic ready_rose(input real time_us);
        if (en_rise_us < 0.0 || en_fall_us >= 0.0 || ready_rise_us >= 0.0) return;
        ready_rise_us = time_us;
        ready_level = 1;
        write_row(time_us);
    endtask

    task automatic fail(input string reason);
        $display("error: %s", reason);
        failed = 1'b1;
    endtask

    // Mean of the samples from start to stop, stop excluded
    task automatic window_mean(input real start_us, input real stop_us, output real mean, output integer used);
        real total;
        total = 0.0;
        used = 0;
        for (int index = 0; index < count; index++) begin
            if (times_us[index] >= start_us && times_us[index] < stop_us) begin
                total += volts[index];
                used++;
            end
        end
        mean = used > 0 ? total / used : 0.0;
    endtask

    // Output at a time, interpolated between samples
    task automatic value_at(input real time_us, output real value, output logic found);
        found = 1'b0;
        value = 0.0;
        for (int index = 0; index + 1 < count && !found; index++) begin
            if (times_us[index] <= time_us && times_us[index + 1] >= time_us) begin
                found = 1'b1;
                value = volts[index] + (volts[index + 1] - volts[index]) * (time_us - times_us[index])
                    / (times_us[index + 1] - times_us[index]);
            end
        end
    endtask

    // Radix-2 FFT in place on real_part and imag_part
    task automatic fft(input integer size);
        integer swap;
        integer bit_value;
        real angle;
        real twiddle_re;
        real twiddle_im;
        real product_re;
        real product_im;

        // Reorder by bit reversal
        swap = 0;
        for (int index = 0; index < size - 1; index++) begin
            if (index < swap) begin
                product_re = real_part[index];
                real_part[index] = real_part[swap];
                real_part[swap] = product_re;
                product_im = imag_part[index];
                imag_part[index] = imag_part[swap];
                imag_part[swap] = product_im;
            end
            bit_value = size >> 1;
            while (swap & bit_value) begin
                swap ^= bit_value;
                bit_value >>= 1;
            end
            swap |= bit_value;
        end

        // Combine butterflies stage by stage
        for (int span = 1; span < size; span <<= 1) begin
            for (int offset = 0; offset < span; offset++) begin
                angle = -PI * offset / span;
                twiddle_re = $cos(angle);
                twiddle_im = $sin(angle);
                for (int first = offset; first < size; first += 2 * span) begin
                    product_re = twiddle_re * real_part[first + span] - twiddle_im * imag_part[first + span];
                    product_im = twiddle_re * imag_part[first + span] + twiddle_im * real_part[first + span];
                    real_part[first + span] = real_part[first] - product_re;
                    imag_part[first + span] = imag_part[first] - product_im;
                    real_part[first] += product_re;
                    imag_part[first] += product_im;
                end
            end
        end
    endtask

    // Rms from 10 kHz to 1 MHz over the last power-of-two record before EN falls
    //
    // The mean is removed and a Hann window applied, and the bin powers are scaled by the window's own
    // mean square, so that a sine and white noise both read their true rms in the band.
    task automatic band_rms(input integer first, input integer last, output real rms, output logic valid);
        integer size;
        integer start;
        real mean;
        real weight;
        real weight_square;
        real power;
        real period_us;
        real record_s;
        integer low_bin;
        integer high_bin;

        valid = 1'b0;
        rms = 0.0;
        size = 1;
        while (2 * size <= last - first + 1) size *= 2;
        if (size < MIN_NOISE_SAMPLES) return;
        start = last - size + 1;

        // Require a uniform grid
        period_us = (times_us[last] - times_us[start]) / (size - 1);
        for (int index = start; index < last; index++) begin
            if (times_us[index + 1] - times_us[index] - period_us > 1.0e-6 * period_us
                || times_us[index + 1] - times_us[index] - period_us < -1.0e-6 * period_us) return;
        end
        record_s = size * period_us * 1.0e-6;
        low_bin = $rtoi($ceil(BAND_LOW_HZ * record_s - 1.0e-9));
        high_bin = $rtoi($floor(BAND_HIGH_HZ * record_s + 1.0e-9));
        if (low_bin < 1 || high_bin >= size / 2) return;

        // Remove the mean and apply the window
        mean = 0.0;
        for (int index = 0; index < size; index++) mean += volts[start + index];
        mean /= size;
        weight_square = 0.0;
        for (int index = 0; index < size; index++) begin
            weight = 0.5 - 0.5 * $cos(2.0 * PI * index / size);
            real_part[index] = (volts[start + index] - mean) * weight;
            imag_part[index] = 0.0;
            weight_square += weight * weight;
        end

        // Sum the band, both halves of the spectrum
        fft(size);
        power = 0.0;
        for (int bin = low_bin; bin <= high_bin; bin++)
            power += 2.0 * (real_part[bin] * real_part[bin] + imag_part[bin] * imag_part[bin]);
        valid = 1'b1;
        rms = $sqrt(power / (size * weight_square));
    endtask

    // Print every figure, or only the reasons when one cannot be measured
    task automatic report(input real off_delay_us);
        real mean_v;
        real noise_v;
        real off_v;
        integer used;
        integer first;
        integer last;
        logic found;
        logic valid;

        if (en_rise_us < 0.0) fail("EN never rose");
        if (en_fall_us < 0.0) fail("EN never fell after it rose");
        if (ready_rise_us < 0.0) fail("READY never rose while EN was high");
        if (failed) $fatal(1, "the packet gave no figures");

        // Level
        window_mean(ready_rise_us, en_fall_us, mean_v, used);
        if (used == 0) fail("no samples between READY and EN falling");

        // Noise in the band
        first = 0;
        while (first < count && times_us[first] < ready_rise_us) first++;
        last = first;
        while (last + 1 < count && times_us[last + 1] < en_fall_us) last++;
        band_rms(first, last, noise_v, valid);
        if (!valid) fail("too few samples on a uniform grid between READY and EN falling for the noise band");

        // Output after discharge
        value_at(en_fall_us + off_delay_us, off_v, found);
        if (!found) fail("the record ends before the output was to be read after EN fell");

        if (failed) $fatal(1, "the packet gave no figures");
        $display("vout_v = %.6g", mean_v);
        $display("vn_uvrms = %.6g", noise_v * 1.0e6);
        $display("t_ready_us = %.6g", ready_rise_us - en_rise_us);
        $display("vout_off_v = %.6g", off_v);
    endtask

endmodule

module tildo_packet;

    // Packet timing
    localparam real CLOCK_HALF_NS = 31.25;
    localparam real EN_RISE_NS = 2015.0;
    localparam real PACKET_US = 368.0;
    localparam real OFF_DELAY_US = 3.0;

    real  vin = 1.8;
    real  vss = 0.0;
    real  vref = 0.0;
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

    tildo_packet_measure measure ();

    always #(CLOCK_HALF_NS) clk = ~clk;

    always @(posedge en) measure.enable_rose($realtime * 1.0e-3);
    always @(negedge en) measure.enable_fell($realtime * 1.0e-3);
    always @(posedge ready) begin
        $display("READY rises at %.3f us", $realtime * 1.0e-3);
        measure.ready_rose($realtime * 1.0e-3);
    end

    // Sample at every step of the model
    always @(model.stepped) measure.record($realtime * 1.0e-3, vout);

    // Run the packet
    // EN is driven low after time zero, so that its fall from X resets the sequencer's flops. The
    // reference steps up with EN, as in the transistor benches, so C_f starts empty.
    initial begin
        #1;
        en = 1'b0;
        #(EN_RISE_NS - 1.0);
        $display("EN rises at %.3f us", $realtime * 1.0e-3);
        en = 1'b1;
        vref = 0.6;
        #(PACKET_US * 1.0e3);
        $display("EN falls at %.3f us", $realtime * 1.0e-3);
        en = 1'b0;
        #(OFF_DELAY_US * 1.0e3 + 2.0 * model.step_ns);
        measure.report(OFF_DELAY_US);
        $finish;
    end

endmodule
