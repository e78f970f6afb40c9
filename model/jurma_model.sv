// Real-number model of the JURMA 1-1 MASH in full-scale units, one update a clock.
`timescale 1ns/1ps

module jurma_model (
    input  logic clock,
    input  real  x,                 // FS
    output logic y1,                // 1 is +1
    output logic y2,
    output real  v1,                // FS, state the next clock decides on
    output real  v2
);
    localparam real FS_VOLTS = 0.8;             // V differential
    localparam real BOLTZMANN = 1.380649e-23;
    localparam real PI = 3.14159265358979323846;
    localparam real CLOCK_HZ = 3e6;
    localparam real BAND_LOW = 46.0;            // Hz
    localparam real BAND_HIGH = 23437.5;        // Hz
    localparam real WHITE_PER_SAMPLE = 8.0;     // per-sample over in-band rms of white noise, sqrt(OSR)
    localparam int  SECTIONS = 5;               // flicker poles, one a decade, written out in CLOCK
    localparam real LOWEST_POLE = 10.0;         // Hz
    localparam int  DEVIATION = 100_000_000;    // $dist_normal's integer sd, one unit is 1e-8 sigma
    localparam real UNIT = 1e-8;

    // PARAMETERS
    real a1, leak1, alternating1, offset1;
    real kv, ky, kd, leak2, offset2;
    real cmp1_offset, cmp2_offset, swing1, swing2;
    real ugb1, beta1, slew1, settle_time;
    real temperature_k, cs1, cs2v, cs2y, cs2d, ci1, partition_c;
    real ota1_thermal_uv, ota1_flicker_uv;
    int  chop, seed;

    // EVENT COUNTS
    int clipped1 = 0;
    int clipped2 = 0;
    int slewed1 = 0;                            // cut steps included
    int cut1 = 0;

    // NOISE STATE
    real sigma_input, sigma_partition, sigma_v, sigma_y, sigma_d, flicker_scale;
    real tau, linear_range;                     // s, V a side
    real pole [0:SECTIONS-1];                   // flicker sections' coefficients
    real drive [0:SECTIONS-1];
    real section [0:SECTIONS-1];
    real chop_state = 1.0;
    real flicker = 0.0;                         // FS at the input, before chopping
    integer seed_input, seed_partition, seed_v, seed_y, seed_d, seed_flicker;

    // unit Gaussian from a source's own seed
    `define GAUSSIAN(source_seed) ($dist_normal(source_seed, 0, DEVIATION) * UNIT)

    string missing = "";

    task automatic read_real(input string name, output real value);
        if (!$value$plusargs({name, "=%f"}, value))
            missing = {missing, " +", name};
    endtask

    task automatic read_int(input string name, output int value);
        if (!$value$plusargs({name, "=%d"}, value))
            missing = {missing, " +", name};
    endtask

    // Every source draws from its own seed, hashed from +seed, so that switching one source off
    // leaves the others' sequences as they were.
    function automatic integer source_seed(input int base, input int source);
        bit [63:0] state;
        state = {32'(base), 32'(source)} + 64'h9E3779B97F4A7C15;
        state = (state ^ (state >> 30)) * 64'hBF58476D1CE4E5B9;
        state = (state ^ (state >> 27)) * 64'h94D049BB133111EB;
        state = state ^ (state >> 31);
        return state[31:0];
    endfunction

    // In-band share of the variance of a first-order lowpass sequence with coefficient r
    function automatic real in_band_share(input real r);
        real ratio;
        ratio = (1.0 + r) / (1.0 - r);
        return 2.0 / PI * ($atan(ratio * $tan(PI * BAND_HIGH / CLOCK_HZ))
                           - $atan(ratio * $tan(PI * BAND_LOW / CLOCK_HZ)));
    endfunction

    initial begin : SETUP
        real share;

        // READ
        read_real("a1", a1);
        read_real("leak1", leak1);
        read_real("alternating1", alternating1);
        read_real("offset1", offset1);
        read_real("kv", kv);
        read_real("ky", ky);
        read_real("kd", kd);
        read_real("leak2", leak2);
        read_real("offset2", offset2);
        read_real("cmp1_offset", cmp1_offset);
        read_real("cmp2_offset", cmp2_offset);
        read_real("swing1", swing1);
        read_real("swing2", swing2);
        read_real("ugb1", ugb1);
        read_real("beta1", beta1);
        read_real("slew1", slew1);
        read_real("settle_time", settle_time);
        read_int("chop", chop);
        read_real("temperature_k", temperature_k);
        read_real("cs1", cs1);
        read_real("cs2v", cs2v);
        read_real("cs2y", cs2y);
        read_real("cs2d", cs2d);
        read_real("ci1", ci1);
        read_real("partition_c", partition_c);
        read_real("ota1_thermal_uv", ota1_thermal_uv);
        read_real("ota1_flicker_uv", ota1_flicker_uv);
        read_int("seed", seed);
        if (missing != "")
            $fatal(1, "jurma_model: no value given for%s", missing);

        // CHECK
        if (chop != 0 && chop != 1)
            $fatal(1, "jurma_model: +chop=%0d, it must be 0 or 1", chop);
        if (!(swing1 > 0.0 && swing2 > 0.0))
            $fatal(1, "jurma_model: the swings must be positive (+swing1=%g, +swing2=%g)", swing1, swing2);
        if (!(ugb1 > 0.0 && beta1 > 0.0 && slew1 > 0.0 && settle_time > 0.0))
            $fatal(1, "jurma_model: +ugb1, +beta1, +slew1 and +settle_time must be positive");
        if (!(cs1 > 0.0 && cs2v > 0.0 && cs2y > 0.0 && cs2d > 0.0 && ci1 > 0.0 && partition_c >= 0.0))
            $fatal(1, "jurma_model: the capacitors must be positive, +partition_c at least zero");
        if (!(temperature_k >= 0.0 && ota1_thermal_uv >= 0.0 && ota1_flicker_uv >= 0.0))
            $fatal(1, "jurma_model: +temperature_k and the noise figures must be at least zero");

        // SETTLING
        tau = 1.0 / (2.0 * PI * beta1 * ugb1);
        linear_range = slew1 * tau;

        // NOISE
        // A temperature of zero turns every source off, the OTA's figures too, so that a noiseless
        // run needs no switch of its own.
        if (temperature_k > 0.0) begin
            sigma_input = $sqrt(4.0 * BOLTZMANN * temperature_k / cs1 / FS_VOLTS ** 2
                                + (ota1_thermal_uv * 1e-6 * WHITE_PER_SAMPLE / FS_VOLTS) ** 2);
            sigma_partition = chop ? $sqrt(2.0 * BOLTZMANN * temperature_k * partition_c) / ci1 / FS_VOLTS : 0.0;
            sigma_v = $sqrt(4.0 * BOLTZMANN * temperature_k / cs2v) / FS_VOLTS;
            sigma_y = $sqrt(4.0 * BOLTZMANN * temperature_k / cs2y) / FS_VOLTS;
            sigma_d = $sqrt(4.0 * BOLTZMANN * temperature_k / cs2d) / FS_VOLTS;
        end else begin
            sigma_input = 0.0;
            sigma_partition = 0.0;
            sigma_v = 0.0;
            sigma_y = 0.0;
            sigma_d = 0.0;
        end
        seed_input = source_seed(seed, 1);
        seed_partition = source_seed(seed, 2);
        seed_v = source_seed(seed, 3);
        seed_y = source_seed(seed, 4);
        seed_d = source_seed(seed, 6);
        seed_flicker = source_seed(seed, 5);

        // FLICKER SECTIONS
        // Sections of equal variance with one pole a decade sum to 1/f within 0.3 dB in the band.
        // Each starts from its stationary spread, because the lowest takes 48k clocks to get there.
        share = 0.0;
        for (int k = 0; k < SECTIONS; k++) begin
            pole[k] = $exp(-2.0 * PI * LOWEST_POLE * 10.0 ** k / CLOCK_HZ);
            drive[k] = $sqrt(1.0 - pole[k] ** 2);
            share += in_band_share(pole[k]);
        end
        flicker_scale = temperature_k > 0.0 ? ota1_flicker_uv * 1e-6 / FS_VOLTS / $sqrt(share) : 0.0;
        for (int k = 0; k < SECTIONS; k++)
            section[k] = flicker_scale > 0.0 ? `GAUSSIAN(seed_flicker) : 0.0;

        v1 = 0.0;
        v2 = 0.0;
    end

    always @(posedge clock) begin : CLOCK
        real bit1, bit2, n_in, n_part, n_v, n_y, n_d;
        real next1, next2, step, volts, slewing, error, error0;

        // COMPARATORS
        bit1 = v1 - cmp1_offset >= 0.0 ? 1.0 : -1.0;
        bit2 = v2 - cmp2_offset >= 0.0 ? 1.0 : -1.0;

        // NOISE
        // The chopper is taken to leave no flicker behind at the input, only what it moves to fs/2.
        // The sections are written out, because a loop over them costs vvp a fifth of the run time.
        if (flicker_scale > 0.0) begin
            flicker = flicker_scale * (section[0] + section[1] + section[2] + section[3] + section[4]);
            section[0] = pole[0] * section[0] + drive[0] * `GAUSSIAN(seed_flicker);
            section[1] = pole[1] * section[1] + drive[1] * `GAUSSIAN(seed_flicker);
            section[2] = pole[2] * section[2] + drive[2] * `GAUSSIAN(seed_flicker);
            section[3] = pole[3] * section[3] + drive[3] * `GAUSSIAN(seed_flicker);
            section[4] = pole[4] * section[4] + drive[4] * `GAUSSIAN(seed_flicker);
        end
        n_in = sigma_input > 0.0 ? sigma_input * `GAUSSIAN(seed_input) : 0.0;
        n_in += chop_state * flicker;
        n_part = sigma_partition > 0.0 ? sigma_partition * `GAUSSIAN(seed_partition) : 0.0;
        n_v = sigma_v > 0.0 ? sigma_v * `GAUSSIAN(seed_v) : 0.0;
        n_y = sigma_y > 0.0 ? sigma_y * `GAUSSIAN(seed_y) : 0.0;
        n_d = sigma_d > 0.0 ? sigma_d * `GAUSSIAN(seed_d) : 0.0;

        // STAGE 1
        next1 = (1.0 - leak1) * v1 + a1 * (x + n_in - bit1) + alternating1 * chop_state + offset1 + n_part;

        // SLEWING
        // The fitted weights hold the small-signal settling error already, so only what slewing
        // adds to it is taken off the step. It is taken off next1, so that a step whose extra
        // error rounds to zero leaves the equation's value exactly.
        step = next1 - v1;
        volts = (step < 0.0 ? -step : step) * FS_VOLTS / 2.0;
        slewing = volts > linear_range ? (volts - linear_range) / slew1 : 0.0;
        if (slewing > 0.0) begin
            slewed1++;
            if (slewing >= settle_time) begin
                cut1++;
                next1 = v1 + (step < 0.0 ? -1.0 : 1.0) * slew1 * settle_time * 2.0 / FS_VOLTS;
            end else begin
                error = linear_range * $exp(-(settle_time - slewing) / tau);
                error0 = volts * $exp(-settle_time / tau);
                next1 = next1 - step * (1.0 - (1.0 - error / volts) / (1.0 - error0 / volts));
            end
        end

        // STAGE 2
        // Stage 2's settling stays in its fitted weights, because its error reaches the output
        // shaped twice. The three charges are summed first, as on the summing node, which keeps the
        // ideal weights bit-exact against jurma.ideal.
        next2 = (1.0 - leak2) * v2 + (kv * (v1 + n_v) - ky * (bit1 + n_y) - kd * (bit2 + n_d)) + offset2;

        // CLIPPING
        if (next1 > swing1 || next1 < -swing1) begin
            clipped1++;
            next1 = next1 > 0.0 ? swing1 : -swing1;
        end
        if (next2 > swing2 || next2 < -swing2) begin
            clipped2++;
            next2 = next2 > 0.0 ? swing2 : -swing2;
        end

        y1 <= bit1 > 0.0;
        y2 <= bit2 > 0.0;
        v1 <= next1;
        v2 <= next2;
        if (chop)
            chop_state <= -chop_state;
    end

    `undef GAUSSIAN
endmodule
