# Corner crossings and start-up beyond the 10 us ramp

The commits that this record names are of an earlier try, whose work came into this history as
one commit (2994b1a); they are not in this history, and the runs were not made again on it.

The sign-off corners put every extreme together: slow is ss, 1.7 V, -40 C with high resistors and
capacitors, and fast is ff, 1.98 V, 125 C with low ones. A circuit can pass both and still fail where
the specification's ranges meet the other way round, for example fast transistors at the low supply
and the hot end. We run every block's shortest bench, and `tc` at both RNG settings, once at each of
these crossings, outside CI:

| Corner | Process | Supply | Temperature | Resistors and capacitors |
|---|---|---|---|---|
| ss_cold_high | ss | 1.98 V | -40 C | nominal |
| ff_hot_low | ff | 1.7 V | 125 C | nominal |
| ss_cold_low_rc_low | ss | 1.7 V | -40 C | low |
| ff_hot_high_rc_high | ff | 1.98 V | 125 C | high |
| ff_cold_low | ff | 1.7 V | -40 C | nominal |
| sf | sf | 1.8 V | 27 C | nominal |
| fs | fs | 1.8 V | 27 C | nominal |

The corners are defined in `crossings/crossings.toml`, which includes the project's sign-off
configuration and adds them, so CI (which runs every configuration in `signoff/`) never runs them.

    make crossings            # at most 2 runs at once; JOBS=8 make crossings for more

The target runs the benches below at the seven corners, nominal devices (no mismatch samples), and
then the start-up runs of the last section. Every group runs even when an earlier one misses a row,
and the target fails at the end if any missed. The tables that signoff writes are
`build/crossings/corners/spec/table.md`, `build/crossings/ramps/spec/table.md` and
`build/crossings/offsets/spec/table.md`. In the run recorded here the three groups were started by
hand with the target's own `signoff sim` commands, 4 runs at once each and side by side: the corners
took 34 minutes, the ramps 5 and the offset runs 1.

The benches are `tc` and `trim` (PTAT core, trim string, trim multiplexer and decoder), `psrr` and
`noise` (range divider, filter, follower), `loadreg`, `ea_stab` (error amplifier), `fol_stab`
(follower), `headroom` (both amplifiers), `startup_hold` (start-up) and `trim_mux_ron` (trim
switch). `tc` and `trim` trim and step the codes at 27 C and sweep the temperature themselves, so
for them only the process, the supply and the passives of a corner count. This is why ff_hot_low and
ff_cold_low give the same figures there.

## Results

All figures below are from the corners group of `make crossings` on commit 4b8a676 (`signoff sim crossings/crossings.toml
tc trim psrr noise loadreg ea_stab fol_stab headroom startup_hold trim_mux_ron --corner
ss_cold_high,ff_hot_low,ss_cold_low_rc_low,ff_hot_high_rc_high,ff_cold_low,sf,fs --samples 0 -j 4`),
with the PTAT core and the error amplifier extracted from their layouts and every other block as its
schematic, as in the sign-off runs. Where a row has two figures at a corner they are the least and
the greatest over RNG (and, for `fol_stab`, the 0 and 100 uA loads). Every run converged and passed
its level check, and every binding row is met at every crossing.

