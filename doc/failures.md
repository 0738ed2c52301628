# Design failures

Each failure met while building the circuit, with its cause and fix. Figures name the run that made
them; "dev deck" means a short ngspice deck of one block at one corner, not committed.

## Divider taps off the zero-slope VTOP: 29.2 ppm/C at slow
- Seen: the whole sign-off run of `.ci/run`: `tc` 24.2 ppm/C at tt, 29.2 at slow (RNG = 0)
  against 30. A quadratic fit of the tt sweep (VREF against T - 42.5 C) gave a curvature of
  -3.2e-7 V/C2, worth 16.6 ppm/C alone, and a linear residue of -10.3 uV/C.
- Cause: the range divider's taps sat at exactly 2/3 and 5/6 of VTOP (72 units, taps 48 and 60),
  so the trim put VTOP at 1.1997 V, 4.6 mV under the VTOP of zero slope (design review DR-2).
- Fix: V_t = 1.2043 V from that residue (one trim step, 3.0 mV of VTOP, adds 10 uV/C at VTOP);
  taps at 184/277 and 230/277 of 277 equal units (within 0.01 % of 0.8 / V_t and 1.0 / V_t), and
  R4 from 94.4 to 95.0 kohm so that the middle of the trim lands on V_t. `signoff sim ... tc
  --samples 0`: 19.2 / 19.3 ppm/C at tt (RNG 0 / 1, code 16), 17.8 at slow and 17.5 at fast
  (RNG 0); the linear residue at tt is now +4.7 uV/C, the trim's own quantisation.

## Error amplifier: 7 degrees of phase margin in the whole circuit
- Seen: `signoff sim signoff/eistrim.toml ea_stab --corner tt`: crossover 284 kHz, phase margin
  7.1 deg, loop gain 38.6 dB at 1 Hz.
- Cause: the lvt mirror of the first stage, 50/20 um for offset, carries ~11 pF of gate at ~2 uA; its
  pole sat near 300 kHz, with the crossover. Splitting the loop into its parts (core, first stage,
  second stage) showed the first stage losing 90 deg more than its dominant pole by 400 kHz.
- Fix, first try: mirror 35/14 um (490 um2) and the gate capacitor from N1 to VDD raised from
  4 x 20/20 to 4 x 45/20 um: 64 deg at 137 kHz, but the offset sigma rose from 0.32 to 0.364 mV
  (`ea_vos`, 30 samples, tt) against a 0.4 mV limit.
- Fix kept: mirror 42/17 um (714 um2) and 4 x 60/20 um (~39 pF) from N1 to VDD: 64.4 deg at
  103 kHz (dev run of the ea_stab deck, tt). Cost: VTOP's rejection at 10 kHz fell from 53.9 to
  46.8 dB (dev run of the psrr deck, tt, RNG = 0), under the plan's 52 dB for VTOP; at VREF
  46.5 dB against the 40 dB limit.

## Follower: supply rejection of 45 dB with the first Miller capacitor
- Seen: dev deck of the follower alone (tt, 0.8 V in, 20 pF): 45.3 dB at 10 kHz with 4 pF of
  Miller capacitance and a 4 uA tail; crossover 1.7 MHz.
- Cause: with the Miller capacitor from the first stage's output to OUT, N1 must follow VDD for
  M6 to hold its current, so the first stage must drive the capacitor's current; the rejection
  at 10 kHz is then about the loop gain there, GBW / 10 kHz.
- Fix: tail 6 uA and ~3.1 pF (39 x 39 um MIM), crossover ~2.7 MHz: 49.1 dB in the same deck,
  phase margin 68 deg at no load.

## Follower: 0.9 mV of load regulation
- Seen: same dev deck: VREF moved 0.91 mV from 0 to 100 uA.
- Cause: M6 (80/1 um) moved its VSG by ~110 mV over the step, and the first stage (pair L = 4 um)
  had only ~120 of gain to absorb it.
- Fix: M6 as 4 x 50/1 um, near weak inversion (VSG moves less), and the pair at L = 8 um:
  0.50 mV in the dev deck, 0.571 mV in `signoff sim ... loadreg --corner tt --at rng=0`.

## Follower: 1.33 mV of load regulation at the fast corner
- Seen: the first whole `signoff run signoff/eistrim.toml`: `loadreg` 1.330 mV (RNG = 0) and
  1.302 mV (RNG = 1) at fast (ff, 1.98 V, 125 C) against 1 mV; 0.57 mV at tt, 0.51 mV at slow.
- Cause: a dev deck of the follower alone at fast showed its offset moving from +1.34 to -0.08 mV
  over the step: at 125 C the mirror (L = 4 um) leaves the first stage little gain, and M6's
  current rose 2.6 times (62 to 162 uA). A longer pair (L = 16 um) made it worse (1.59 mV), so
  the mirror's rds, not the pair's, sets the gain.
- Fix: sink 100 uA (50 bias units), so a full load only doubles M6's current, and the mirror at
  28.8/6 um: 0.66 mV at fast, 0.35 mV at tt, 0.29 mV at slow in the dev deck, phase margin 68 to
  79 deg, rejection 47 to 51 dB. In the whole circuit: 0.650 and 0.643 mV at fast, 0.400 mV at
  tt (`signoff sim ... loadreg`). Cost: the follower draws ~106 uA, over the plan's 80 uA for it;
  the whole part draws 126.6 uA at tt (`iq`, RNG = 0), under the 150 uA target and the 250 uA
  limit.

