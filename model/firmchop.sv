`timescale 1ns / 1fs

// ck high: straight, ck low: crossed
module chopper (
  input  logic clk,
  input  real  in,
  output real  out
);
  assign out = clk ? in : -in;
endmodule


// white plus flicker, one-sided density en_white_v^2 (1 + (fc_hz/f)^flicker_exponent)
module noise_source #(
  parameter real    en_white_v = 0.0,
  parameter real    fc_hz = 0.0,
  parameter real    flicker_exponent = 1.0,
  parameter real    dt_s = 20e-9,
  parameter integer seed = 1,
  parameter real    lowest_hz = 0.05,
  parameter integer sections = 16
) (
  input  logic step,
  output real  vn
);
  localparam real pi = 3.14159265358979;
  localparam real spacing = 10.0 ** 0.5;
  localparam real per_efold = 2.0 / $ln(10.0);

  longint unsigned state = 64'h9E3779B97F4A7C15 ^ longint'(seed);
  real section [sections];
  real decay [sections];
  real drive [sections];
  real white_sigma;

  // xorshift64*, so that Icarus and Verilator draw the same numbers
  function automatic real uniform();
    state ^= state >> 12;
    state ^= state << 25;
    state ^= state >> 27;
    return (real'((state * 64'h2545F4914F6CDD1D) >> 11) + 1.0) / 9007199254740992.0;
  endfunction

  function automatic real gaussian();
    return $sqrt(-2.0 * $ln(uniform())) * $cos(2.0 * pi * uniform());
  endfunction

  // Sections of first-order filtered white noise, two a decade, add up to f^-exponent.
  // Their variances c f_k^(1 - exponent) come from the integral of v^(1 - exponent) / (1 + v^2).
  initial begin
    real flicker, corner, variance, integral;
    white_sigma = en_white_v / $sqrt(2.0 * dt_s);
    flicker = en_white_v ** 2 * fc_hz ** flicker_exponent;
    integral = (pi / 2.0) / $sin(pi * (2.0 - flicker_exponent) / 2.0);
    for (int k = 0; k < sections; k++) begin
      corner = lowest_hz * spacing ** k;
      variance = flicker * pi / (2.0 * per_efold * integral) * corner ** (1.0 - flicker_exponent);
      decay[k] = $exp(-2.0 * pi * corner * dt_s);
      drive[k] = $sqrt(variance * (1.0 - decay[k] ** 2));
      section[k] = $sqrt(variance) * gaussian();
    end
    vn = 0.0;
  end

  always @(posedge step) begin
    real sum;
    sum = white_sigma * gaussian();
    for (int k = 0; k < sections; k++) begin
      section[k] = decay[k] * section[k] + drive[k] * gaussian();
      sum += section[k];
    end
    vn <= sum;
  end
endmodule


// pmos pair with its held offset and noise, demodulated at the fold and load nodes
module input_stage #(
  parameter real    gm1_s = 0.0,
  parameter real    vos_held_v = 0.0,
  parameter real    en_white_v = 0.0,
  parameter real    fc_hz = 0.0,
  parameter real    flicker_exponent = 1.0,
  parameter real    dt_s = 20e-9,
  parameter integer seed = 1
) (
  input  logic clk,
  input  logic step,
  input  real  vin_chopped,
  output real  i1
);
  real vn, pair_current;

  noise_source #(
    .en_white_v(en_white_v), .fc_hz(fc_hz), .flicker_exponent(flicker_exponent), .dt_s(dt_s), .seed(seed)
  ) noise (.step, .vn);

  // a rising input pulls gp and gn down
  assign pair_current = -gm1_s * (vin_chopped + vos_held_v + vn);

  chopper demodulator (.clk, .in(pair_current), .out(i1));
endmodule


// gp and gn as one node: go1 to ground, cc_f to out, output stage a2 with its pole f2_hz
module output_stage #(
  parameter real go1_s = 0.0,
  parameter real cc_f = 0.0,
  parameter real a2 = 0.0,
  parameter real f2_hz = 0.0,
  parameter real low_v = 0.0,
  parameter real high_v = 0.0,
  parameter real dt_s = 20e-9
) (
  input  logic step,
  input  real  i1,
  output real  out
);
  localparam real tau2 = 1.0 / (2.0 * 3.14159265358979 * f2_hz);
  localparam real share = dt_s / (tau2 + dt_s);

  real gate = 0.0;

  initial out = 0.0;

  // Backward Euler on the pair, because the Miller loop inside the stage closes near a2 f2,
  // far faster than the step:
  //   cc (gate - out)' = i1 - go1 gate,   tau2 out' = -a2 gate - out
  always @(posedge step) begin
    real next_gate, next_out;
    next_gate = (cc_f * (gate - share * out) + dt_s * i1) / (cc_f * (1.0 + share * a2) + dt_s * go1_s);
    next_out = (1.0 - share) * out - share * a2 * next_gate;

    // clamped output: the gate alone integrates against a fixed output
    if (next_out > high_v || next_out < low_v) begin
      next_out = next_out > high_v ? high_v : low_v;
      next_gate = (cc_f * (gate + next_out - out) + dt_s * i1) / (cc_f + dt_s * go1_s);
    end
    gate <= next_gate;
    out <= next_out;
  end
endmodule


module divider #(
  parameter real beta = 0.01
) (
  input  real out,
  input  real reference,
  output real fb
);
  assign fb = reference + beta * (out - reference);
endmodule


module firmchop #(
  parameter real    gm1_s = 0.0,
  parameter real    go1_s = 0.0,
  parameter real    cc_f = 0.0,
  parameter real    a2 = 0.0,
  parameter real    f2_hz = 0.0,
  parameter real    beta = 0.0,
  parameter real    vos_held_v = 0.0,
  parameter real    en_white_v = 0.0,
  parameter real    fc_hz = 0.0,
  parameter real    flicker_exponent = 1.0,
  parameter real    out_low_v = 0.0,
  parameter real    out_high_v = 0.0,
  parameter real    vdd_v = 0.0,
  parameter real    dt_s = 20e-9,
  parameter integer seed = 1
) (
  input  logic clk,
  input  logic step,
  input  real  inp,
  input  real  reference,
  output real  out
);
  real fb, vin_chopped, i1, out_from_reference;

  chopper input_chopper (.clk, .in(inp - fb), .out(vin_chopped));

  input_stage #(
    .gm1_s(gm1_s), .vos_held_v(vos_held_v), .en_white_v(en_white_v), .fc_hz(fc_hz),
    .flicker_exponent(flicker_exponent), .dt_s(dt_s), .seed(seed)
  ) stage (.clk, .step, .vin_chopped, .i1);

  output_stage #(
    .go1_s(go1_s), .cc_f(cc_f), .a2(a2), .f2_hz(f2_hz),
    .low_v(out_low_v - vdd_v / 2.0), .high_v(out_high_v - vdd_v / 2.0), .dt_s(dt_s)
  ) output_devices (.step, .i1, .out(out_from_reference));

  assign out = reference + out_from_reference;

  divider #(.beta(beta)) feedback (.out, .reference, .fb);
endmodule
