// Real-number model of the readout slice: row bus, selected detector, amplifier and injector.
`timescale 1ns/1ps

module readout_model #(
    parameter int SEED_OFFSET = 0  // one per row of the array model
) (
    input  real        iref,     // bench reference current, A
    output real        row,      // row bus, V
    input  logic [7:0] sel,
    input  logic       amp_rst,
    input  logic       inj,
    output real        out,      // V
    input  real        vdd,
    input  real        vss
);

    // PARAMETERS
    // Defaults are the figures that model_check printed at tt on the extracted
    // blocks (make model-check). Each can be set by a plusarg of its name. A
    // hierarchical assignment takes effect at the next step, except for
    // step_ps, seed, rj_kohm and pin_nw, which are read once at time zero
    // (write rj_ohm and pin_w instead).
    real rj_kohm       = 4.2673;  // selected detector, every pixel
    real row_pf        = 4.0092;  // row bus at 1 MHz, detector's conductance aside
    real row_v         = 0.50152; // row DC level with one pixel selected
    real irow_ua       = 14.5;    // row mirror current at iref = 10 uA, the design's figure
    real gain_db       = 20.045;  // mid-band gain, inverting
    real bw_mhz        = 17.407;  // closed-loop bandwidth
    real hp_khz        = 1.7735;  // AC coupling, DC element across Cf
    real noise_nv      = 5.9697;  // input noise density at 1 MHz, detector removed
    real detector_nv   = 16.368;  // selected detector's noise at 1 MHz, referred to the input
    real vcm           = 0.67265; // amplifier reference
    real offset_mv     = 7.7304;  // out from vcm, settled with reset open
    real reset_step_mv = -1.9173; // out step when amp_rst falls
    real inj_na        = 102.74;  // injector sink at iref = 10 uA
    real noise_gain    = 12.574;  // vcm to out at 1 MHz
    real powerup_us    = 62.5;    // the amplifier's vcm within 0.1 mV of the ramp's start, with start, make powerup
    real temp_c        = 27.0;
    real step_ps       = 1000.0;  // fixed time step
    integer seed       = 1;

    // Terahertz bench model. eta is the RF power-transfer efficiency and n the
    // ideality factor of the responsivity 1/(2 n VT) (Kim et al., Design and
    // Demonstration of 820-GHz Array Using Diode-Connected NMOS Transistors in
    // 130-nm CMOS for Active Imaging, Section III.A). n is the one that gives the
    // kit detector's own curvature I''/(2 I') at its bias, 5.664 A/W at tt.
    real eta           = 1.0;     // all incident power reaches the junction
    real n_ideality    = 3.4131;
    real thz_hz        = 1.0e6;   // square modulation, high over the first half period from t = 0
    real pin_w[8];

    // Per pixel, from pin_nw and rj_kohm unless +pinK_nw= or +rjK_kohm= is given
    real rj_ohm[8];

    // CONSTANTS
    localparam real PI         = 3.14159265358979;
    localparam real BOLTZMANN  = 1.380649e-23;
    localparam real CHARGE     = 1.602176634e-19;
    localparam real IREF_TYP   = 10.0e-6;
    localparam real VDD_UP     = 1.0;     // below the 1.08 V minimum supply
    localparam real IREF_UP    = 5.0e-6;
    localparam real VCM_BAND   = 1.0e-4;  // the 0.1 mV of powerup_us

    // STATE
    real    dt;                // s
    real    gain;              // V/V, magnitude
    real    tau_bw, tau_hp;    // s
    real    noise_sigma;       // V per step
    real    detector_sigma;    // V per step, with a pixel selected
    real    row_held;          // row level stored on Cin
    real    vcm_held;          // vcm level stored on Cin at release
    real    band;              // band-limited input, V
    real    drift;             // out from vcm after release, V
    real    vcm_now;
    real    powered_at;        // s, -1 while unpowered
    logic   powered;
    logic   rst_seen;
    integer noise_state;

    // PLUSARGS
    function automatic real plusarg(input string name, input real fallback);
        real given;
        if ($value$plusargs({name, "=%f"}, given))
            return given;
        return fallback;
    endfunction

    initial begin
        real pin_nw_all;
        real given;

        rj_kohm = plusarg("rj_kohm", rj_kohm);
        row_pf = plusarg("row_pf", row_pf);
        row_v = plusarg("row_v", row_v);
        irow_ua = plusarg("irow_ua", irow_ua);
        gain_db = plusarg("gain_db", gain_db);
        bw_mhz = plusarg("bw_mhz", bw_mhz);
        hp_khz = plusarg("hp_khz", hp_khz);
        noise_nv = plusarg("noise_nv", noise_nv);
        detector_nv = plusarg("detector_nv", detector_nv);
        vcm = plusarg("vcm", vcm);
        offset_mv = plusarg("offset_mv", offset_mv);
        reset_step_mv = plusarg("reset_step_mv", reset_step_mv);
        inj_na = plusarg("inj_na", inj_na);
        noise_gain = plusarg("noise_gain", noise_gain);
        powerup_us = plusarg("powerup_us", powerup_us);
        temp_c = plusarg("temp_c", temp_c);
        step_ps = plusarg("step_ps", step_ps);
        eta = plusarg("eta", eta);
        n_ideality = plusarg("n_ideality", n_ideality);
        thz_hz = plusarg("thz_hz", thz_hz);
        void'($value$plusargs("seed=%d", seed));

        pin_nw_all = 0.0;
        pin_nw_all = plusarg("pin_nw", pin_nw_all);
        for (int k = 0; k < 8; k++) begin
            pin_w[k] = pin_nw_all * 1e-9;
            rj_ohm[k] = rj_kohm * 1e3;
            if ($value$plusargs($sformatf("pin%0d_nw=%%f", k), given))
                pin_w[k] = given * 1e-9;
            if ($value$plusargs($sformatf("rj%0d_kohm=%%f", k), given))
                rj_ohm[k] = given * 1e3;
        end

        if (!(rj_kohm > 0.0 && row_pf > 0.0 && bw_mhz > 0.0 && hp_khz > 0.0 && step_ps > 0.0 && noise_gain >= 1.0
              && noise_nv >= 0.0 && detector_nv >= 0.0 && n_ideality > 0.0 && powerup_us >= 0.0))
            $fatal(1, "readout_model: a parameter is zero or negative");
        for (int k = 0; k < 8; k++)
            if (!(rj_ohm[k] > 0.0))
                $fatal(1, "readout_model: R_j of pixel %0d is not positive", k);

        dt          = step_ps * 1e-12;
        noise_state = seed + SEED_OFFSET;
    end

    // NOISE
    // White at the .noise figures, one Gaussian sample held over each step.
    // The detector's share is mostly flicker noise, so it is only right near 1 MHz.
    function automatic real gaussian();
        real u1, u2;
        u1 = (($random(noise_state) & 32'h7fff_ffff) + 0.5) / 2147483648.0;
        u2 = (($random(noise_state) & 32'h7fff_ffff) + 0.5) / 2147483648.0;
        return $sqrt(-2.0 * $ln(u1)) * $cos(2.0 * PI * u2);
    endfunction

    // TIME STEP
    // Inputs are sampled at the start of each step and held over it, and every
    // state moves by its exact exponential, so the step sets no time constant.
    initial begin
        real scale, conductance, selected_rj, count, i_sink, vt, chop, target, tau_row;
        real row_before, row_mid, input_v, noise;

        row        = 0.0;
        out        = 0.0;
        row_held   = 0.0;
        vcm_held   = 0.0;
        band       = 0.0;
        drift      = 0.0;
        vcm_now    = 0.0;
        powered    = 1'b0;
        powered_at = -1.0;
        rst_seen   = 1'b1;
        #0;

        forever begin
            // POWER AND BIAS
            // Supply and reference already up at time zero stand for the benches'
            // operating point, so the bias is settled at once. A later rise starts
            // the vcm filter's exponential, which meets the 0.1 mV band at powerup_us.
            if (vdd > VDD_UP && iref > IREF_UP) begin
                if (!powered) begin
                    powered    = 1'b1;
                    powered_at = $realtime * 1e-9;
                    row        = row_v;
                    row_held   = row_v;
                end
            end else begin
                powered    = 1'b0;
                powered_at = -1.0;
            end

            gain        = 10.0 ** (gain_db / 20.0);
            tau_bw      = 1.0 / (2.0 * PI * bw_mhz * 1e6);
            tau_hp      = 1.0 / (2.0 * PI * hp_khz * 1e3);
            noise_sigma = noise_nv * 1e-9 / $sqrt(2.0 * dt);
            detector_sigma = detector_nv * 1e-9 / $sqrt(2.0 * dt);

            if (!powered) begin
                row     = vss;
                out     = vss;
                vcm_now = vss;
                band    = 0.0;
                drift   = 0.0;
            end else begin
                scale = iref / IREF_TYP;
                if (powered_at == 0.0 || powerup_us == 0.0)
                    vcm_now = vcm;
                else
                    vcm_now = vcm * (1.0 - (VCM_BAND / vcm) **
                              (($realtime * 1e-9 - powered_at) / (powerup_us * 1e-6)));

                // SELECTED DETECTORS
                // Detectors selected together share the row current, so their
                // combined R_j is the harmonic mean of their own (exact in weak
                // inversion). R_j scales as 1/iref for the same reason.
                conductance = 0.0;
                count       = 0.0;
                i_sink      = (inj === 1'b1) ? inj_na * 1e-9 * scale : 0.0;
                vt          = BOLTZMANN * (temp_c + 273.15) / CHARGE;
                chop        = ($realtime * 1e-9 * thz_hz - $floor($realtime * 1e-9 * thz_hz) < 0.5) ? 1.0 : 0.0;
                for (int k = 0; k < 8; k++) begin
                    if (sel[k] === 1'b1) begin
                        conductance += 1.0 / rj_ohm[k];
                        count       += 1.0;
                        i_sink      += chop * eta * pin_w[k] / (2.0 * n_ideality * vt);
                    end
                end

                // ROW BUS
                // With no pixel selected the row has no path to vss, and the
                // mirror's current charges it until it reaches vdd.
                row_before = row;
                if (count > 0.0) begin
                    selected_rj = count / conductance / scale;
                    tau_row     = selected_rj * row_pf * 1e-12;
                    target      = row_v - selected_rj * i_sink;
                    row         = target + (row - target) * $exp(-dt / tau_row);
                end else begin
                    row = row + irow_ua * 1e-6 * scale * dt / (row_pf * 1e-12);
                    if (row > vdd)
                        row = vdd;
                end
                row_mid = 0.5 * (row_before + row);

                // AMPLIFIER
                // Reset holds out at vcm while Cin follows the row. Released, the
                // row's change since then passes with the mid-band gain, the
                // closed-loop bandwidth and the DC element's high-pass. The reset
                // switch's charge steps out by reset_step_mv, and out then relaxes
                // through the DC element towards its settled offset. A vcm still
                // moving after release reaches out through the noise gain, high-passed
                // by the same DC element.
                if (amp_rst !== 1'b0) begin
                    row_held = row;
                    vcm_held = vcm_now;
                    band     = 0.0;
                    drift    = 0.0;
                    rst_seen = 1'b1;
                    out      = vcm_now;
                end else begin
                    if (rst_seen)
                        drift = reset_step_mv * 1e-3;
                    rst_seen = 1'b0;
                    noise    = $sqrt(noise_sigma ** 2 + ((count > 0.0) ? detector_sigma ** 2 : 0.0));
                    noise    = (noise > 0.0) ? noise * gaussian() : 0.0;
                    input_v  = row_mid - row_held + noise;
                    band     = input_v + (band - input_v) * $exp(-dt / tau_bw);
                    row_held = row_mid + (row_held - row_mid) * $exp(-dt / tau_hp);
                    drift    = offset_mv * 1e-3 + (drift - offset_mv * 1e-3) * $exp(-dt / tau_hp);
                    vcm_held = vcm_now + (vcm_held - vcm_now) * $exp(-dt / tau_hp);
                    out      = vcm_now + (noise_gain - 1.0) * (vcm_now - vcm_held) - gain * band + drift;
                end

                if (out > vdd)
                    out = vdd;
                if (out < vss)
                    out = vss;
            end

            #(step_ps * 1e-3);
        end
    end

endmodule