## Whole circuit: false operating points
- Seen: `psrr` at tt: "Dynamic gmin stepping failed ... source stepping failed", then the
  transient op stopped at VREF 0.24 V, VTOP 1.02 V; the deck's level check refused the figure.
  Then in `tc` at tt: a DC sweep of temp from -40 C reached the transient fallback, one from 25 C
  down failed at 20 C (VREF 0.244 V), and one operating point a temperature still failed at 20 C;
  the bench's session refuses any point found through ngspice's transient fallback.
- Cause: with gmin at 1e-15 S, Newton did not reliably reach the bandgap's working point: gmin
  and source stepping both failed, at some temperatures and not at others.
- Fix: gmin 1e-12 S in the configuration's options (VREF moves by 0.6 uV at -40 C; all 34
  temperatures then converge directly in a dev run of the tc deck at tt), itl1 = itl6 = 2000, a
  `.nodeset` of VTOP, the divider, the filter and VREF in every operating-point deck and in the
  trim-search deck, and the tc sweep as one operating point a temperature (a single DC sweep of
  temp at gmin 1e-12 ran at tt and fast but stopped at slow on a fatal BSIM4 parameter check, Pclm
  of the start-up's pull-up, dev runs). The level checks stay.

## Noise bench: "Too many iterations without convergence"
- Seen: `noise` at tt: the `.noise` analysis aborted after the operating point had converged.
- Cause: the noise analysis's input source, `vsupply`, had no AC value.
- Fix: `ac 1` on `vsupply` in `benches/noise.sp`.

## Dev loop bench read the loop gain of an earlier run
- Seen: a dev deck that swept the follower's load in a loop gave the same DC gain to five digits at
  0 and 100 uA.
- Cause: it read the voltage-injection result as `ac1.tv`, the first pass's plot, in every pass.
- Fix: keep the plot's name (`set p1 = $curplot`) and read `{$p1}.tv`. The committed loop benches
  make one pass a run, so `ac1` is their own plot.

## Error amplifier: the tail out of saturation at the fast corner
- Seen: dev deck of the whole circuit at ff, 1.98 V, 125 C, code 15, 100 uA load (operating point,
  `@m...[vds]` and `[vdsat]` of every amplifier device): the tail devices M5A/M5B had VDS 205 mV
  against VDSAT 209 mV (-3.7 mV), at both RNG settings; each carried 1.75 uA against 1.88 uA in the
  bias diode.
- Cause: the taps sit at 0.61 V at fast and 125 C, and the lvt pair (60/15 um, W/L 4) needed a VGS
  of 0.41 V at 1.75 uA, which left the tail 205 mV.
- Fix: the pair at the same area as 180/5 um (W/L 36), deeper in weak inversion, so its VGS is about
  90 mV lower. The tail keeps the bias diode's geometry (2/4 um). Least VDS - VDSAT of every active
  amplifier device in the same deck, after the compensation change below: 79 mV at fast (the tail;
  77 to 82 mV over mismatch seeds 1 to 5), 188 mV at tt, 215 mV at slow (the cascodes); the tail
  now carries 1.83 uA against the diode's 1.88 uA at fast. `ea_vos` (30 samples, tt) 0.314 mV with
  the pair change alone.

## Error amplifier: plain Miller compensation misses the supply rejection
- Seen: the amplifier with a Miller capacitor and nulling resistor from N1 to OUT (40 x 40 um MIM,
  res_high_po 1 x 10 um) in place of the gate capacitance to VDD, the pair at 180/5 um. `signoff sim
  signoff/eistrim.toml psrr`: 35.6 / 33.9 dB at tt (RNG 0 / 1), 35.3 / 33.6 dB at slow, 35.1 / 33.4
  dB at fast, against 40 dB; VTOP's own rejection 24.5 dB at tt. `ea_stab`: 61.1 deg at 139 kHz
  (tt), 68.7 deg (slow), 54.0 deg (fast). `noise`: 54.1 / 66.6 uVrms at tt, 51.9 / 64.0 at slow.
  With 30 x 30 um the phase margin fell to 27 deg (tt).
- Cause: the capacitor ties N1 to VTOP above the crossover, so the output device's VSG follows the
  supply and only the loop gain at 10 kHz (about 20 dB) rejects it (design review DR-1).
- Fix: the capacitor returned at the cascodes' sources (cascode Miller) below.

## Error amplifier: cascode Miller compensation kept
- The first stage got lvt cascodes (10/1 um) between the pair and the mirror, biased at VC =
  VGS(MQ) + VGS(MKD) from a quarter bias unit, and the Miller capacitor (4 x 25 x 25 um of MIM,
  about 5.1 pF; the generator draws 30 um at most) runs from OUT to D1, the source of the cascode
  on the INP side. N1 then follows VDD through the mirror, and the supply stays off VTOP.
- Measured with the schematic in the whole circuit: `ea_stab` 64.9 deg at 112 kHz (tt), 72.0 deg
  at 99 kHz (slow), 57.5 deg at 116 kHz (fast); `psrr` 47.0 / 47.0 dB at tt, 46.2 / 46.1 dB at slow,
  47.7 / 47.7 dB at fast (VTOP 53.0, 50.0 and 54.3 dB); `noise` 54.0 / 66.4 uVrms at tt, 51.9 /
  64.0 at slow; `ea_vos` sigma 0.289 mV over 30 samples (tt); `startup` settles in 272 us at tt,
  297 us at slow, 250 us at fast. The gate-capacitance version with the same pair gave 62.8 / 61.2 /
  64.3 deg, 46.8 / 46.7 dB at tt and 46.2 / 46.1 dB at slow (VTOP 48.7 dB), and the same noise.
- Cost: the cascode bias draws about 2.2 uA more (`iq` 129.4 uA at
  tt, RNG 0). The crossover at slow (99 kHz) is just under the plan's 0.1 MHz, and VTOP's rejection at
  slow (50.0 dB) is under the plan's 52 dB; both rows are met.
- Side effect on `tc`: 22.2 / 22.3 ppm/C at tt (was 19.2 / 19.3), 18.4 at slow, 20.7 at fast (`signoff
  sim ... tc --samples 0`), under 30. The old amplifier's input offset drifted from -43 to +97 uV
  over -40 to 125 C (dev deck, tt, code 15), and the zero-slope VTOP V_t behind the divider taps
  and R4 was found with that drift in it; the new amplifier drifts from -6 to +14 uV, so V_t has
  moved. Over 30 mismatch samples at tt the worst TC is 55.3 ppm/C (was 48.9) against 80, and the
  worst VREF after trim -0.135 %.

## Error amplifier layout: metal3 near the MIM and labels off their metal
- Seen: signoff's DRC of the first drawing: Magic's capm.11 (MIM cap to unrelated metal3 under
  1.34 um) where the bottom plates were joined by metal3 tabs at their left edge, and met3.2
  between two VDD stubs 0.18 um apart. Then LVS: OUT and NB had no net in the layout.
- Cause: Magic takes metal3 beside the cap as unrelated even when it touches the bottom plate; the
  OUT and NB trunks are as short as one track, and their labels sat beside the metal.
- Fix: the bottom plates joined through the generator's own metal4 strip at their right edge,
  stubs of one net kept apart as those of two nets, and each label on its trunk's via.

## Trim out of reach with the poly sheets apart
- Seen: `python3 -m eistrim.spread --rng 0 --case drawn --case apart_high --case apart_low --corner tt`
  on the first circuit (commit 6b24229 of an earlier try, not in this history, with eistrim/spread.py added; f = 0.5 of R4 in
  res_generic_po, trim string in res_generic_po), RNG 0, tt.
  With res_high_po at +10.5 % and res_generic_po at -7.5 % (3 sigma each, apart) the middle of the
  codes read -3.48 % on nominal devices and code 31 only -0.53 %, so no code reached 0.8 V; 27 of
  the 31 searches failed (nominal devices and the 30 mismatch samples). The opposite pair read
  +4.23 % and trimmed at code 2 on nominal devices; two of its samples sat more than 5 % high
  untrimmed. With both sheets drawn for each of the 30 samples the middle spread +0.24 +- 3.62 %
  (3 sigma) and every search passed.
- Cause: the ratio R4/R1 follows the ratio of the two sheets by the generic share f, so with the
  sheets apart VTOP moves by about 7 f % (3.5 % at f = 0.5) against a reach of 3.875 %, before the
  mismatch samples (about 0.47 % sigma here) and the corners. The trim string was res_generic_po
  while R1 is res_high_po, so a step (dR VT ln 8 / R1 at the tap) followed the same ratio and the
  32 codes spanned 6.0 % instead of 7.6 % exactly when VREF read low (design review R3-5, R3-7).
- Attempt 1, a series string of res_high_po units: not drawn. A high_po unit has a zero-TC head of
  346 ohm um / (w + 0.16), 220 ohm at w = 1.41 um and 59 ohm at the widest 5.73 um, against steps
  of 40 to 56 ohm.
- Attempt 2, kept for the string: the 31 graded units are res_high_po at R1's width (1.2 to 1.7
  kohm, 4.3 to 6.1 um) and hang across one high_po section RS of 1.5 kohm in R4A, so each unit is
  30 steps and the tap moves by one step. The twin string in R4B has TB in its unit 15, drawn as two
  halves of two parallel units each. With f still at 0.5 this alone leaves the sheets' effect on
  the middle of the codes.
