`timescale 1ns / 1fs

// Real-number model of the megcharge read-out channel, from sensor plate to output.
module megcharge #(
  parameter real GAIN          = -9.95,    // mid-band, out over plate
  parameter real F_LOW         = 10.0,     // Hz
  parameter real F_HIGH        = 47.0e3,   // Hz
  parameter real SQUARE        = 0.0,      // 1/V, on the output swing
  parameter real CUBIC         = 0.0,      // 1/V^2, on the output swing
  parameter real NOISE_WHITE   = 2.5e-6,   // V/rtHz at the output, flat part
  parameter real NOISE_FLICKER = 0.0,      // V/rtHz at the output at 1 kHz, 1/f part
  parameter real NOISE_LOW     = 0.0,      // V/rtHz at the output below F_LOW, feedback resistor
  parameter real VCM           = 0.72,     // V
  parameter real STEP          = 1.0e-6,   // s between updates
  parameter int  SEED          = 1,
  parameter bit  NOISE_ON      = 1'b1
) (
  input  real  plate,     // far plate of the sensor, V
  input  logic settle_n,  // low holds out at vcm
  output real  out        // V
);

  localparam real PI = 3.14159265358979;

  // FILTER COEFFICIENTS
  // Bilinear transform with prewarping, so both -3 dB edges fall exactly at F_LOW and F_HIGH.
  localparam real K_LOW  = $tan(PI * F_LOW * STEP);
  localparam real K_HIGH = $tan(PI * F_HIGH * STEP);
  localparam real HP_B   = 1.0 / (1.0 + K_LOW);
  localparam real HP_A   = (1.0 - K_LOW) / (1.0 + K_LOW);
  localparam real LP_B   = K_HIGH / (1.0 + K_HIGH);
  localparam real LP_A   = (1.0 - K_HIGH) / (1.0 + K_HIGH);

  // NOISE SOURCES
  // The amplifier's noise, white plus 1/f, passes both edges like the signal. The feedback
  // resistor's noise current flows into Rf || Cf, so it is flat below F_LOW and falls above
  // it, and only the upper edge acts on it. White noise of density N has a sample sigma of
  // N sqrt(fs / 2). The 1/f part is a sum of first-order low-passed white sources with poles
  // a decade apart from 1 Hz to 100 kHz, weighted by 1 / sqrt(f_k), which stays within
  // 0.5 dB of 1/f from 20 Hz to 20 kHz.
  localparam int  POLES       = 6;
  localparam real SAMPLE_RATE = 1.0 / STEP;
  localparam real WHITE_SIGMA = NOISE_WHITE * $sqrt(SAMPLE_RATE / 2.0);
  localparam real LOW_SIGMA   = NOISE_LOW * $sqrt(SAMPLE_RATE / 2.0);
  localparam real LOW_DECAY   = $exp(-2.0 * PI * F_LOW * STEP);

  real flicker_state [POLES];
  real flicker_decay [POLES];
  real flicker_weight [POLES];
  real low_state;
  int  seed;

  function automatic real normal();
    return $dist_normal(seed, 0, 1000000) / 1.0e6;
  endfunction

  // Each pole's density at 1 kHz is w^2 (2 / fs) (1 - d)^2 / (1 - 2 d cos(wT) + d^2).
  initial begin
    real density_1k, flicker_scale;
    seed = SEED;
    low_state = 0.0;
    density_1k = 0.0;
    for (int k = 0; k < POLES; k++) begin
      real corner;
      corner = 10.0 ** k;
      flicker_decay[k]  = $exp(-2.0 * PI * corner * STEP);
      flicker_weight[k] = 1.0 / $sqrt(corner);
      flicker_state[k]  = 0.0;
      density_1k += flicker_weight[k] ** 2 * 2.0 / SAMPLE_RATE * (1.0 - flicker_decay[k]) ** 2
                    / (1.0 - 2.0 * flicker_decay[k] * $cos(2.0 * PI * 1000.0 * STEP)
                       + flicker_decay[k] ** 2);
    end
    flicker_scale = NOISE_FLICKER / $sqrt(density_1k);
    for (int k = 0; k < POLES; k++) flicker_weight[k] *= flicker_scale;
  end

  function automatic real amplifier_noise();
    real sum;
    if (!NOISE_ON) return 0.0;
    sum = WHITE_SIGMA * normal();
    if (NOISE_FLICKER > 0.0)
      for (int k = 0; k < POLES; k++) begin
        flicker_state[k] = flicker_decay[k] * flicker_state[k] + (1.0 - flicker_decay[k]) * normal();
        sum += flicker_weight[k] * flicker_state[k];
      end
    return sum;
  endfunction

  function automatic real resistor_noise();
    if (!NOISE_ON || NOISE_LOW <= 0.0) return 0.0;
    low_state = LOW_DECAY * low_state + (1.0 - LOW_DECAY) * LOW_SIGMA * normal();
    return low_state;
  endfunction

  // SIGNAL PATH
  // u = GAIN plate + amplifier noise, high-passed, plus the resistor's noise, low-passed:
  // out = VCM + v + SQUARE v^2 + CUBIC v^3
  real u, u_last, high_passed, summed, summed_last, v;

  initial begin
    if (F_HIGH >= 0.25 / STEP)
      $fatal(1, "megcharge: STEP %g s is too long for F_HIGH %g Hz", STEP, F_HIGH);
    u = 0.0;
    u_last = 0.0;
    high_passed = 0.0;
    summed_last = 0.0;
    v = 0.0;
    out = VCM;
  end

  always #(STEP * 1.0e9) begin
    u = GAIN * plate + amplifier_noise();
    if (settle_n !== 1'b1) begin
      high_passed = 0.0;
      summed = 0.0;
      v = 0.0;
    end else begin
      high_passed = HP_B * (u - u_last) + HP_A * high_passed;
      summed = high_passed + resistor_noise();
      v = LP_B * (summed + summed_last) + LP_A * v;
    end
    u_last = u;
    summed_last = summed;
    out = VCM + v + SQUARE * v ** 2 + CUBIC * v ** 3;
  end

endmodule
