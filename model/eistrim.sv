// Real-number model of the Eistrim reference: VREF against temperature, supply, load, RNG and trim
// code, with its start-up delay and its noise. Each block has its law below, with the parameters
// that eistrim_params.svh takes from that block's own bench at one corner (eistrim/model/).
//
//   core      VTOP0 = VEB1(T) + P(T) g(code, T) + BETA (VEB2 - VEB3)(T) + PSR_C(T) (VDD - VDD_FIT)
//             (VTOP where the two taps are equal), and around it INA - TB = S(T) (VTOP - VTOP0);
//             the curvature lever: VEB2 - VEB3 = VT (DX ln(T/T0) + LN), DX = x2 - x3, LN = ln(I2 / 8 I3)
//   ea        VOS = VOS(T) + PSR(T) (VDD - VDD_FIT);  the loop settles at INA - TB = VOS + (VTOP - VTOP0) / A
//             so VTOP = VTOP0 + VOS / (S(T) - 1/A), 1/A = EA_INV_GAIN
//   divider   VFILT = K(RNG, T) VTOP
//   follower  VREF = VFILT + VOS_F(T) + PSR_F(T) (VDD - VDD_FIT) + (G - 1) (VFILT - VL)
//                    - ROUT(T) (ILOAD - ILOAD_FIT)
//
// The code comes from the decoder RTL's one-hot select; VREF stays at 0 V for START_DELAY_S after the
// supply reaches VDD_START; a seeded band-limited noise sits on top unless NOISE_ON is 0.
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

  // ---- decoder ----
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

  // ---- core ----
  // Q1's emitter-base voltage: the band-gap line, the curvature of eta, and the branch current's
  // departure from a power of T (it follows 1/R1).
  function automatic real veb1(input real kelvin);
    real thermal;
    thermal = BOLTZMANN_OVER_Q * kelvin;
    veb1 = VG0 - (VG0 - VEB0) * kelvin / T0_K - (ETA - 1.0) * thermal * $ln(kelvin / T0_K)
           - VEB_CURRENT_TC * thermal * (kelvin - T0_K);
  endfunction

  // the PTAT term, VT ln(8) R4 / R1 with the resistors' own temperature law
  function automatic real ptat(input real kelvin);
    real delta;
    delta = kelvin - T0_K;
    ptat = P0 * kelvin / T0_K * (1.0 + delta * (P_TC1 + delta * P_TC2));
  endfunction

  // The curvature lever: Q3 at the flat current I3 from vi and R_NL from Q2's emitter to Q3's add
  // BETA (VEB2 - VEB3) to VTOP, BETA = R4 / (ln 8 (R_NL + VT / I_Q3 + r_E2)); VEB2 - VEB3 carries
  // VT (x2 - x3) ln(T/T0), the T ln T shape of the sign that takes back VEB1's, and the constant
  // VT ln(I2 / (8 I3)).
  function automatic real lever(input real kelvin);
    lever = LEVER_BETA * BOLTZMANN_OVER_Q * kelvin * (LEVER_DX * $ln(kelvin / T0_K) + LEVER_LN);
  endfunction

  // The trim moves the tap along a string of res_high_po alone, so the trimmed share of the PTAT
  // term has a temperature law of its own against R4's mix of poly sheets.
  function automatic real trimmed_gain(input int index, input real celsius);
    real delta;
    delta = celsius - TRIM_TEMP_C;
    trimmed_gain = trim_gain(index)
                   + (trim_gain(index) - 1.0) * (TRIM_TC1 * delta + TRIM_TC2 * delta * delta);
  endfunction

  // The balance moves with the supply, which reaches the core through the trim switches and through
  // vi's copy of its current (some hundreds of uV/V; the chord from 1.7 to 1.98 V).
  function automatic real vtop0(input int index, input real celsius, input real supply);
    real delta;
    delta = celsius - TRIM_TEMP_C;
    vtop0 = veb1(celsius + KELVIN) + ptat(celsius + KELVIN) * trimmed_gain(index, celsius) + lever(celsius + KELVIN)
            + (CORE_PSR_C0 + delta * (CORE_PSR_C1 + delta * (CORE_PSR_C2 + delta * CORE_PSR_C3))) * supply;
  endfunction

  // d(INA - TB) / dVTOP: how far the taps part when VTOP leaves its balance
  function automatic real tap_slope(input real celsius);
    real delta;
    delta = celsius - TRIM_TEMP_C;
    tap_slope = TAP_SLOPE_C0 + delta * (TAP_SLOPE_C1 + delta * TAP_SLOPE_C2);
  endfunction

  // ---- error amplifier ----
  function automatic real ea_offset(input real celsius, input real supply);
    real delta;
    delta = celsius - TRIM_TEMP_C;
    ea_offset = EA_VOS_C0 + delta * (EA_VOS_C1 + delta * (EA_VOS_C2 + delta * EA_VOS_C3))
                + (EA_PSR_C0 + delta * (EA_PSR_C1 + delta * (EA_PSR_C2 + delta * EA_PSR_C3))) * supply;
  endfunction

  function automatic real vtop(input int index, input real celsius, input real supply);
    vtop = vtop0(index, celsius, supply) + ea_offset(celsius, supply) / (tap_slope(celsius) - EA_INV_GAIN);
  endfunction

  // ---- range divider ----
  function automatic real ratio(input logic high_range, input real celsius);
    real delta;
    delta = celsius - TRIM_TEMP_C;
    if (high_range) ratio = RATIO_RNG1_K0 * (1.0 + RATIO_RNG1_K1 * delta);
    else ratio = RATIO_RNG0_K0 * (1.0 + RATIO_RNG0_K1 * delta);
  endfunction

  // ---- follower ----
  function automatic real follower(input logic high_range, input real vin, input real celsius,
                                   input real supply, input real load);
    real delta;
    delta = celsius - TRIM_TEMP_C;
    if (high_range)
      follower = vin + FOL1_VOS_C0 + delta * (FOL1_VOS_C1 + delta * (FOL1_VOS_C2 + delta * FOL1_VOS_C3))
                 + (FOL1_PSR_C0 + delta * (FOL1_PSR_C1 + delta * (FOL1_PSR_C2 + delta * FOL1_PSR_C3))) * supply
                 + (FOL1_GAIN - 1.0) * (vin - FOL1_LEVEL)
                 - (FOL1_ROUT_C0 + delta * (FOL1_ROUT_C1 + delta * (FOL1_ROUT_C2 + delta * (FOL1_ROUT_C3
                    + delta * FOL1_ROUT_C4)))) * load;
    else
      follower = vin + FOL0_VOS_C0 + delta * (FOL0_VOS_C1 + delta * (FOL0_VOS_C2 + delta * FOL0_VOS_C3))
                 + (FOL0_PSR_C0 + delta * (FOL0_PSR_C1 + delta * (FOL0_PSR_C2 + delta * FOL0_PSR_C3))) * supply
                 + (FOL0_GAIN - 1.0) * (vin - FOL0_LEVEL)
                 - (FOL0_ROUT_C0 + delta * (FOL0_ROUT_C1 + delta * (FOL0_ROUT_C2 + delta * (FOL0_ROUT_C3
                    + delta * FOL0_ROUT_C4)))) * load;
  endfunction

  // ---- start-up ----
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

  // ---- noise ----
  // White up to NOISE_BAND_HZ with the rms that the blocks' .noise gives over the band (the
  // flicker's shape is not kept), a new sample each half period of the band's edge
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

  // ---- output ----
  real supply;  // the supply's departure from the one the parameters were taken at
  real load;    // the load's departure from the one the parameters were taken at
  real level;

  always @* begin
    supply = vdd - VDD_FIT;
    load = iload - ILOAD_FIT;
    if (!started || !select_ok || $isunknown(rng)) level = 0.0;
    else level = follower(rng, ratio(rng, temp_c) * vtop(code, temp_c, supply), temp_c, supply, load);
    vref = started ? level + noise_v : 0.0;
  end

endmodule
