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