| Row | Limit | ss_cold_high | ff_hot_low | ss_cold_low_rc_low | ff_hot_high_rc_high | ff_cold_low | sf | fs |
|---|---|---|---|---|---|---|---|---|
| VREF after trim (%) | +-0.3 | 0.076 to 0.081 | -0.116 to -0.113 | 0.072 to 0.077 | 0.021 to 0.025 | -0.116 to -0.113 | 0.016 to 0.020 | 0.052 to 0.056 |
| TC (ppm/C) | 30 max | 19.90 to 19.96 | 21.25 to 21.41 | 21.55 to 21.60 | 20.02 to 20.20 | 21.25 to 21.41 | 23.97 to 24.03 | 21.82 to 22.14 |
| PSRR at 10 kHz (dB) | 40 min | 47.9 | 45.8 | 49.0 to 49.2 | 44.4 | 47.8 to 47.9 | 47.3 to 47.4 | 46.7 |
| Noise (uVrms) | 150 max | 51.5 to 63.6 | 60.9 to 74.7 | 50.3 to 61.9 | 62.2 to 76.2 | 61.2 to 75.9 | 78.1 to 96.9 | 46.3 to 56.5 |
| Load regulation (mV) | 1 max | 0.327 to 0.328 | 0.684 to 0.690 | 0.310 to 0.314 | 0.724 to 0.733 | 0.369 to 0.372 | 0.377 to 0.381 | 0.443 to 0.444 |
| Error amplifier phase margin (deg) | 45 min | 66.4 | 61.2 | 63.1 | 65.0 | 64.0 | 64.8 | 60.7 |
| Follower phase margin (deg) | 45 min | 69.9 to 75.6 | 61.5 to 68.4 | 63.3 to 68.9 | 66.9 to 73.8 | 66.1 to 72.6 | 66.7 to 73.3 | 62.6 to 69.0 |
| Smallest trim step (%) | 0.2 min | 0.2444 to 0.2445 | 0.2434 to 0.2435 | 0.2458 to 0.2459 | 0.2430 | 0.2434 to 0.2435 | 0.2441 | 0.2439 |
| Largest trim step (%) | 0.3 max | 0.2449 | 0.2440 | 0.2468 to 0.2469 | 0.2434 | 0.2440 | 0.2446 | 0.2444 |
| Code 0 against mid (%) | -3.75 max | -3.792 to -3.791 | -3.776 to -3.775 | -3.815 to -3.814 | -3.770 to -3.769 | -3.776 to -3.775 | -3.787 to -3.786 | -3.783 to -3.782 |
| Code 31 against mid (%) | 3.75 min | 3.793 to 3.794 | 3.779 to 3.780 | 3.821 to 3.822 | 3.770 to 3.771 | 3.779 to 3.780 | 3.789 to 3.789 | 3.785 to 3.786 |
| Trim switch on resistance (kohm) | 20 max | 2.22 | 4.21 | 9.58 | 2.37 | 4.21 | 3.45 | 3.61 |
| Tap difference held by the injector (mV) | 5 min | 20.5 | 34.9 | 16.5 | 28.9 | 20.7 | 29.6 | 26.4 |
| Least VDS - VDSAT, both amplifiers (mV) | 50 min | 108.7 to 241.3 | 96.0 | 97.5 to 181.7 | 109.1 | 140.0 to 180.4 | 143.9 to 144.2 | 111.3 to 170.4 |
| Stretch: noise (uVrms) | 90 max | 51.5 to 63.6 | 60.9 to 74.7 | 50.3 to 61.9 | 62.2 to 76.2 | 61.2 to 75.9 | 78.1 to 96.9 | 46.3 to 56.5 |

The only figure over a limit is the noise stretch (90 uVrms, which gates nothing), at sf with
RNG = 1 (96.9 uVrms). The binding noise row (150 uVrms) is met everywhere. TC is worst at sf
(24.0 ppm/C) and the trim's reach is least at ff_hot_high_rc_high (3.770 % either way).

## Misses of the first run, and their fixes

The first run of the target, on the circuit before the drawings (the range divider, core and error
amplifier of commit 6b24229, all schematic), missed two rows:

- The trim's reach at fast transistors with nominal or high resistors: code 0 and code 31 at
  -3.696 % and +3.689 % of the mid value at ff and 1.7 V, and -3.746 % and +3.746 % at
  ff_hot_high_rc_high, against 3.75 %. The whole scale shrank while the steps stayed even, because
  the trim string was res_generic_po and R1 res_high_po, so the string's share moved with the
  sheets' ratio (design review R3-7). The string is now res_high_po like R1 (`doc/failures.md`,
  "Trim out of reach with the poly sheets apart"), and the same crossings give 3.770 % at least.