- Attempt 3, f = 0.33 (five R1-size units above the string, R4 95.0 kohm):
  `python3 -m eistrim.spread --case kit --case apart_high --case apart_low --samples 0 --rng 0`
  read -2.47 % to +3.63 % on nominal devices with the sheets apart; at slow code 0 read only
  -0.41 %, less margin than the mismatch samples take (up to 1.2 % over 30 samples above).
- Fix kept: f = 0.23 (six R1-size units above the string, 22.4 kohm of generic poly in eight
  straight units a branch) and R4 97.3 kohm, which centres the codes 0.4 % under nominal at tt so
  that the slow corner's high reading and the fast corner's low one share the reach. The same dev
  run at R4 97.2 kohm read -2.16 % to +2.25 % with the sheets apart at all three corners, code 31
  at least +1.40 % and code 0 at most -1.72 %. In a `make spread` at commit 182825b of an earlier try (not in this
  history; the run on the present circuit is `doc/spread.md`), every one of its 618 searches found a code: with the sheets apart and the mismatch samples, code
  31 read at least +0.59 % (fast) and code 0 at most -1.00 % (slow), and with both sheets drawn for
  each sample the middle spread -0.21 +- 2.12 % (3 sigma) at tt.
  Cost: `tc` at nominal devices moved from 19.2 / 17.8 / 17.5 ppm/C (tt / slow / fast) to 20.0 /
  21.0 / 20.2, and the divider's taps had to follow the zero-slope VTOP (next entry).

## Zero-slope VTOP moved with the generic share
- Seen: `signoff sim signoff/eistrim.toml tc --corner tt --samples 0 --at rng=0` after f went from
  0.5 to 0.33 at R4 95.0 kohm: 34.7 ppm/C, and a quadratic fit of the sweep gave a linear residue of
  -20.5 uV/C at VREF.
