// A tone at the carrier through two laclna, one with its noise on, while en is
// low and then after en rises at +rise_ns, printing every output sample of both

`timescale 1ns / 1fs

module wake_tb;

    localparam real SAMPLE_S = 0.1e-9;

    real rfin_i = 0.0, rfin_q = 0.0;
    real quiet_i, quiet_q, noisy_i, noisy_q;
    logic gain_hi = 1'b1;
    logic en = 1'b0;

    laclna #(.SAMPLE_S(SAMPLE_S), .NOISE(0)) quiet (
        .rfin_i(rfin_i), .rfin_q(rfin_q), .gain_hi(gain_hi), .en(en), .rfout_i(quiet_i), .rfout_q(quiet_q));
    laclna #(.SAMPLE_S(SAMPLE_S), .NOISE(1)) noisy (
        .rfin_i(rfin_i), .rfin_q(rfin_q), .gain_hi(gain_hi), .en(en), .rfout_i(noisy_i), .rfout_q(noisy_q));

    real amplitude, rise_ns, stop_ns;

    initial begin
        if (!$value$plusargs("amplitude=%f", amplitude) || !$value$plusargs("rise_ns=%f", rise_ns)
            || !$value$plusargs("stop_ns=%f", stop_ns))
            $fatal(1, "wake_tb: needs +amplitude +rise_ns +stop_ns");
        rfin_i = amplitude;
        #(rise_ns);
        en = 1'b1;
    end

    // outputs, half a sample after each sample
    initial begin
        #(SAMPLE_S / 2.0 * 1s);
        for (int n = 1; n * SAMPLE_S * 1s <= stop_ns; n++) begin
            #(SAMPLE_S * 1s);
            $display("sample %0d %.12e %.12e %.12e %.12e", n, quiet_i, quiet_q, noisy_i, noisy_q);
        end
        $finish;
    end

endmodule
