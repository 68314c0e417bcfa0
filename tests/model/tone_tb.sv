// One tone through laclna at a list of levels, printing the steady ratio of output to input

`timescale 1ns / 1fs

module tone_tb;

    localparam real SAMPLE_S = 0.1e-9;
    localparam real PI = 3.141592653589793;

    real rfin_i = 0.0, rfin_q = 0.0, rfout_i, rfout_q;
    logic gain_hi;
    logic en = 1'b1;

    laclna #(.SAMPLE_S(SAMPLE_S), .NOISE(0)) dut (.*);

    real offset_hz, first_dbm, step_db;
    integer level, points, settle, measure;

    // input of sample n, which the model takes at n*SAMPLE_S
    function automatic real phase(input integer n);
        return 2.0 * PI * offset_hz * n * SAMPLE_S;
    endfunction

    initial begin
        integer n;
        real pin_dbm, amplitude, in_i, in_q, out_i, out_q, power, ratio_i, ratio_q;
        real sum_i, sum_q, last_i, last_q, spread;

        if (!$value$plusargs("offset_hz=%f", offset_hz) || !$value$plusargs("first_dbm=%f", first_dbm)
            || !$value$plusargs("step_db=%f", step_db) || !$value$plusargs("points=%d", points)
            || !$value$plusargs("gain_hi=%d", level) || !$value$plusargs("settle=%d", settle)
            || !$value$plusargs("measure=%d", measure))
            $fatal(1, "tone_tb: needs +offset_hz +first_dbm +step_db +points +gain_hi +settle +measure");

        gain_hi = level[0];
        n = 1;
        #(SAMPLE_S / 2.0 * 1s);
        for (int point = 0; point < points; point++) begin
            pin_dbm = first_dbm + point * step_db;
            amplitude = $sqrt(2.0 * 50.0 * 10.0 ** ((pin_dbm - 30.0) / 10.0));
            sum_i = 0.0;
            sum_q = 0.0;
            spread = 0.0;
            for (int count = 0; count < settle + measure; count++) begin
                // drive sample n half a sample ahead, read it back half a sample after
                in_i = amplitude * $cos(phase(n));
                in_q = amplitude * $sin(phase(n));
                rfin_i = in_i;
                rfin_q = in_q;
                #(SAMPLE_S * 1s);
                out_i = rfout_i;
                out_q = rfout_q;
                n++;

                power = in_i ** 2 + in_q ** 2;
                ratio_i = (out_i * in_i + out_q * in_q) / power;
                ratio_q = (out_q * in_i - out_i * in_q) / power;
                if (count >= settle) begin
                    sum_i += ratio_i;
                    sum_q += ratio_q;
                    if (count > settle && $sqrt((ratio_i - last_i) ** 2 + (ratio_q - last_q) ** 2) > spread)
                        spread = $sqrt((ratio_i - last_i) ** 2 + (ratio_q - last_q) ** 2);
                end
                last_i = ratio_i;
                last_q = ratio_q;
            end
            ratio_i = sum_i / measure;
            ratio_q = sum_q / measure;
            $display("point %.9f %.12e %.12e %.3e", pin_dbm, ratio_i, ratio_q,
                     spread / $sqrt(ratio_i ** 2 + ratio_q ** 2));
        end
        $finish;
    end

endmodule