- Cause: R4/R1 rises by about f x 378 ppm/K, which adds slope at the middle of the range as well
  as curvature; less f took about 31 uV/K from VTOP.
- Fix: the zero-slope VTOP found again from that residue (one step, 3.0 mV of VTOP, adds 10 uV/C),
  twice: 1.2150 V at f = 0.34, then 1.2204 V at f = 0.23 (residue -14.0 uV/C at VREF). The divider
  generator now picks the shortest equal-unit string with both taps within 0.01 % of 0.8 / V_t and
  1.0 / V_t (238 units, taps 156 and 195). `signoff sim ... tc --corner tt --samples 0`: 20.05 /
  20.06 ppm/C (RNG 0 / 1), linear residue -0.7 uV/C.

## Drawn string units of two lengths came out alike
- Seen: `signoff run signoff/ptat_core.toml --only drc,lvs`: LVS found RTA25 at 4.335 um in the
  schematic and 4.4 um in the layout, and RTA5 at 5.64 against 5.72 um.
- Cause: Magic's device generator names each cell by a short hash of its parameters. Lengths 4.335
  and 4.395 um got one name, so the second unit redrew the cell that the first already used.
- Fix: layout/ptat_core.tcl renames each generated cell after its device at once. LVS then matched.

## Idle current read inside the start-up settling
- Seen: the review of the first whole circuit. `iq` averaged the supply current over 250 to 300 us,
  while `startup` settles at 276 to 310 us from the same 10 us ramp.
- Cause: the window was set before the start-up's settling time was known, and nothing in the deck
  showed that the circuit had settled.
- Fix: the mean over 600 to 700 us, and no figure unless VREF moved by less than 0.1 % and the
  current by less than 1 % between the two halves of the window. Every measure is preset to a value
  that those checks refuse. `signoff sim signoff/eistrim.toml iq --corner tt --at rng=0` gives
  127.2 uA, as before, with VREF and the current equal to five digits over the window.

## Start-up bench could print the first run's settling time
- Seen: reading `benches/startup.sp`. Its two runs (10 us ramp, then all-zero state) share the name
  of the settling measure, and a failed `meas` keeps the earlier value, so a second run that never
  crossed would have printed the first run's time.
- Fix: each run presets the measure in its own plot to -1 and refuses it unless the last crossing
  lies inside the run with 100 us of settled VREF after it. A refused run echoes an error line, which
  voids it. `signoff sim signoff/eistrim.toml startup --corner tt --at rng=0` gives 275.9 us from
  the ramp and 268.4 us from the all-zero state, and `--corner slow --at rng=1` gives 309.6 and
  301.5 us.

## Error amplifier tail at the edge of saturation at the fast corner
- Seen: the new headroom row, `signoff sim signoff/eistrim.toml headroom --corner tt,slow,fast`. The
  least VDS - VDSAT over the error amplifier and the follower is 118.8 mV at tt and 124.2 / 190.4 mV
  at slow (RNG 0 / 1), but -3.7 mV at fast at both RNG, at one tail device of the error amplifier
  (VDS 205.2 mV, VDSAT 208.9 mV). The follower keeps at least 124 mV at all three corners.
- Cause: the tail (nfet_01v8, 2/4 um, 1.75 uA) sits under a pair whose source follows the sense taps
  down at 125 C, while its VDSAT rises with temperature.
- Fix: the error amplifier's pair at 180/5 um (the same area, W/L 36), whose lower VGS leaves the
  tail about 80 mV more (entry "Error amplifier: the tail out of saturation at the fast corner").

## Zero-slope VTOP moved again with the Miller amplifier
- Seen: `signoff sim signoff/eistrim.toml tc --corner tt` on the merged circuit (the mended core
  with f = 0.23 and V_t = 1.2204 V, the cascode Miller amplifier): 22.65 / 22.71 ppm/C (RNG 0 / 1),
  where the core alone had given 20.05 with the old amplifier. A quadratic fit of the sweep gave a
  linear residue of +6.1 uV/C at VREF (+9.4 uV/C at VTOP) and a curvature of -3.6e-7 V/C2.
- Cause: V_t had been found with the old amplifier, whose input offset drifted by about 140 uV over
  the range (entry "Error amplifier: cascode Miller compensation kept").
- Fix: V_t = 1.2176 V (one trim step, 3.0 mV of VTOP, adds 10 uV/C at VTOP, so the slope vanishes
  2.8 mV lower), range divider at 207 units with taps 136 and 170 (scripts/rng_div.py).
  `signoff sim signoff/eistrim.toml tc --corner tt --samples 0` with the core and the amplifier
  extracted: 19.28 / 19.17 ppm/C at code 16.

## Start-up bench: VREF below ground at power-up
- Seen: the start-up curve of `make plots` (`signoff sim signoff/eistrim.toml startup --corner tt
  --samples 0`): VREF started at -0.56 V and stayed below ground for the first 6.7 us.
- Cause: the bench's load was an ideal 100 uA sink, which pulled the 20 pF below ground before the
  follower could source; no ADC reference input does that.
- Fix: the ADC reference input as a resistor of VREF's level over 100 uA (8 or 10 kohm) beside the
  20 pF in `benches/startup.sp` and `benches/startup_ramp.sp`: 100 uA at the level, none at 0 V.
  `signoff sim signoff/eistrim.toml startup --corner tt --samples 0 --at rng=0` gives the same
  settling time as before (269.05 us from the ramp, 261.76 us from the all-zero state). The
  start-up records of `doc/crossings.md` were run with the ideal sink and were not run again.