- The headroom row at the hot end with fast transistors: 14.3 mV at ff_hot_low and 28.5 mV at
  ff_hot_high_rc_high, at a tail device of the error amplifier (design review R3-1). The pair is now
  180/5 um, and the least margin at those crossings is 96.0 and 109.1 mV.

Both cases stay in the target, which reruns them with every other crossing.

## Start-up beyond the 10 us ramp

The start-up bench of the specification ramps the supply in 10 us. A slow ramp keeps the core at a
low supply for long, where the injector and the bias copy could hold each other in a false state,
and an offset of the error amplifier in the wrong direction works against the injector. So the
reference is also started once from a 1 ms and from a 10 ms supply ramp at slow and at fast, and at
slow from the 10 us ramp with the error amplifier's offset at 3 sigma either way. The offset is a
voltage source in series with the error amplifier's non-inverting input, placed in the bench through
the INA and EAINP ports of `eistrim_open`. Two offsets are run: 0.867 mV, three times the 0.289 mV
that `ea_offset_sigma` measured on the present amplifier (`signoff sim signoff/eistrim.toml ea_vos
--corner tt --samples 30`, schematic), and 1.011 mV, three times the first amplifier's 0.337 mV. All
runs are at RNG = 1, where the start at slow is the slowest (`startup`), and at the untrimmed mid
code 15.

    make startup-ramps

It runs `benches/startup_ramp.sp` through `crossings/crossings.toml` (`signoff sim
crossings/crossings.toml startup_ramp --corner slow,fast --at rng=1 --at ramp=1m,10m --at vos=0`, and
`--corner slow --at rng=1 --at ramp=10u --at vos=-1.011m,-0.867m,0.867m,1.011m`). Each run lasts 1 ms
past the end of its ramp and prints how late VREF settles to within 0.1 % of its final value after
the ramp ends (zero when it settled during the ramp), VREF's final error, and the injector's last
current. A run that does not settle with 100 us to spare, or ends off its level, prints an error and
fails. The figures below are from commit 4b8a676, the core and the amplifier extracted.

| Case | Corner | Settled at (from the ramp's start) | Late after the ramp (us, 500 max) | Final error (%, +-5) | Injector (pA, 1000 max) |
|---|---|---|---|---|---|
| 1 ms ramp | slow | 0.989 ms | 0 | -0.124 | 0.48 |
| 10 ms ramp | slow | 7.960 ms | 0 | -0.124 | 0.48 |
| 1 ms ramp | fast | 0.786 ms | 0 | -0.737 | 19.9 |
| 10 ms ramp | fast | 6.859 ms | 0 | -0.737 | 19.9 |
| 10 us ramp, offset -1.011 mV | slow | 296.5 us | 286.5 | -1.152 | 0.52 |
| 10 us ramp, offset -0.867 mV | slow | 296.6 us | 286.6 | -1.005 | 0.59 |
| 10 us ramp, offset +0.867 mV | slow | 297.4 us | 287.4 | +0.755 | 0.53 |
| 10 us ramp, offset +1.011 mV | slow | 297.4 us | 287.4 | +0.900 | 0.61 |

Every case settles, reaches its level and lets the injector go. With the slow ramps the reference is
up and settled while the supply is still rising, at both corners. An offset of 3 sigma either way
moves the settling time from the 10 us ramp by less than 1 us and shifts the untrimmed VREF by about
1 % (the offset times the loop's gain to VREF), well inside the trim's range.

On the first circuit (commit 6b24229, the gate-capacitance amplifier) the same runs were much
slower to simulate: the 1 ms ramp at slow took about 22 minutes and settled 206 us after the ramp,
and the 10 ms ramp at slow was stopped after 75 minutes without a figure. With the cascode Miller
amplifier the eight ramp and offset runs of this record finished in 6 minutes.
