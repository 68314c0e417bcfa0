// Real-number model of laclna on the complex envelope around CARRIER_HZ, for chip
// simulation. Each gain mode has its own path of input noise, band shape (a constant
// and two one-pole resonances) and AM-AM compression, and both paths run on every
// sample. The output crossfades from one path to the other after an edge of gain_hi.
// While en is low the output is zero, with no noise; after en rises it returns
// after WAKE_DELAY_S with a one-pole settle of WAKE_TAU_S, as the bias wakes.

`timescale 1ns / 1fs

module laclna #(
    parameter real CARRIER_HZ = 2.44e9,
    parameter real SAMPLE_S = 0.1e-9,
    parameter integer SEED = 1,
    parameter bit NOISE = 1
) (
    input  real  rfin_i, rfin_q,
    input  logic gain_hi,
    input  logic en,
    output real  rfout_i, rfout_q
);

`include "laclna_params.svh"

    localparam real PI = 3.141592653589793;
    localparam real BOLTZMANN = 1.380649e-23;
    localparam real T0_KELVIN = 290.0;
    localparam int LOW = 0;
    localparam int HIGH = 1;

    // parameters by mode, LOW and HIGH
    real gain_db [0:1], phase_deg [0:1], nf_db [0:1];
    real iip3_dbm [0:1], isat_dbm [0:1], knee [0:1];
    real resonance_hz [0:1][0:1], resonance_q [0:1][0:1];

    // derived per mode
    real gain_i [0:1], gain_q [0:1], law_gain [0:1];
    real noise_sigma [0:1], ip3_volts [0:1], sat_volts [0:1];

    // resonance filters, y[n] = pole*y[n-1] + scale*(u[n] + u[n-1])
    bit  present [0:1][0:1];
    real pole_i [0:1][0:1], pole_q [0:1][0:1], scale_i [0:1][0:1], scale_q [0:1][0:1];
    real last_in_i [0:1][0:1], last_in_q [0:1][0:1], last_out_i [0:1][0:1], last_out_q [0:1][0:1];

    // mode switch
    real switch_s, hold_s, tau_s, weight_from, weight_to;
    logic level;

    // power-down
    real wake_s;
    bit enabled;

    // noise generator
    longint unsigned noise_state;

    // parameter checks

    function automatic bit finite(input real value);
        return value == value && value - value == 0.0;
    endfunction

    task automatic check_finite(input string name, input real value);
        if (!finite(value))
            $fatal(1, "laclna: %s = %g is not a finite number", name, value);
    endtask

    task automatic check_least(input string name, input real value, input real least);
        check_finite(name, value);
        if (value < least)
            $fatal(1, "laclna: %s = %g is below %g", name, value, least);
    endtask

    task automatic check_positive(input string name, input real value);
        check_finite(name, value);
        if (value <= 0.0)
            $fatal(1, "laclna: %s = %g must be above 0", name, value);
    endtask

    task automatic check_parameters;
        check_positive("CARRIER_HZ", CARRIER_HZ);
        check_positive("SAMPLE_S", SAMPLE_S);
        check_positive("LAW_HZ", LAW_HZ);

        check_finite("HG_GAIN_DB", HG_GAIN_DB);
        check_finite("HG_PHASE_DEG", HG_PHASE_DEG);
        check_positive("HG_F1_HZ", HG_F1_HZ);
        check_least("HG_Q1", HG_Q1, 0.0);
        check_positive("HG_F2_HZ", HG_F2_HZ);
        check_least("HG_Q2", HG_Q2, 0.0);
        check_least("HG_NF_DB", HG_NF_DB, 0.0);
        check_finite("HG_IIP3_DBM", HG_IIP3_DBM);
        check_finite("HG_ISAT_DBM", HG_ISAT_DBM);
        check_least("HG_KNEE", HG_KNEE, 1.0);

        check_finite("LG_GAIN_DB", LG_GAIN_DB);
        check_finite("LG_PHASE_DEG", LG_PHASE_DEG);
        check_positive("LG_F1_HZ", LG_F1_HZ);
        check_least("LG_Q1", LG_Q1, 0.0);
        check_positive("LG_F2_HZ", LG_F2_HZ);
        check_least("LG_Q2", LG_Q2, 0.0);
        check_least("LG_NF_DB", LG_NF_DB, 0.0);
        check_finite("LG_IIP3_DBM", LG_IIP3_DBM);
        check_finite("LG_ISAT_DBM", LG_ISAT_DBM);
        check_least("LG_KNEE", LG_KNEE, 1.0);

        check_least("TO_LG_DELAY_S", TO_LG_DELAY_S, 0.0);
        check_least("TO_LG_TAU_S", TO_LG_TAU_S, 0.0);
        check_least("TO_HG_DELAY_S", TO_HG_DELAY_S, 0.0);
        check_least("TO_HG_TAU_S", TO_HG_TAU_S, 0.0);

        check_least("WAKE_DELAY_S", WAKE_DELAY_S, 0.0);
        check_least("WAKE_TAU_S", WAKE_TAU_S, 0.0);
    endtask

    // setup

    function automatic real dbm_to_volts(input real dbm);
        return $sqrt(2.0 * 50.0 * 10.0 ** ((dbm - 30.0) / 10.0));
    endfunction

    task automatic load_modes;
        gain_db[HIGH] = HG_GAIN_DB;
        phase_deg[HIGH] = HG_PHASE_DEG;
        resonance_hz[HIGH][0] = HG_F1_HZ;
        resonance_q[HIGH][0] = HG_Q1;
        resonance_hz[HIGH][1] = HG_F2_HZ;
        resonance_q[HIGH][1] = HG_Q2;
        nf_db[HIGH] = HG_NF_DB;
        iip3_dbm[HIGH] = HG_IIP3_DBM;
        isat_dbm[HIGH] = HG_ISAT_DBM;
        knee[HIGH] = HG_KNEE;

        gain_db[LOW] = LG_GAIN_DB;
        phase_deg[LOW] = LG_PHASE_DEG;
        resonance_hz[LOW][0] = LG_F1_HZ;
        resonance_q[LOW][0] = LG_Q1;
        resonance_hz[LOW][1] = LG_F2_HZ;
        resonance_q[LOW][1] = LG_Q2;
        nf_db[LOW] = LG_NF_DB;
        iip3_dbm[LOW] = LG_IIP3_DBM;
        isat_dbm[LOW] = LG_ISAT_DBM;
        knee[LOW] = LG_KNEE;
    endtask

    // Each resonance is discretised by the bilinear transform, prewarped to its own
    // offset, so the sampled response is exact at the carrier and at the resonance.
    // Within 300 MHz at 0.1 ns the warp stays under 0.05 dB and 0.3 degrees for two
    // resonances of Q up to 8. We did not take the exact response to a linearly
    // interpolated input, which loses 0.052 dB at 300 MHz through two resonances.
    task automatic design_filter(input int mode, input int k);
        real f, q, half_width, offset, warp, k_s, den;
        f = resonance_hz[mode][k];
        q = resonance_q[mode][k];
        present[mode][k] = q > 0.0;
        last_in_i[mode][k] = 0.0;
        last_in_q[mode][k] = 0.0;
        last_out_i[mode][k] = 0.0;
        last_out_q[mode][k] = 0.0;

        if (present[mode][k]) begin
            // s-plane pole at -half_width + j*offset
            half_width = PI * f / q;
            offset = 2.0 * PI * (f - CARRIER_HZ);

            // A resonance more than 1 rad of prewarp off the carrier (3.2 GHz at
            // 0.1 ns) keeps the plain transform, because tan runs away towards Nyquist.
            warp = offset * SAMPLE_S / 2.0;
            k_s = 2.0 / SAMPLE_S;
            if (warp != 0.0 && warp > -1.0 && warp < 1.0)
                k_s = k_s * warp / $tan(warp);

            // pole = (K + p)/(K - p), scale = a/(K - p)
            den = (k_s + half_width) ** 2 + offset ** 2;
            pole_i[mode][k] = (k_s ** 2 - half_width ** 2 - offset ** 2) / den;
            pole_q[mode][k] = 2.0 * k_s * offset / den;
            scale_i[mode][k] = half_width * (k_s + half_width) / den;
            scale_q[mode][k] = half_width * offset / den;
        end
    endtask

    task automatic design_mode(input int mode);
        real magnitude, detune;
        magnitude = 10.0 ** (gain_db[mode] / 20.0);
        gain_i[mode] = magnitude * $cos(phase_deg[mode] * PI / 180.0);
        gain_q[mode] = magnitude * $sin(phase_deg[mode] * PI / 180.0);

        // |H| at the frequency of the compression runs, so that the law does not
        // move with the carrier chosen for the envelope
        law_gain[mode] = magnitude;
        for (int k = 0; k < 2; k++) begin
            design_filter(mode, k);
            if (present[mode][k]) begin
                detune = 2.0 * resonance_q[mode][k] * (LAW_HZ - resonance_hz[mode][k]) / resonance_hz[mode][k];
                law_gain[mode] = law_gain[mode] / $sqrt(1.0 + detune ** 2);
            end
        end

        noise_sigma[mode] = $sqrt(50.0 * BOLTZMANN * T0_KELVIN * (10.0 ** (nf_db[mode] / 10.0) - 1.0) / SAMPLE_S);
        ip3_volts[mode] = dbm_to_volts(iip3_dbm[mode]);
        sat_volts[mode] = dbm_to_volts(isat_dbm[mode]);
    endtask

    // noise source, xorshift64* with Box-Muller

    function automatic longint unsigned splitmix(input longint unsigned seed);
        longint unsigned z;
        z = seed + 64'h9E37_79B9_7F4A_7C15;
        z = (z ^ (z >> 30)) * 64'hBF58_476D_1CE4_E5B9;
        z = (z ^ (z >> 27)) * 64'h94D0_49BB_1331_11EB;
        return z ^ (z >> 31);
    endfunction

    task automatic next_uniform(output real uniform);
        noise_state ^= noise_state >> 12;
        noise_state ^= noise_state << 25;
        noise_state ^= noise_state >> 27;
        uniform = real'((noise_state * 64'h2545_F491_4F6C_DD1D) >> 11) * 2.0 ** -53;
    endtask

    task automatic next_gaussian(output real unit_i, output real unit_q);
        real first, second, radius;
        next_uniform(first);
        next_uniform(second);
        radius = $sqrt(-2.0 * $ln(1.0 - first));
        unit_i = radius * $cos(2.0 * PI * second);
        unit_q = radius * $sin(2.0 * PI * second);
    endtask

    // mode switch

    function automatic real weight(input real now_s);
        real settle_s;
        settle_s = now_s - switch_s - hold_s;
        if (settle_s <= 0.0)
            return weight_from;
        if (tau_s == 0.0)
            return weight_to;
        return weight_to + (weight_from - weight_to) * $exp(-settle_s / tau_s);
    endfunction

    task automatic set_level;
        if (gain_hi === 1'b0 || gain_hi === 1'b1) begin
            level = gain_hi;
            weight_from = gain_hi;
            weight_to = gain_hi;
            switch_s = 0.0;
            hold_s = 0.0;
            tau_s = 0.0;
        end
    endtask

    // A change at time zero sets the level, whichever process drove it first.
    always @(posedge gain_hi, negedge gain_hi) begin
        if ($realtime == 0.0) begin
            set_level;
        end else if ((gain_hi === 1'b0 || gain_hi === 1'b1) && gain_hi !== level) begin
            weight_from = weight($realtime / 1s);
            weight_to = gain_hi;
            switch_s = $realtime / 1s;
            hold_s = gain_hi ? TO_HG_DELAY_S : TO_LG_DELAY_S;
            tau_s = gain_hi ? TO_HG_TAU_S : TO_LG_TAU_S;
            level = gain_hi;
        end
    end

    // power-down and wake

    function automatic real awake(input real now_s);
        real settle_s;
        if (en !== 1'b1)
            return 0.0;
        settle_s = now_s - wake_s - WAKE_DELAY_S;
        if (settle_s <= 0.0)
            return 0.0;
        if (WAKE_TAU_S == 0.0)
            return 1.0;
        return 1.0 - $exp(-settle_s / WAKE_TAU_S);
    endfunction

    // The sample process itself sees en rise, so an edge on a sample instant
    // cannot race the wake time.
    task automatic follow_enable(input real now_s);
        if (en === 1'b1 && !enabled)
            wake_s = now_s;
        enabled = en === 1'b1;
    endtask

    initial begin
        wake_s = -1.0;
        check_parameters;
        load_modes;
        design_mode(LOW);
        design_mode(HIGH);

        // xorshift would stay at a zero state forever
        noise_state = splitmix(longint'(SEED));
        if (noise_state == 0)
            noise_state = 64'h9E37_79B9_7F4A_7C15;

        // Read the pins again once the other processes of time zero have run, because
        // a testbench may drive them before the edge block is waiting. An amplifier
        // enabled from time zero starts awake.
        #0 set_level;
        enabled = en === 1'b1;
    end

    // one sample

    real unit_i, unit_q, mode_out_i [0:1], mode_out_q [0:1];

    task automatic run_mode(input int mode);
        real u_i, u_q, y_i, y_q, amplitude, p, compression;

        // input noise
        u_i = rfin_i + noise_sigma[mode] * unit_i;
        u_q = rfin_q + noise_sigma[mode] * unit_q;

        // band shape
        for (int k = 0; k < 2; k++) begin
            if (present[mode][k]) begin
                y_i = pole_i[mode][k] * last_out_i[mode][k] - pole_q[mode][k] * last_out_q[mode][k]
                    + scale_i[mode][k] * (u_i + last_in_i[mode][k]) - scale_q[mode][k] * (u_q + last_in_q[mode][k]);
                y_q = pole_i[mode][k] * last_out_q[mode][k] + pole_q[mode][k] * last_out_i[mode][k]
                    + scale_i[mode][k] * (u_q + last_in_q[mode][k]) + scale_q[mode][k] * (u_i + last_in_i[mode][k]);
                last_in_i[mode][k] = u_i;
                last_in_q[mode][k] = u_q;
                last_out_i[mode][k] = y_i;
                last_out_q[mode][k] = y_q;
                u_i = y_i;
                u_q = y_q;
            end
        end
        y_i = gain_i[mode] * u_i - gain_q[mode] * u_q;
        y_q = gain_i[mode] * u_q + gain_q[mode] * u_i;

        // AM-AM
        amplitude = $sqrt(y_i ** 2 + y_q ** 2) / law_gain[mode];
        p = knee[mode];
        compression = (1.0 + 2.0 * p * (amplitude / ip3_volts[mode]) ** 2
                       + (amplitude / sat_volts[mode]) ** (2.0 * p)) ** (-1.0 / (2.0 * p));
        mode_out_i[mode] = y_i * compression;
        mode_out_q[mode] = y_q * compression;
    endtask

    always #(SAMPLE_S * 1s) begin
        real w, a;
        unit_i = 0.0;
        unit_q = 0.0;
        if (NOISE && en === 1'b1)
            next_gaussian(unit_i, unit_q);

        run_mode(LOW);
        run_mode(HIGH);

        follow_enable($realtime / 1s);
        w = weight($realtime / 1s);
        a = awake($realtime / 1s);
        rfout_i = a * (w * mode_out_i[HIGH] + (1.0 - w) * mode_out_i[LOW]);
        rfout_q = a * (w * mode_out_q[HIGH] + (1.0 - w) * mode_out_q[LOW]);
    end

endmodule
