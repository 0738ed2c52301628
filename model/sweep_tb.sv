// Sweep of the model over every trim code and -40 to 125 C in 5 C steps, noise off, one CSV row a point.
// Plusargs: +rng=0|1 +vdd=VOLTS +iload=AMPERES +out=FILE
`timescale 1ns / 1ps

module sweep_tb;

  real vdd = 0.0;
  real temp_c = 27.0;
  real iload = 0.0;
  logic rng = 1'b0;
  logic [4:0] trim = 5'd0;
  real vref;

  eistrim #(.NOISE_ON(1'b0)) dut (
      .vdd(vdd),
      .temp_c(temp_c),
      .iload(iload),
      .rng(rng),
      .trim(trim),
      .vref(vref)
  );

  real supply;
  real load;
  int range_setting;
  string path;
  int file;

  initial begin
    if (!$value$plusargs("rng=%d", range_setting) || !$value$plusargs("vdd=%f", supply)
        || !$value$plusargs("iload=%f", load) || !$value$plusargs("out=%s", path))
      $fatal(1, "sweep_tb needs +rng= +vdd= +iload= +out=");
    if (range_setting != 0 && range_setting != 1) $fatal(1, "sweep_tb: +rng must be 0 or 1");
    file = $fopen(path, "w");
    if (file == 0) $fatal(1, "sweep_tb: can't write %s", path);

    // power up, then wait out the start-up delay
    rng = range_setting[0];
    iload = load;
    #10 vdd = supply;
    #(dut.START_DELAY_S * 1.0e9 + 1000.0);
    if (vref == 0.0) $fatal(1, "sweep_tb: VREF still 0 V after the start-up delay");

    $fwrite(file, "code,temp_c,vref_v\n");
    for (int code = 0; code < 32; code++) begin
      trim = code[4:0];
      for (int step = 0; step <= 33; step++) begin
        temp_c = -40.0 + 5.0 * step;
        #1;
        $fwrite(file, "%0d,%0.1f,%0.9f\n", code, temp_c, vref);
      end
    end
    $fclose(file);
    $finish;
  end

endmodule