## Decoder flow stopped at the power grid
- Seen: the first `signoff sim signoff/eistrim.toml flow`: the stock flow stopped in the power grid
  with PDN-0185; sized by utilisation, the decoder's core was 27 um wide.
- Cause: the platform's met4/met5 straps need a wider core than 44 logic cells fill.
- Fix: a 70 um die with a 60 um core in `flow/config.mk`.

## Icarus 13 crashed in the decoder bench
- Seen: `vvp` stopped with a segmentation fault in `of_IX_GETV_S`, and an automatic task with delays
  wrote the wrong element of an array.
- Cause: Icarus's handling of automatic tasks that wait.
- Fix: static tasks and module-level loop variables in `tb/trim_dec_tb.sv`.

## OpenROAD crashed counting fanout
- Seen: `sta::max_fanout_violation_count` crashed in `CheckFanouts` when called before
  `report_check_types` in the flow's timing script.
- Fix: `flow/final_sta.tcl` runs the report first.

## Model: the first fit missed the end codes by 0.4 mV of VTOP
- Seen: the first run of the model bench (`signoff sim signoff/eistrim.toml model --corner tt --at
  rng=0`), with VEB1(T) = VG0 - (VG0 - VEB0) T/T0 - (eta - 1) VT ln(T/T0), P(T) as PTAT times a
  quadratic, and VTOP = VEB1 + P g(c): residuals of 30.7 uV (VEB1) and 102.9 uV (P) over 12
  points, and codes 0 and 31 off by up to 369 uV of VTOP at 125 C with g(c) from 27 C alone
  (0.43 mV at code 0 in a dev sweep of the core loop every 5 C).
- Cause: the branch current follows 1/R1 as well as T, which the eta term alone can't follow; P
  carries a cubic share from the base currents and the resistor ratio; and the trim string is
  res_high_po alone while R4 mixes both poly sheets, so the trimmed share of P has a temperature
  coefficient of its own.
- Fix: a VT (T - T0) term in VEB1 (3.2 uV), a cubic P (42 uV, 45 uV of VTOP), and the trimmed
  share's own TC fitted on codes 0 and 31 at six temperatures (end codes within 49 uV of VTOP).
  Same command: the model within 0.029 mV of the transistors at code 16.

## Whole circuit: every operating point through gmin stepping
- Seen: one `tc` run took 238 s on the schematic (`signoff sim signoff/eistrim.toml tc --schematic
  --corner tt --samples 0 --at rng=0 -j 1`, commit 1a13e4c), against about 13 s on the circuit of
  commit 42c5f2a. Its ngspice.log: at every operating point Newton spent its 2000 iterations and
  failed, dynamic gmin stepping failed at most points, and true gmin stepping finished them. The
  62-minute CI run of commit 7552a51 spent most of its time there.
- Cause: Newton starts from zero on every node without a nodeset. There the error amplifier's N1,
  the gate of its PMOS output device, holds that device fully on and drives VTOP to the supply. The
  cascode sources D1 and D2 reach ground only through channels that are off at that start.
  Found by restarting Newton from a converged solution with the nodesets of one group of nodes at
  a time: those of the error amplifier alone brought the point back in 37 iterations, and N1 with
  D1 and D2 were enough. At mismatch sample 28 the follower's N1 did the same (the tc runs of that
  sample took 311 and 380 s in `signoff run signoff/eistrim.toml`, commit 4aa8d7f).
- Fix: a `.nodeset` of both amplifiers' N1 (VDD - 0.75 V and VDD - 0.7 V) and of D1 and D2
  (0.6 V) in every whole-circuit deck and in the trim search, beside the existing ones. Each point
  still solves its own operating point and is still held to its level. The same `tc` run now
  takes about 12 s, with no gmin stepping at any point of the 62 runs at tt with mismatch samples
  (`signoff sim signoff/eistrim.toml tc --corner tt --at rng=0,1 -j 6`, 2 minutes, commit 3c226d1,
  figures unchanged: tc_mismatch 47.04 ppm/C worst). The model's core deck drops its `noopiter`
  work-around for the same failure.

## Error amplifier tail short of headroom at fs, 125 C, 1.7 V
- Seen: `headroom` at the crossing fs, 125 C, 1.7 V, resistors and capacitors low, code 15, core
  and amplifier extracted (`signoff sim crossings/crossings.toml headroom --corner
  fs_hot_low_rc_low --samples 0`, commit 4aa8d7f): the tail (nfet_01v8 2/4 um, about 1.75 uA)
  at VDS 253.5 mV against VDSAT 209.5 mV, 44.0 mV against the row's 50, both RNG.
- Cause: every device of the NB_EA bias family was 2/4 um (W/L 0.5), so the tail ran in moderate
  inversion with a large VDSAT, while the sense taps' common mode, less the pair's VGS at 125 C,
  left TAIL at 0.25 V. The fix at ff (R3-1) had only moved the pair.
