// Real-number model of the Eistrim reference, VREF against temperature, supply, load, RNG and trim code.
// VREF = ratio(RNG) [VEB1(T) + P(T) g(c, T)] + follower offset(T) + supply and load terms, with the
// parameters of eistrim_params.svh taken from block simulations at one corner. The code comes from
// the decoder RTL's one-hot select, the output stays at 0 V for the start-up delay after the supply
// comes up, and a seeded band-limited noise sits on top unless NOISE_ON is 0.
`timescale 1ns / 1ps

module eistrim #(
    parameter bit NOISE_ON   = 1'b1,
    parameter int NOISE_SEED = 1
) (
    input  real        vdd,     // supply, V
    input  real        temp_c,  // die temperature, C
    input  real        iload,   // current drawn from VREF, A
    input  logic       rng,     // 0: 0.8 V, 1: 1.0 V
    input  logic [4:0] trim,    // TRIM4..TRIM0, binary, TRIM4 the MSB
    output real        vref     // V
);

  `include "eistrim_params.svh"

  localparam real KELVIN = 273.15;
  localparam real BOLTZMANN_OVER_Q = 8.617333262e-5;

  // decoder
  logic [31:0] select;
  trim_dec decoder (
      .TRIM(trim),
      .SEL (select)
  );

  int code;
  bit select_ok;

  always @* begin
    code = -1;
    select_ok = $onehot(select);
    for (int index = 0; index < 32; index++) if (select[index]) code = index;
  end

  always @(select)
    if (!$onehot(select) && !$isunknown(trim))
      $error("eistrim: trim select %b is not one-hot (trim %b); VREF is forced to 0 V", select, trim);

  // bandgap terms
  // The last term of VEB1 is the branch current's departure from a power of T: it follows 1/R1.
  function automatic real veb1(input real kelvin);
    real thermal;
    thermal = BOLTZMANN_OVER_Q * kelvin;
    veb1 = VG0 - (VG0 - VEB0) * kelvin / T0_K - (ETA - 1.0) * thermal * $ln(kelvin / T0_K)
           - VEB_CURRENT_TC * thermal * (kelvin - T0_K);
  endfunction

  function automatic real ptat(input real kelvin);
    real delta;
    delta = kelvin - T0_K;
    ptat = P0 * kelvin / T0_K * (1.0 + delta * (P_TC1 + delta * (P_TC2 + delta * P_TC3)));
  endfunction

  // The trim moves the tap along a string of res_high_po alone, so the trimmed share of the PTAT
  // term has a temperature coefficient of its own against R4's mix of poly sheets.
  function automatic real trimmed_gain(input int index, input real celsius);
    real delta;
    delta = celsius - TRIM_TEMP_C;
    trimmed_gain = trim_gain(index)
                   + (trim_gain(index) - 1.0) * (TRIM_TC1 * delta + TRIM_TC2 * delta * delta);
  endfunction

  function automatic real follower_offset(input logic high_range, input real celsius);
    real delta;
    delta = celsius - TRIM_TEMP_C;
    if (high_range)
      follower_offset = FOL1_C0 + delta * (FOL1_C1 + delta * (FOL1_C2 + delta * FOL1_C3));
    else
      follower_offset = FOL0_C0 + delta * (FOL0_C1 + delta * (FOL0_C2 + delta * FOL0_C3));
  endfunction

  // start-up
  // Each rise of the supply schedules its own release, tagged with a count, so a release left
  // pending from before a dip can't end the delay early.
  bit supply_up = 1'b0;
  bit started = 1'b0;
  int rises = 0;
  int released = 0;

  always @(vdd) begin
    if (vdd >= VDD_START && !supply_up) begin
      supply_up = 1'b1;
      rises++;
      released <= #(START_DELAY_S * 1.0e9) rises;
    end else if (vdd < VDD_START) begin
      supply_up = 1'b0;
      started = 1'b0;
    end
  end

  always @(released) if (supply_up && released == rises) started = 1'b1;

  // noise
  // White up to NOISE_BAND_HZ with the rms that .noise gives over the band (the flicker's shape is
  // not kept), a new sample each half period of the band's edge
  real noise_v = 0.0;
  real noise_unit = 0.0;
  int noise_state = NOISE_SEED;

  if (NOISE_ON) begin : noise_source
    localparam real SAMPLE_NS = 1.0e9 / (2.0 * NOISE_BAND_HZ);
    always begin
      #(SAMPLE_NS);
      noise_unit = $dist_normal(noise_state, 0, 1000000) / 1.0e6;
    end
  end

  always @* noise_v = (rng ? NOISE_DENSITY_RNG1 : NOISE_DENSITY_RNG0) * $sqrt(NOISE_BAND_HZ) * noise_unit;

  // output
  real kelvin;
  real level;

  always @* begin
    kelvin = temp_c + KELVIN;
    if (!started || !select_ok || $isunknown(rng)) begin
      level = 0.0;
    end else begin
      level = (rng ? RATIO_RNG1 : RATIO_RNG0) * (veb1(kelvin) + ptat(kelvin) * trimmed_gain(code, temp_c))
              + follower_offset(rng, temp_c)
              + (rng ? SUPPLY_GAIN_RNG1 : SUPPLY_GAIN_RNG0) * (vdd - VDD_PARAM)
              - (rng ? LOAD_OHM_RNG1 : LOAD_OHM_RNG0) * (iload - ILOAD_PARAM);
    end
    vref = started ? level + noise_v : 0.0;
  end

endmodule
