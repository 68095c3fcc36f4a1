module modulator_model #(
    parameter real CLOCK_HZ = 256.0e3,
    parameter real VREF = 0.3,
    parameter real A1 = 0.5,
    parameter real C1 = 0.25,
    parameter real A2 = 0.25,
    parameter real P2_S = 1.9e-6,

    parameter real OTA1_GAIN = 1.0e12,
    parameter real OTA1_GBW_HZ = 1.0e12,
    parameter real OTA1_BETA = 0.5,
    parameter real OTA1_SLEW_V_PER_S = 1.0e15,
    parameter real OTA1_OUT_POS_V = 1.0e6,
    parameter real OTA1_OUT_NEG_V = 1.0e6,

    parameter real OTA2_GAIN = 1.0e12,
    parameter real OTA2_GBW_HZ = 1.0e12,
    parameter real OTA2_BETA = 0.5,
    parameter real OTA2_SLEW_V_PER_S = 1.0e15,
    parameter real OTA2_OUT_POS_V = 1.0e6,
    parameter real OTA2_OUT_NEG_V = 1.0e6,

    parameter real CMP_OFFSET_V = 0.0,

    // noise sigmas per clock, input-referred, volts differential
    parameter real KTC_SIGMA_V = 0.0,
    parameter real FOLDED_SIGMA_V = 0.0,
    parameter real WHITE_SIGMA_V = 0.0,
    parameter real FLICKER_SIGMA_V = 0.0,
    parameter int FLICKER_POLES = 22,
    parameter real FLICKER_LOWEST_HZ = 0.01,
    parameter real FLICKER_POLES_PER_DECADE = 3.0,

    parameter int KTC_SEED = 1,
    parameter int FOLDED_SEED = 2,
    parameter int WHITE_SEED = 3,
    parameter int FLICKER_SEED = 4
) (
    input  logic clk,
    input  real  u,
    input  logic forced,
    input  logic forced_v,
    output logic v,
    output real  x1,
    output real  x2,
    output real  noise
);

    localparam real PI = 3.14159265358979323846;

    // charge left behind by finite gain
    localparam real POLE1 = 1.0 - A1 / (OTA1_GAIN + 1.0 / OTA1_BETA);
    localparam real GAIN1 = 1.0 / (1.0 + 1.0 / (OTA1_GAIN * OTA1_BETA));
    localparam real POLE2 = 1.0 - (C1 + A2) / (OTA2_GAIN + 1.0 / OTA2_BETA);
    localparam real GAIN2 = 1.0 / (1.0 + 1.0 / (OTA2_GAIN * OTA2_BETA));

    // closed-loop time constants in p2
    localparam real TAU1 = 1.0 / (2.0 * PI * OTA1_GBW_HZ * OTA1_BETA);
    localparam real TAU2 = 1.0 / (2.0 * PI * OTA2_GBW_HZ * OTA2_BETA);

    function automatic real settle(input real start, input real target, input real tau, input real slew,
                                   input real duration);
        real step, direction, slew_time;
        step = target - start;
        direction = step < 0.0 ? -1.0 : 1.0;
        if (direction * step <= slew * tau)
            return target - step * $exp(-duration / tau);
        slew_time = direction * step / slew - tau;
        if (slew_time >= duration)
            return start + direction * slew * duration;
        return target - direction * slew * tau * $exp(-(duration - slew_time) / tau);
    endfunction

    function automatic real limit(input real value, input real positive, input real negative);
        if (value > positive)
            return positive;
        if (value < -negative)
            return -negative;
        return value;
    endfunction

    // xorshift64* with splitmix64 seeding, normals by box-muller
    function automatic longint unsigned mix(input longint unsigned seed);
        longint unsigned z;
        z = seed + 64'h9E3779B97F4A7C15;
        z = (z ^ (z >> 30)) * 64'hBF58476D1CE4E5B9;
        z = (z ^ (z >> 27)) * 64'h94D049BB133111EB;
        z = z ^ (z >> 31);
        return z == 64'd0 ? 64'd1 : z;
    endfunction

    function automatic longint unsigned advance(input longint unsigned state);
        longint unsigned s;
        s = state;
        s = s ^ (s >> 12);
        s = s ^ (s << 25);
        s = s ^ (s >> 27);
        return s;
    endfunction

    function automatic real normal(input longint unsigned state);
        longint unsigned bits;
        real radius, angle;
        bits = state * 64'h2545F4914F6CDD1D;
        radius = (real'(bits[63:32]) + 1.0) / 4294967296.0;
        angle = real'(bits[31:0]) / 4294967296.0;
        return $sqrt(-2.0 * $ln(radius)) * $cos(2.0 * PI * angle);
    endfunction

    longint unsigned ktc_state, folded_state, white_state;
    longint unsigned flicker_state[FLICKER_POLES];
    real flicker[FLICKER_POLES];
    real flicker_pole[FLICKER_POLES];
    real flicker_sum, dac;

    initial begin
        ktc_state = mix(64'(KTC_SEED));
        folded_state = mix(64'(FOLDED_SEED));
        white_state = mix(64'(WHITE_SEED));
        x1 = 0.0;
        x2 = 0.0;

        // each pole starts from its stationary spread, so no settling time is needed
        for (int k = 0; k < FLICKER_POLES; k++) begin
            flicker_pole[k] = $exp(-2.0 * PI * FLICKER_LOWEST_HZ * 10.0 ** (k / FLICKER_POLES_PER_DECADE)
                                   / CLOCK_HZ);
            flicker_state[k] = mix(64'(FLICKER_SEED) ^ (64'(k + 1) << 32));
            flicker[k] = FLICKER_SIGMA_V * normal(flicker_state[k]);
            flicker_state[k] = advance(flicker_state[k]);
        end
    end

    // input-referred noise
    always_comb begin
        flicker_sum = 0.0;
        for (int k = 0; k < FLICKER_POLES; k++)
            flicker_sum += flicker[k];
    end

    assign noise = KTC_SIGMA_V * normal(ktc_state) + FOLDED_SIGMA_V * normal(folded_state)
                   + WHITE_SIGMA_V * normal(white_state) + flicker_sum;

    // quantizer and dac
    // a forced decision stands in for the tie at x2 = 0 right after reset, which only the transistors can settle
    assign v = forced ? forced_v : x2 + CMP_OFFSET_V >= 0.0;
    assign dac = v ? VREF : -VREF;

    // both integrators in p2
    always_ff @(posedge clk) begin
        x1 <= limit(settle(x1, POLE1 * x1 + GAIN1 * A1 * (VREF * u + noise - dac), TAU1, OTA1_SLEW_V_PER_S, P2_S),
                    OTA1_OUT_POS_V, OTA1_OUT_NEG_V);
        x2 <= limit(settle(x2, POLE2 * x2 + GAIN2 * (C1 * x1 - A2 * dac), TAU2, OTA2_SLEW_V_PER_S, P2_S),
                    OTA2_OUT_POS_V, OTA2_OUT_NEG_V);
    end

    // noise generators
    always_ff @(posedge clk) begin
        ktc_state <= advance(ktc_state);
        folded_state <= advance(folded_state);
        white_state <= advance(white_state);
        for (int k = 0; k < FLICKER_POLES; k++) begin
            flicker[k] <= flicker_pole[k] * flicker[k]
                          + $sqrt(1.0 - flicker_pole[k] ** 2) * FLICKER_SIGMA_V * normal(flicker_state[k]);
            flicker_state[k] <= advance(flicker_state[k]);
        end
    end

endmodule
