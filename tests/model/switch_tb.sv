// A tone at the carrier through laclna while gain_hi toggles, printing every output sample

`timescale 1ns / 1fs

module switch_tb;

    localparam real SAMPLE_S = 0.1e-9;

    real rfin_i = 0.0, rfin_q = 0.0, rfout_i, rfout_q;
    logic gain_hi;
    logic en = 1'b1;

    laclna #(.SAMPLE_S(SAMPLE_S), .NOISE(0)) dut (.*);

    real amplitude, stop_ns;
    integer level, edges;

    initial begin
        if (!$value$plusargs("gain_hi=%d", level) || !$value$plusargs("amplitude=%f", amplitude)
            || !$value$plusargs("edges=%d", edges) || !$value$plusargs("stop_ns=%f", stop_ns))
            $fatal(1, "switch_tb: needs +gain_hi +amplitude +edges +stop_ns");
        gain_hi = level[0];
        rfin_i = amplitude;
    end

    // gain pin, toggled at +edge0_ns, +edge1_ns, ...
    initial begin
        real at_ns;
        #0;
        for (int k = 0; k < edges; k++) begin
            if (!$value$plusargs($sformatf("edge%0d_ns=%%f", k), at_ns))
                $fatal(1, "switch_tb: no +edge%0d_ns", k);
            #(at_ns - $realtime);
            gain_hi = !gain_hi;
        end
    end

    // outputs, half a sample after each sample
    initial begin
        #(SAMPLE_S / 2.0 * 1s);
        for (int n = 1; n * SAMPLE_S * 1s <= stop_ns; n++) begin
            #(SAMPLE_S * 1s);
            $display("sample %0d %.12e %.12e", n, rfout_i, rfout_q);
        end
        $finish;
    end

endmodule
