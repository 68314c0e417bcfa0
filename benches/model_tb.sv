// Plays the model bench's stimulus list through the laclna model and writes the
// gains it measures. Steady tones run on one instance, and the gain-pin sequence
// of the transistor transient runs from time zero on another. Every steady
// measurement checks that the output has settled, and every figure that it is
// finite, so a run that ends without an error holds only settled readings.

`timescale 1ns / 1fs

module model_tb #(
    parameter real CARRIER_HZ = 2.44e9
);

    localparam real SAMPLE_S = 0.1e-9;
    localparam real PI = 3.141592653589793;
    localparam int MOST = 1024;

    // stimulus
    string kind [0:MOST-1];
    string mode [0:MOST-1];
    real first [0:MOST-1], second [0:MOST-1], third [0:MOST-1];
    int count = 0;
    real fall_s = -1.0, rise_s = -1.0, end_s = -1.0, sequence_dbm = 0.0;
    int results;

    function automatic real dbm_to_volts(input real dbm);
        return $sqrt(2.0 * 50.0 * 10.0 ** ((dbm - 30.0) / 10.0));
    endfunction

    function automatic bit finite(input real value);
        return value == value && value - value == 0.0;
    endfunction

    // read stimulus

    task automatic read_stimulus(input string path);
        int file, fields, line;
        string word, name;
        real a, b, c;
        file = $fopen(path, "r");
        if (file == 0)
            $fatal(1, "model_tb: cannot read %s", path);
        line = 0;
        while (!$feof(file)) begin
            fields = $fscanf(file, "%s", word);
            if (fields != 1)
                break;
            line++;
            if (word == "band" || word == "compression") begin
                fields = $fscanf(file, "%s %f\n", name, a);
                if (fields != 2)
                    $fatal(1, "model_tb: %s item %0d is garbled", path, line);
                b = 0.0;
                c = 0.0;
            end else if (word == "sweep") begin
                fields = $fscanf(file, "%s %f %f %f\n", name, a, b, c);
                if (fields != 4 || c <= 0.0 || b < a)
                    $fatal(1, "model_tb: %s item %0d is garbled", path, line);
            end else if (word == "twotone") begin
                fields = $fscanf(file, "%s %f %f\n", name, a, b);
                if (fields != 3 || b <= 0.0)
                    $fatal(1, "model_tb: %s item %0d is garbled", path, line);
                c = 0.0;
            end else if (word == "window") begin
                fields = $fscanf(file, "%s %f %f\n", name, a, b);
                if (fields != 3 || b <= a)
                    $fatal(1, "model_tb: %s item %0d is garbled", path, line);
                c = 0.0;
            end else if (word == "sequence") begin
                fields = $fscanf(file, "%f %f %f %f\n", sequence_dbm, fall_s, rise_s, end_s);
                if (fields != 4 || !(fall_s > 0.0 && rise_s > fall_s && end_s > rise_s))
                    $fatal(1, "model_tb: %s item %0d is garbled", path, line);
                continue;
            end else begin
                $fatal(1, "model_tb: %s item %0d has an unknown kind '%s'", path, line, word);
            end
            if (name != "hg" && name != "lg" && word != "window")
                $fatal(1, "model_tb: %s item %0d names no mode", path, line);
            if (count == MOST)
                $fatal(1, "model_tb: %s holds more than %0d items", path, MOST);
            kind[count] = word;
            mode[count] = name;
            first[count] = a;
            second[count] = b;
            third[count] = c;
            count++;
        end
        $fclose(file);
        if (count == 0)
            $fatal(1, "model_tb: %s holds no items", path);
    endtask

    // steady tones

    real steady_i = 0.0, steady_q = 0.0, steady_out_i, steady_out_q;
    logic steady_gain_hi = 1'b1;

    laclna #(.CARRIER_HZ(CARRIER_HZ), .SAMPLE_S(SAMPLE_S), .NOISE(0)) steady (
        .rfin_i(steady_i), .rfin_q(steady_q), .gain_hi(steady_gain_hi), .en(1'b1),
        .rfout_i(steady_out_i), .rfout_q(steady_out_q));

    // Inputs change half a sample away from the model's own sampling instants.
    task automatic tone(input real offset_hz, input real amplitude, input real seconds,
                        output real sum_re, output real sum_im, output real power,
                        output real least, output real most);
        real phase, x_i, x_q, ratio;
        int samples;
        samples = $rtoi(seconds / SAMPLE_S + 0.5);
        sum_re = 0.0;
        sum_im = 0.0;
        power = 0.0;
        least = 1e300;
        most = 0.0;
        for (int n = 0; n < samples; n++) begin
            phase = 2.0 * PI * offset_hz * ($realtime / 1s);
            x_i = amplitude * $cos(phase);
            x_q = amplitude * $sin(phase);
            steady_i = x_i;
            steady_q = x_q;
            #(SAMPLE_S * 1s);
            // y times the conjugate of the input that produced it
            sum_re += steady_out_i * x_i + steady_out_q * x_q;
            sum_im += steady_out_q * x_i - steady_out_i * x_q;
            power += x_i ** 2 + x_q ** 2;
            ratio = $sqrt((steady_out_i ** 2 + steady_out_q ** 2) / (x_i ** 2 + x_q ** 2));
            if (ratio < least) least = ratio;
            if (ratio > most) most = ratio;
        end
    endtask

    task automatic measure(input string name, input real offset_hz, input real dbm,
                           output real gain_db, output real phase_deg);
        real sum_re, sum_im, power, least, most, amplitude;
        logic wanted;
        wanted = name == "hg";
        amplitude = dbm_to_volts(dbm);
        if (steady_gain_hi !== wanted) begin
            steady_gain_hi = wanted;
            tone(offset_hz, amplitude, 200e-9, sum_re, sum_im, power, least, most);
        end
        tone(offset_hz, amplitude, 10e-9, sum_re, sum_im, power, least, most);
        tone(offset_hz, amplitude, 5e-9, sum_re, sum_im, power, least, most);
        if (least <= 0.0 || 20.0 * $log10(most / least) > 0.01)
            $fatal(1, "model_tb: %s at %g Hz, %g dBm has not settled (%g to %g)", name, offset_hz, dbm, least, most);
        gain_db = 10.0 * $log10((sum_re ** 2 + sum_im ** 2) / power ** 2);
        phase_deg = $atan2(sum_im, sum_re) * 180.0 / PI;
        if (!finite(gain_db) || !finite(phase_deg))
            $fatal(1, "model_tb: %s at %g Hz, %g dBm gives no finite gain", name, offset_hz, dbm);
    endtask

    // Two tones spacing apart about the carrier; the third-order products fall
    // at 1.5 spacings, and the window holds whole periods of all four
    task automatic two_tones(input string name, input real dbm, input real spacing_hz,
                             output real im3_low, output real low, output real high, output real im3_high);
        real offsets [0:3], sum_re [0:3], sum_im [0:3];
        real amplitude, x_i, now_s, phase;
        int samples, settle;
        logic wanted;
        offsets[0] = -1.5 * spacing_hz;
        offsets[1] = -0.5 * spacing_hz;
        offsets[2] = 0.5 * spacing_hz;
        offsets[3] = 1.5 * spacing_hz;
        wanted = name == "hg";
        steady_gain_hi = wanted;
        amplitude = dbm_to_volts(dbm);
        settle = $rtoi(100e-9 / SAMPLE_S + 0.5);
        samples = $rtoi(2.0 / spacing_hz / SAMPLE_S + 0.5);
        for (int k = 0; k < 4; k++) begin
            sum_re[k] = 0.0;
            sum_im[k] = 0.0;
        end
        for (int n = 0; n < settle + samples; n++) begin
            now_s = $realtime / 1s;
            x_i = 2.0 * amplitude * $cos(2.0 * PI * 0.5 * spacing_hz * now_s);
            steady_i = x_i;
            steady_q = 0.0;
            #(SAMPLE_S * 1s);
            if (n >= settle) begin
                for (int k = 0; k < 4; k++) begin
                    phase = -2.0 * PI * offsets[k] * now_s;
                    sum_re[k] += steady_out_i * $cos(phase) - steady_out_q * $sin(phase);
                    sum_im[k] += steady_out_i * $sin(phase) + steady_out_q * $cos(phase);
                end
            end
        end
        im3_low = $sqrt(sum_re[0] ** 2 + sum_im[0] ** 2) / samples;
        low = $sqrt(sum_re[1] ** 2 + sum_im[1] ** 2) / samples;
        high = $sqrt(sum_re[2] ** 2 + sum_im[2] ** 2) / samples;
        im3_high = $sqrt(sum_re[3] ** 2 + sum_im[3] ** 2) / samples;
        if (!finite(im3_low) || !finite(low) || !finite(high) || !finite(im3_high))
            $fatal(1, "model_tb: two tones in %s at %g dBm give no finite output", name, dbm);
    endtask

    // gain-pin sequence from time zero

    real sequence_i = 0.0, sequence_q = 0.0, sequence_out_i, sequence_out_q;
    logic sequence_gain_hi = 1'b1;
    real window_re [0:MOST-1], window_im [0:MOST-1], window_power [0:MOST-1];

    laclna #(.CARRIER_HZ(CARRIER_HZ), .SAMPLE_S(SAMPLE_S), .NOISE(0)) sequenced (
        .rfin_i(sequence_i), .rfin_q(sequence_q), .gain_hi(sequence_gain_hi), .en(1'b1),
        .rfout_i(sequence_out_i), .rfout_q(sequence_out_q));

    task automatic run_sequence;
        real now_s, amplitude;
        amplitude = dbm_to_volts(sequence_dbm);
        for (int k = 0; k < count; k++) begin
            window_re[k] = 0.0;
            window_im[k] = 0.0;
            window_power[k] = 0.0;
        end
        sequence_i = amplitude;
        sequence_q = 0.0;
        #(SAMPLE_S * 0.5s);
        while ($realtime / 1s < end_s) begin
            now_s = $realtime / 1s;
            sequence_gain_hi = !(now_s >= fall_s && now_s < rise_s);
            #(SAMPLE_S * 1s);
            for (int k = 0; k < count; k++) begin
                if (kind[k] == "window" && now_s >= first[k] && now_s < second[k]) begin
                    window_re[k] += sequence_out_i * amplitude;
                    window_im[k] += sequence_out_q * amplitude;
                    window_power[k] += amplitude ** 2;
                end
            end
        end
    endtask

    // runs

    initial begin
        string stimulus_path, results_path;
        real gain_db, phase_deg, level;
        real im3_low, low, high, im3_high;
        bit has_window;
        if (!$value$plusargs("stimulus=%s", stimulus_path) || !$value$plusargs("results=%s", results_path))
            $fatal(1, "model_tb: +stimulus=FILE and +results=FILE are needed");
        read_stimulus(stimulus_path);
        results = $fopen(results_path, "w");
        if (results == 0)
            $fatal(1, "model_tb: cannot write %s", results_path);
        has_window = 0;
        for (int k = 0; k < count; k++)
            if (kind[k] == "window") has_window = 1;
        if (has_window && end_s < 0.0)
            $fatal(1, "model_tb: windows without a sequence");

        fork
            begin
                if (has_window) begin
                    run_sequence;
                    for (int k = 0; k < count; k++) begin
                        if (kind[k] == "window") begin
                            if (window_power[k] == 0.0)
                                $fatal(1, "model_tb: window %s holds no sample", mode[k]);
                            gain_db = 10.0 * $log10((window_re[k] ** 2 + window_im[k] ** 2) / window_power[k] ** 2);
                            if (!finite(gain_db))
                                $fatal(1, "model_tb: window %s gives no finite gain", mode[k]);
                            $fdisplay(results, "window %s %.6f", mode[k], gain_db);
                        end
                    end
                end
            end
            begin
                #(SAMPLE_S * 0.5s);
                for (int k = 0; k < count; k++) begin
                    if (kind[k] == "band") begin
                        measure(mode[k], first[k] - CARRIER_HZ, -40.0, gain_db, phase_deg);
                        $fdisplay(results, "band %s %.6e %.6f %.4f", mode[k], first[k], gain_db, phase_deg);
                    end else if (kind[k] == "compression") begin
                        measure(mode[k], 0.0, first[k], gain_db, phase_deg);
                        $fdisplay(results, "compression %s %.4f %.6f", mode[k], first[k], gain_db);
                    end else if (kind[k] == "twotone") begin
                        two_tones(mode[k], first[k], second[k], im3_low, low, high, im3_high);
                        $fdisplay(results, "twotone %s %.4f %.6e %.6e %.6e %.6e", mode[k], first[k],
                                  im3_low, low, high, im3_high);
                    end else if (kind[k] == "sweep") begin
                        for (level = first[k]; level <= second[k] + third[k] / 2; level += third[k]) begin
                            measure(mode[k], 0.0, level, gain_db, phase_deg);
                            $fdisplay(results, "sweep %s %.4f %.6f", mode[k], level, gain_db);
                        end
                    end
                end
            end
        join
        $fdisplay(results, "end");
        $fclose(results);
        $finish;
    end

endmodule
