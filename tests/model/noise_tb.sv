// laclna with no input, printing the power and mean of its output noise

`timescale 1ns / 1fs

module noise_tb #(
    parameter integer SEED = 1
);

    localparam real SAMPLE_S = 0.1e-9;

    real rfin_i = 0.0, rfin_q = 0.0, rfout_i, rfout_q;
    logic gain_hi;
    logic en = 1'b1;

    laclna #(.SAMPLE_S(SAMPLE_S), .SEED(SEED), .NOISE(1)) dut (.*);

    initial begin
        integer level, samples, shown;
        real power, mean_i, mean_q;

        if (!$value$plusargs("gain_hi=%d", level) || !$value$plusargs("samples=%d", samples)
            || !$value$plusargs("shown=%d", shown))
            $fatal(1, "noise_tb: needs +gain_hi +samples +shown");

        gain_hi = level[0];
        power = 0.0;
        mean_i = 0.0;
        mean_q = 0.0;
        #(SAMPLE_S / 2.0 * 1s);
        for (int n = 1; n <= samples; n++) begin
            #(SAMPLE_S * 1s);
            if (n <= shown)
                $display("sample %0d %.17e %.17e", n, rfout_i, rfout_q);
            power += rfout_i ** 2 + rfout_q ** 2;
            mean_i += rfout_i;
            mean_q += rfout_q;
        end
        $display("power %.17e", power / samples);
        $display("mean %.17e %.17e", mean_i / samples, mean_q / samples);
        $finish;
    end

endmodule