- Fix: the whole family at 4/4 um (the bias diode MD1, the follower's bias copy MF1, the tails
  M5A/M5B, the cascode bias MB and the start-up's sense MNS), so every current ratio stays, and RB
  from 300 to 336 um to hold the unit current at 1.68 uA (tt); the drawing follows (LVS matched).
  Same command: VDSAT 155.8 mV, 96.4 mV of headroom at the tail; 90.7 mV least over every
  crossing and corner (the follower's tail). Cost: the lower diode VGS releases the start-up about
  25 mV lower in VTOP, and the tap difference held by the injector fell from 16.5 to 10.6 mV at
  ss, -40 C, 1.7 V, resistors low (limit 5) and from 21.0 to 18.0 mV at slow.

## Model: the error amplifier's bench open-loop at its output
- Seen: the first error-amplifier bench of the model's block benches drove the amplifier's inputs
  from sources and left VTOP free, loaded by the core, the bias, the start-up and the divider, and
  searched the input difference that puts VTOP at the core's balance. At tt the search ended on
  ngspice's transient fallback at 27 C, and at -42.5 C it reported a gain of 6.8e7 from the last
  steps of its search (a run of the bench during this work, before commit c86cf24; not kept).
- Cause: with the bias fed from VTOP, VTOP is a node of high and even positive feedback inside the
  amplifier and its bias: open at the output, the operating point is ill-conditioned.
- Fix: VTOP held by a source (through 10 ohm) at the core's balance, and the search made on the
  current that source carries: the input difference at which the amplifier just carries its load
  is the offset; the slope of that current against the inputs is its transconductance, and against
  VTOP its output conductance, of either sign with the bias's feedback. Every operating point then
  converges by Newton (`eistrim/model/ea.py`, commit c86cf24).

## Model: the supply term short of the part's own
- Seen: with the supply terms taken from the error amplifier's and the follower's benches alone,
  each as the slope at the corner's own supply, the model's change of VREF from 1.7 to 1.98 V fell
  short of the transistors' at every temperature and corner, most at 125 C, and beyond the 20 uV
  of the row `model_supply_step` at fast (a run of the model bench during this work, before commit
  c86cf24; not kept).
- Cause: two. The core's balance itself moves with the supply, which reaches the core alone through
  the trim switches (the core bench ran at one supply); and a slope taken at 1.98 V (fast) is not
  the chord to 1.7 V.
- Fix: the core bench takes its balance at two supplies too, and every block's supply term is the
  slope at the middle of the specification's range, 1.84 V, from 50 mV either side, which for a law
  with some curvature is the chord from 1.7 to 1.98 V (commit c86cf24). In the CI run of commit
  b348b10 the core's term is 14 to 51 uV/V at VTOP over temperature and the three corners (the model
  bench's log), and the supply step misses by 3.1 uV at most, of the 20 allowed.

## Model: the amplifier's transconductance from a halved end value
- Seen: the known-answer test of the root search (`tests/test_model.py`) found that the bracket it
  returns, from which the error amplifier's bench takes its transconductance, could hold an end's
  value halved: on x^3 + x - 0.5 over [0, 2] it returned 0.00767 where the function is 0.01534.
- Cause: the Illinois rule halves the weight of an end kept twice running, and the code halved the
  stored value itself.
- Fix: the weights apart from the measured values (`eistrim/model/numerics.py`, commit c86cf24);
  the test passes.

## Drawn core: the planted circuit fault no longer applied
- Seen: `git apply --check tests/faults/generic_in_r1.patch` on commit e3f6672: "patch failed:
  scripts/ptat_core.py:133".
- Cause: the curvature lever's commit added R_NL and R3 after R1 in the generator, so the patch's
  context no longer matched; its part in the drawing would not have applied to the redrawn
  `layout/ptat_core.tcl` either.
- Fix: both faults of the core remade on the new files, each planting the same fault (commit
  3977e55); `signoff run signoff/ptat_core.toml` catches them, by LVS and by `tc` at 68.97 to
  84.03 ppm/C.

## Drawn core: B's crossing left 11 ohm in the B branch
- Seen: the first redraw with the lever (not committed), `python3 scripts/ptat_core_rx.py`: B,
  from R4BL's end to R1's end, 10.8 ohm of metal and vias.
- Cause: R4AL, R4BL and R1 all run from top to bottom, so that A and C leave downward into the
  array; B must then cross row H once. Its track in channel Q lay low (tracks in name order), so
  R4BL's stub crossed the channel in metal1, and the crossing had 1 um metal with 2 x 2 cuts.
- Fix: a channel's tracks ordered by the side their stubs come from, the wide and strapped nets
  outermost; TA0, SB0, A, B, C and TB 1.3 um wide with 3 x 3 cuts: B 5.48 ohm (commit 3977e55).
  The B branch keeps 4.35 ohm more metal below the taps than the A branch, 0.040 % of R1.

## Resistance extraction: the pnp's Emitter label joined Q1's emitter to port A
- Seen: the first figures of `scripts/ptat_core_rx.py` gave A 2.0 ohm of metal and vias from R4AL
  to Q1, half a count of its stub, cuts and drop (about 4 ohm), and C 1.3 ohm; once the inner
  nets were labelled, `extresist` gave no network for C or SB0 at all.
- Cause: ext2spice writes a subcell's label inside a net (the pnp cell's Emitter) under the net's
  own name, so the SPICE netlist joined Q1's emitter metal to port A's node and Q2's emitters to
  C's label, shorting the drop; and `extresist` follows only nets that hold a port.
- Fix: the script reads the resistors from Magic's `.res.ext`, where those nodes keep their own
  names, and makes C and SB0 ports in its flattened copy before extracting: A 4.30 ohm, C 3.17
  ohm (commit 3977e55).

## vi: x3 spread 0.025 over mismatch with a bare current mirror
- Seen: `signoff sim signoff/eistrim.toml vi_law --corner tt --schematic --samples 30` on vi's
  first cut (MP1, MP2A and MP2B lvt 8/4 um on VDD, given only its sense pin S3): x3 from -0.1671
  to -0.1416, sigma 0.0074, six of 30 samples outside the band of +-0.01 about the tt value
  (-0.1544), whose 0.02 is about 6 ppm/C of slope that the 27 C trim can't see. X3 sat up to 9.8
  mV off VTOP.
- Cause: the copy ratio k = I3 / (2 I_MP1) carries the devices' threshold mismatch as ln k ~ dVth
  gm / I (lvt pfet, 10.9 mV um: 1.9 mV a device at 8/4), and gm / I falls as T rises (1 / n VT in
  weak inversion, the overdrive's T^0.75 in strong), so the ratio error is also a temperature
  exponent, d ln k / d ln T ~ -ln k, about 0.7 % a sigma here. R3's law alone gives -0.156.
- Fix: source degeneration, four res_high_po units of R1's size under each of MP1, MP2A and MP2B
  (I RS = VTOP x 4/26 = 0.17 V, flat over temperature and corners): the ratio error falls to dVth /
  (I RS + I / gm) and its temperature law to dVth (I / gm) / (I RS + I / gm)^2. Same bench: x3 from
  -0.1599 to -0.1534, sigma 0.0013; -0.1564 at tt, -0.1548 at slow, -0.1580 at fast.

## vi: amplifier's output pinned at the tail at slow once degenerated
- Seen: `signoff sim ... vi_stab vi_law --corner slow --schematic` with the degeneration at five
  units (0.21 V) and the first amplifier: X3 26 mV under VTOP, loop gain 13 dB at 1 Hz, G at 0.547
  V against the tail T at 0.526 V (dev run of the vi_stab deck's operating point at slow).
- Cause: MP1 needed VSG 0.94 V (lvt pfet at ss, -40 C, 1.7 V, its body on VDD under 0.21 V of
  back bias), and G can fall no lower than the tail, VTOP less the lvt pair's VGS.
- Fix: the pair as nfet_01v8 8/4 um (a larger VGS puts T at 0.45 V; matching 3.36 against 5.46 mV
  um), MP1, MP2A and MP2B at 16/4 um with their bodies on their own sources, and four units of RS
  (0.17 V): G 0.24 V above T at slow, 0.17 V at sf, -40 C, 1.7 V, the least of ten corner
  crossings in a dev run of the vi_stab deck.

## Curvature lever: a second resting state of the core at cold
- Seen: with vi's first cut released by the start-up's own release (its inverter's output), the
  whole circuit's `tc` bench at tt (RNG 1, schematic, not committed) found VREF about 0.74 V at
  -40 C instead of 1.0 V, and a transient from that operating point (dev deck, 5 ms) stayed there:
  VTOP about 0.82 V, the taps balanced, vi on. The 10 us start-up itself went to the right state.
- Cause: with I3 at full strength while the core runs far below its working current, R_NL pushes
  about 2 uA into Q2 and holds C, and with it TB, up. In the core alone (dev deck: VTOP from a
  source, code 16, vi's enable tied on), INA - TB is negative below about 0.85 V of VTOP at -40 C
  and at most +5 mV above it; with vi off it is +25 mV there. The start-up lets go at about 0.78 V
  (`startup_hold`'s held state), below that edge, so vi came on where the core with the lever
  pulls the wrong way.
- Fix, first try (not committed): vi's own release, a copy of the bias current on NB against a
  pull-up 2.5 times the start-up's. At -40 C it released at about 1.03 V at ss and 1.7 V, 1.15 V
  at tt and not at all up to 1.25 V at ff and 1.98 V (dev deck of the core alone): a PMOS pull-up
  from VDD is no reference for a window from 0.85 to 1.1 V.
- Fix kept: a comparator in vi releases it once Q1's emitter A lies below VH, a tap of the range
  divider at 0.83 of VTOP, that is once R4 drops a sixth of VTOP (the core conducts). Q1's VEB
  sets the release, as it sets the edge: about 1.0 V at -40 C at tt, ss and ff alike (dev deck),
  between the edge and the working VTOP of 1.116 V. Its load mirror is 1.2 : 1, so vi stays off
  while NB carries nothing. The release and the edge are measured by the lever bench
  (`doc/lever.md`).

## Curvature lever: Newton at cold through ngspice's transient fallback
- Seen: `signoff sim signoff/eistrim.toml tc --corner slow --schematic` (not committed): the
  operating points at -35 and -40 C came only from ngspice's transient fallback (VREF 0.33 V),
  which the bench refuses.
- Cause: vi's output G, the gate of MP1 and its copies, reaches ground only through vi's amplifier,
  which is off at Newton's all-zero start, as the amplifiers' N1 nodes (see "Whole circuit: every
  operating point through gmin stepping").
- Fix: G nodeset at VDD - 0.9 V, with X3 at 1.12 V and EN at VDD, in every whole-circuit deck, the
  trim search and the model's block benches; every point keeps its level check. In the model's
  comparison of every code at -40 and 125 C, a jump from one code at 125 C to the next at -40 C
  still ended in the fallback at slow; the codes are now run one temperature at a time.

## Range divider: no string within 0.01 % of both taps at the new V_t
- Seen: `python3 scripts/rng_div.py` stopped: no string of 150 to 399 units had both taps within
  1e-4 of 0.8 / V_t and 1.0 / V_t at V_t = 1.1145 V.
- Fix: taps within 0.02 % (0.2 mV of VTOP, 0.7 uV/C of slope, under a tenth of a ppm/C), strings
  from 100 units: 117 units, taps 84 and 105, VH at 97.

## Core: xschem netlisted the old ports
- Seen: ngspice "Too many parameters for subcircuit type ptat_core" after E3 and X3 were added.
- Cause: with top_is_subckt, xschem takes a cell's .subckt pins from its symbol, and
  xschem/ptat_core.sym still had the old ones.
- Fix: the symbol typed again (`make symbols`) with every port change; the symbols are committed
  beside their schematics.

## vi: the copy's ratio moved with the supply
- Seen: the model's block bench at tt (not committed): the core's supply term 305 to 1100 uV/V at
  VTOP, against 14 to 51 before the lever, and `model_supply_step` 36 uV against 20.
- Cause: MP1 and its copies MP2A and MP2B (lvt 8/4 um) sat at VSD 0.59 and 0.98 V at 1.7 V; their
  output conductances differ, so the copy's ratio moved 0.64 %/V with the supply (dev deck, tt,
  VTOP held), and through beta VT d ln I3 that is about 1 mV/V at VTOP.
- Fix: longer devices (L 8) and then the degeneration that vi's x3 needed ("vi: x3 spread 0.025
  over mismatch"), and the model's supply term for the core taken as the chord from 1.7 to 1.98 V:
  the core's law bends (steeper near 1.7 V), so a slope at 1.84 V is not its chord.

## Planted fault R_NL to Q1's emitter: refused, not caught
- Seen: `signoff run signoff/ptat_core.toml` with the fault R_NL from A to E3 under `tc`: "no item
  of spec:tc went from pass to fail", every run an error: VREF +17.7 % at the middle code, out of
  the trim's reach, refused by the bench's level check.
- Cause: with R_NL on A the lever's current lands in Q1 and moves the balance far more than its
  curvature; every whole-circuit bench then refuses the operating point, and an error is no catch.
  The start-up deck, whose row `startup_level` exists to judge the level, also voided its own run
  with an error line whenever VREF ended off its level, so that row could never fail by its figure.
- Fix: the start-up deck keeps the final error and gives no settling time when VREF is off its
  level (`startup_settle` then has no figure and fails); the fault stands in `signoff/eistrim.toml`
  under `startup_level`, which it misses at +17.5 % (tt, dev run of the patched copy).

## Curvature lever: more noise, noise_stretch missed
- Seen: `signoff sim signoff/eistrim.toml noise --corner tt --schematic` on commit 1137369: 92.7 and
  115.6 uVrms (RNG 0 and 1) against 55.7 and 68.6 before the lever; the row's limit is 150, the
  stretch row's 90.
- Cause: a .noise run of the same deck with every device's share: Q1's flicker gives 69 of the 92.7
  uVrms. The lever lowers the core's own gain S = d(INA - TB)/dVTOP (magnitude 0.047 to 0.058 over
  temperature in the model's block bench; in the core alone at -40 C about 49 mV/V near the working
  point with vi on against 70 with it off, dev deck): a rise of the branch current lowers I_NL,
  which takes back part of the B tap's rise, so Q1's noise at A appears larger at VTOP; and Q1 runs
  at 3.6 uA instead of 5.0. vi's own devices give about 2 uVrms.
- Not fixed: the loss of gain comes with the lever's weight (both follow 1 / R_eff), and Q1 is one
  unit of the largest pnp the kit draws. The row itself is met; the stretch row is printed missed.

## Lever: curvature left over its budget
- Seen: `make lever` (doc/lever.md, the core alone at tt on the schematic): with the committed lever
  (R_NL 2 x 36 um, R3 26 units, I3 7.8 uA) VTOP(T) at code 16 keeps 5.54 ppm/C after a straight-line
  fit, 5.51 ppm/C box TC at its zero-slope code; the least of the fifteen variants is 4.92 ppm/C
  (R3 20 units, zero-slope code 23). The plan "Eistrim architecture" (section "Principle (as built)",
  curvature lever 2) budgets 4 ppm/C for the curvature residual; a trial outside the project had
  found about 3 ppm/C near these values.
- Cause: not vi. A dev deck of the same bench with vi replaced by an ideal copy of 2 VTOP / R3 (a
  controlled source holding R3's top at VTOP and twice its current into E3) left 5.39 ppm/C with the
  same residual, and vi holds X3 only 2.4 to 2.9 mV under VTOP from -40 to 125 C. What is left is a
  parabola that the lever does not take out and a droop at the hot end (at code 16, -0.35 mV against
  the line at 115 C, -0.75 mV at 125 C) that no R_NL or R3 of the table removes.
- Fix: open. The lever's two numbers alone do not reach the budget; the core's other terms (the
  res_generic_po share, R4 re-centred with R_NL found again) are not changed by this bench.

## Lever bench: vi's release searched on its enable
- Seen: the first runs of `lever_cliff` (`signoff sim ... --schematic`, before commit f3979bc): at tt
  a regula falsi on EN - VDD/2 found no zero within 1 uV after 60 steps (its bracket 0.6 fV wide);
  at fast, -40 C, the operating point at the interpolated crossing came only from ngspice's transient
  fallback, which the bench refuses, after dynamic gmin, true gmin and source stepping failed.
- Cause: EN is the output of vi's comparator and inverter. It steps from 0 to VDD within a fraction
  of a microvolt of VTOP, and at its middle both stages sit at their switching point, where Newton
  from scratch does not converge.
- Fix: the release is bracketed by bisection on the VTOP source to 0.1 mV, no operating point runs at
  the crossing itself (the VTOP node is read linear between the bracket's ends), and a cut that finds
  no operating point is moved to 0.3 or 0.7 of the bracket before the run fails
  (`eistrim/lever.py`, commit f3979bc).
