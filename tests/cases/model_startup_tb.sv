// Start-up of the model for tests/test_model.py: VREF stays at 0 V for START_DELAY_S after the
// supply comes up, restarts after a dip, and sits at its level after the delay.
`timescale 1ns / 1ps

module model_startup_tb;

  real vdd = 0.0;
  real vref;
  real delay_ns;

  eistrim #(.NOISE_ON(1'b0)) dut (
      .vdd(vdd),
      .temp_c(27.0),
      .iload(100.0e-6),
      .rng(1'b1),
      .trim(5'd16),
      .vref(vref)
  );

  initial begin
    delay_ns = dut.START_DELAY_S * 1.0e9;
    #100 vdd = 1.8;
    #(0.9 * delay_ns);
    if (vref != 0.0) $error("VREF is %f V before the start-up delay", vref);
    #(0.2 * delay_ns);
    if (!(vref > 0.5)) $error("VREF is %f V after the start-up delay", vref);

    // a dip restarts the delay, and a release pending from before the dip must not fire early
    vdd = 1.0;
    #(0.5 * delay_ns) vdd = 1.8;
    if (vref != 0.0) $error("VREF is %f V during the dip", vref);
    #(0.8 * delay_ns);
    if (vref != 0.0) $error("VREF is %f V before the delay after the dip", vref);
    #(0.3 * delay_ns);
    if (!(vref > 0.5)) $error("VREF is %f V after the delay after the dip", vref);
    $display("start-up checked, VREF %0.6f V", vref);
    $finish;
  end

endmodule
