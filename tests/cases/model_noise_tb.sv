// Noise of the model for tests/test_model.py: mean and rms of VREF over 20000 samples, two seeds.
`timescale 1ns / 1ps

module model_noise_tb;

  real vdd = 0.0;
  real first;
  real second;

  eistrim #(.NOISE_ON(1'b1), .NOISE_SEED(11)) one (
      .vdd(vdd), .temp_c(27.0), .iload(100.0e-6), .rng(1'b0), .trim(5'd16), .vref(first));
  eistrim #(.NOISE_ON(1'b1), .NOISE_SEED(12)) other (
      .vdd(vdd), .temp_c(27.0), .iload(100.0e-6), .rng(1'b0), .trim(5'd16), .vref(second));

  real total = 0.0;
  real squares = 0.0;
  real apart = 0.0;
  real mean;
  int count = 20000;

  initial begin
    #10 vdd = 1.8;
    #(one.START_DELAY_S * 1.0e9 + 1.0);
    for (int sample = 0; sample < count; sample++) begin
      #(1.0e9 / (2.0 * one.NOISE_BAND_HZ));
      #0.5;
      total += first;
      squares += first * first;
      apart += (first - second) * (first - second);
    end
    mean = total / count;
    $display("mean_v = %0.9f", mean);
    $display("rms_v = %0.9e", $sqrt(squares / count - mean * mean));
    $display("difference_rms_v = %0.9e", $sqrt(apart / count));
    $finish;
  end

endmodule
