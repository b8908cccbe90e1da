`timescale 1ns / 1fs

module bench;
  `include "settings.svh"

  localparam real dt_ns = dt_s * 1e9;

  logic clk = 1'b1;
  logic step = 1'b0;
  real inp, reference, out;

  firmchop #(
    .gm1_s(gm1_s), .go1_s(go1_s), .cc_f(cc_f), .a2(a2), .f2_hz(f2_hz), .beta(beta),
    .vos_held_v(vos_held_v), .en_white_v(noise_on ? en_white_v : 0.0), .fc_hz(fc_hz),
    .flicker_exponent(flicker_exponent), .out_low_v(out_low_v), .out_high_v(out_high_v),
    .vdd_v(vdd_v), .dt_s(dt_s), .seed(seed)
  ) amplifier (.clk, .step, .inp, .reference, .out);

  initial begin
    integer averages, samples;
    real sum;

    reference = vdd_v / 2.0;
    inp = reference + vin_v;
    averages = $fopen("averages.txt", "w");
    samples = $fopen("samples.txt", "w");
    if (averages == 0 || samples == 0) $fatal(1, "cannot open the output files");

    // one step: clock, half a step, integrate, half a step, sample
    for (int period = 0; period < periods; period++) begin
      sum = 0.0;
      for (int n = 0; n < steps_per_period; n++) begin
        clk = chopping ? n < steps_per_period / 2 : 1'b1;
        #(dt_ns / 2.0) step = 1'b1;
        #(dt_ns / 2.0) step = 1'b0;
        sum += out - reference;
        if (period >= periods - sample_periods)
          $fwrite(samples, "%.12e %.12e\n", $realtime * 1e-9, out - reference);
      end
      $fwrite(averages, "%0d %.12e\n", period, sum / steps_per_period);
    end
    $fclose(averages);
    $fclose(samples);
    $finish;
  end
endmodule
