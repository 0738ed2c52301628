// Self-checking testbench of the trim decoder and the real-number model of the reference
`timescale 1ns/1ps

module trim_dec_tb;

  // step window, as fractions of the mid value (mean of codes 15 and 16)
  localparam real STEP_MIN = 0.002;
  localparam real STEP_MAX = 0.003;
  localparam real NOMINAL_LOW = 0.8;
  localparam real NOMINAL_HIGH = 1.0;

  // typical conditions, full ADC load
  localparam real VDD = 1.8;
  localparam real TEMP_C = 27.0;
  localparam real ILOAD = 100e-6;
  localparam real RAMP_NS = 10_000.0;
  localparam int RAMP_STEPS = 100;

  // The reference filter (lpf) has a time constant near 40 us, so each code gets 500 us before it
  // is read. VREF is then averaged over 32 readings 20 us apart, because the model's noise would
  // otherwise take a good part of the step window, which is 0.8 mV wide at 0.8 V.
  parameter real POWER_UP_NS = 1_000_000.0;
  parameter real SETTLE_NS = 500_000.0;
  parameter int SAMPLES = 32;
  parameter real SAMPLE_NS = 20_000.0;

  real vdd = 0.0;
  real temp_c = TEMP_C;
  real iload = ILOAD;
  logic rng;
  logic [4:0] trim;
  real vref;
  logic [31:0] sel;

  int checks = 0;
  int failures = 0;
  real level[32];

  trim_dec decoder (.TRIM(trim), .SEL(sel));

  eistrim part (.vdd(vdd), .temp_c(temp_c), .iload(iload), .rng(rng), .trim(trim), .vref(vref));

  // Static tasks and module-level loop variables: Icarus 13 crashed (vvp segfault in
  // of_IX_GETV_S) and wrote the wrong array element on automatic tasks with delays.
  int code;
  real reading, middle, step, step_low, step_high, nominal;

  task check(input bit pass, input string what);
    checks++;
    if (!pass) begin
      failures++;
      $display("FAIL %s", what);
    end
  endtask

  task read_vref;
    reading = 0.0;
    for (int sample = 0; sample < SAMPLES; sample++) begin
      #(SAMPLE_NS);
      reading += vref;
    end
    reading = reading / SAMPLES;
  endtask

  task sweep(input logic setting);
    nominal = setting ? NOMINAL_HIGH : NOMINAL_LOW;
    rng = setting;

    for (code = 0; code < 32; code++) begin
      trim = 5'(code);
      #(SETTLE_NS);
      check(sel === 32'd1 << code, $sformatf("rng %0d code %0d: SEL = %b, not SEL[%0d] alone", setting, code, sel, code));
      read_vref;
      level[code] = reading;
      check(reading == reading && reading > 0.0, $sformatf("rng %0d code %0d: VREF = %g V", setting, code, reading));
      $display("rng %0d code %2d SEL %b VREF %.6f V", setting, code, sel, reading);
    end

    // each step rises, inside the window
    middle = (level[15] + level[16]) / 2.0;
    step_low = 1.0;
    step_high = -1.0;
    for (code = 0; code < 31; code++) begin
      step = (level[code + 1] - level[code]) / middle;
      if (step < step_low) step_low = step;
      if (step > step_high) step_high = step;
      check(step >= STEP_MIN && step <= STEP_MAX,
            $sformatf("rng %0d: step from code %0d to %0d is %.4f %% of the mid value", setting, code, code + 1, 100.0 * step));
    end

    // the nominal level lies inside what the model's own codes reach
    check(level[0] <= nominal && nominal <= level[31],
          $sformatf("rng %0d: nominal %.3f V outside the trim range %.6f to %.6f V", setting, nominal, level[0], level[31]));

    $display("rng %0d: mid %.6f V (%+.3f %% of nominal), steps %.4f to %.4f %%, code 0 %+.3f %%, code 31 %+.3f %%",
             setting, middle, 100.0 * (middle / nominal - 1.0), 100.0 * step_low, 100.0 * step_high,
             100.0 * (level[0] / middle - 1.0), 100.0 * (level[31] / middle - 1.0));
  endtask

  initial begin
    rng = 1'b0;
    trim = 5'd15;

    // 10 us supply ramp
    for (int ramp = 1; ramp <= RAMP_STEPS; ramp++) begin
      #(RAMP_NS / RAMP_STEPS);
      vdd = VDD * ramp / RAMP_STEPS;
    end
    #(POWER_UP_NS);

    sweep(1'b0);
    sweep(1'b1);

    $display("checks = %0d", checks);
    $display("failures = %0d", failures);
    $finish;
  end

endmodule
