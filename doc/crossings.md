# Corner crossings and start-up beyond the 10 us ramp

The sign-off corners put every extreme together: slow is ss, 1.7 V, -40 C with high resistors and
capacitors, and fast is ff, 1.98 V, 125 C with low ones. A circuit can pass both and still fail where
the specification's ranges meet the other way round, for example fast transistors at the low supply
and the hot end. Every block's shortest bench, and `tc` at both RNG settings, is run once at each of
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
| sf_cold_high_rc_high | sf | 1.98 V | -40 C | high |
| fs_hot_low_rc_low | fs | 1.7 V | 125 C | low |

The last two were added after a review of the built circuit. At sf_cold_high_rc_high the start-up's
pull-up is at its largest against the final bias current that releases it (design review R4-11),
and at fs_hot_low_rc_low the error amplifier's tail had the least headroom and the load regulation
its worst figure (R4-14). The corners are defined in `crossings/crossings.toml`, which includes the
project's sign-off configuration and adds them, so CI (which runs every configuration in
`signoff/`) never runs them.

    make crossings            # at most 2 runs at once; JOBS=8 make crossings for more

The target runs the benches below at the nine corners, nominal devices (no mismatch samples), and
then the start-up runs of the last section. Every group runs even when an earlier one misses a row,
and the target fails at the end if any missed. The tables that signoff writes are
`build/crossings/corners/spec/table.md`, `build/crossings/ramps/spec/table.md` and
`build/crossings/offsets/spec/table.md`.

The benches are `tc` and `trim` (PTAT core, trim string, trim multiplexer and decoder), `psrr`,
`psrr_load` and `noise` (range divider, filter, follower), `loadreg`, `ea_stab` (error amplifier, at
codes 0, 15 and 31), `fol_stab` (follower), `headroom` (both amplifiers), `startup_hold` (start-up),
`trim_mux_ron` (trim switch), and `vi_stab` and `vi_law` (vi). `tc` and `trim` trim and step the
codes at 27 C and sweep the temperature themselves, so for them only the process, the supply and the
passives of a corner count. This is why ff_hot_low and ff_cold_low give the same figures there.

## Results

All figures below are from `make crossings JOBS=4` on commit e8279e1 (the corners group is
`signoff sim crossings/crossings.toml tc trim psrr psrr_load noise loadreg ea_stab fol_stab headroom
startup_hold trim_mux_ron --corner ss_cold_high,ff_hot_low,ss_cold_low_rc_low,ff_hot_high_rc_high,
ff_cold_low,sf,fs,sf_cold_high_rc_high,fs_hot_low_rc_low --samples 0 -j 4`, 252 runs in about 6
minutes), with the PTAT core and the error amplifier extracted from their layouts and every other
block as its schematic, as in the sign-off runs. Where a row has two figures at a corner they are
the least and the greatest over RNG (and, for `fol_stab` and `psrr_load`, the 0 and 100 uA loads,
and for `ea_stab` the three codes). The table is typed out from the run's
`build/crossings/corners/spec/values.csv` by `scripts/crossings_table.py`. Every run converged and
passed its level check, and every binding row and every row of the project's own is met at every
crossing.
Commit 45d8d44 later took out the second wire estimates of VTOP, NB_EA and NB_FOL that the bias
and start-up schematics had carried beside the top's own (about 95 fF in all). At the sign-off
corners that moved no figure at the precision quoted in the README; the crossings were not run
again.

| Row | Limit | ss_cold_high | ff_hot_low | ss_cold_low_rc_low | ff_hot_high_rc_high | ff_cold_low | sf | fs | sf_cold_high_rc_high | fs_hot_low_rc_low |
|---|---|---|---|---|---|---|---|---|---|---|
| VREF after trim (%) | +-0.3 | 0.077 to 0.082 | -0.117 to -0.114 | 0.074 to 0.078 | 0.020 to 0.024 | -0.117 to -0.114 | 0.015 to 0.019 | 0.053 to 0.057 | -0.089 to -0.084 | 0.050 to 0.054 |
| TC (ppm/C) | 30 max | 19.98 to 20.03 | 21.06 to 21.22 | 21.65 to 21.70 | 19.90 to 20.07 | 21.06 to 21.22 | 24.04 to 24.09 | 21.16 to 21.47 | 21.42 to 21.47 | 19.27 to 19.33 |
| PSRR at 10 kHz, code 15, 100 uA (dB) | 40 min | 48.0 | 45.9 | 49.0 to 49.3 | 44.5 | 47.8 to 47.9 | 47.3 to 47.4 | 46.8 | 46.7 to 46.8 | 47.4 to 47.5 |
| PSRR at 10 kHz, 0 and 100 uA (dB) | 40 min | 48.0 | 45.9 | 49.0 to 49.3 | 44.5 | 47.8 to 47.9 | 47.3 to 47.4 | 46.8 to 46.9 | 46.7 to 46.8 | 47.3 to 47.5 |
| Noise (uVrms) | 150 max | 51.5 to 63.6 | 60.8 to 74.5 | 50.2 to 61.8 | 62.1 to 76.1 | 61.3 to 75.9 | 78.1 to 96.9 | 46.2 to 56.4 | 83.5 to 104.0 | 50.0 to 60.6 |
| Load regulation (mV) | 1 max | 0.326 to 0.327 | 0.680 to 0.686 | 0.308 to 0.312 | 0.721 to 0.730 | 0.370 to 0.373 | 0.376 to 0.381 | 0.440 to 0.441 | 0.353 to 0.355 | 0.882 to 0.898 |
| Error amplifier phase margin, codes 0, 15, 31 (deg) | 45 min | 65.7 to 67.9 | 60.6 to 62.9 | 62.2 to 64.7 | 64.6 to 66.5 | 63.5 to 65.8 | 64.2 to 66.4 | 60.2 to 62.4 | 69.5 to 71.5 | 54.3 to 56.9 |
| Follower phase margin (deg) | 45 min | 69.9 to 75.6 | 61.5 to 68.4 | 63.3 to 68.9 | 66.9 to 73.8 | 66.1 to 72.5 | 66.7 to 73.3 | 62.7 to 69.0 | 75.9 to 82.3 | 55.6 to 61.6 |
| Smallest trim step (%) | 0.2 min | 0.2444 | 0.2434 | 0.2458 to 0.2459 | 0.2430 | 0.2434 | 0.2441 | 0.2438 to 0.2439 | 0.2436 to 0.2437 | 0.2452 to 0.2453 |
| Largest trim step (%) | 0.3 max | 0.2448 to 0.2449 | 0.2440 | 0.2468 to 0.2469 | 0.2433 to 0.2434 | 0.2440 | 0.2446 | 0.2444 | 0.2440 | 0.2463 |
| Code 0 against mid (%) | -3.75 max | -3.791 to -3.790 | -3.776 to -3.775 | -3.814 | -3.770 to -3.769 | -3.776 to -3.775 | -3.786 to -3.785 | -3.783 to -3.782 | -3.780 | -3.806 to -3.805 |
| Code 31 against mid (%) | 3.75 min | 3.793 | 3.778 to 3.779 | 3.821 | 3.770 | 3.778 to 3.779 | 3.788 to 3.789 | 3.785 to 3.786 | 3.779 to 3.780 | 3.813 |
| Trim switch on resistance (kohm) | 20 max | 1.98 | 2.48 | 6.69 | 1.82 | 3.37 | 2.42 | 2.54 | 1.65 | 2.85 |
| Tap difference held by the injector (mV) | 5 min | 21.4 | 36.5 | 10.6 | 29.0 | 18.2 | 29.2 | 27.7 | 21.4 | 36.7 |
| Least VDS - VDSAT, both amplifiers (mV) | 50 min | 108.1 to 242.2 | 142.2 to 146.5 | 96.5 to 180.7 | 155.0 | 140.7 to 180.0 | 143.9 to 144.3 | 109.8 to 212.2 | 151.9 to 154.2 | 90.7 to 96.3 |
| Stretch: noise (uVrms) | 90 max | 51.5 to 63.6 | 60.8 to 74.5 | 50.2 to 61.8 | 62.1 to 76.1 | 61.3 to 75.9 | 78.1 to 96.9 | 46.2 to 56.4 | 83.5 to 104.0 | 50.0 to 60.6 |
| Stretch: TC (ppm/C) | 12 max | 19.98 to 20.03 | 21.06 to 21.22 | 21.65 to 21.70 | 19.90 to 20.07 | 21.06 to 21.22 | 24.04 to 24.09 | 21.16 to 21.47 | 21.42 to 21.47 | 19.27 to 19.33 |

Both stretch rows are missed somewhere, and neither gates anything. The TC stretch (12 ppm/C) is
missed everywhere, as at the sign-off corners: the resistor-ratio correction leaves about 18 ppm/C
of curvature (design review DR-3), and TC is worst at sf (24.1 ppm/C, RNG 1). The noise stretch
(90 uVrms) is missed at sf (96.9 uVrms) and at sf_cold_high_rc_high (104.0 uVrms), both at RNG = 1.
The binding noise row (150 uVrms) is met everywhere.

The two added crossings:

- sf_cold_high_rc_high: the injector still holds the taps 21.4 mV apart with the error amplifier's
  output device off (`startup_hold`, at least 5 mV), and the headroom is 151.9 mV at least.
- fs_hot_low_rc_low: the least VDS - VDSAT over both amplifiers is 90.7 mV (RNG 0), now at the
  follower's tail; the error amplifier's tail has 96.4 mV. Before the NB_EA bias family was widened
  (commit 4aa8d7f, `signoff sim crossings/crossings.toml headroom --corner fs_hot_low_rc_low`) the
  tail had 44.0 mV, under the row's 50 (`doc/failures.md`). Load regulation is 0.898 mV at RNG 0,
  the worst of any corner and within the 1 mV limit, and the error amplifier's least phase margin,
  54.3 deg (code 0), is the least of any corner.

The least start-up hold margin is now at ss_cold_low_rc_low, 10.6 mV: the wider bias diode lowered
the VTOP at which the injector lets go (it was 16.5 mV there before).

### vi at the crossings

`vi_stab` and `vi_law` (vi, the curvature lever's current) joined the benches of `make crossings`
with the degenerated vi; the table above predates them and the lever. They were run apart on the
design of commit 3aa78ff, every block a schematic (`signoff sim crossings/crossings.toml vi_stab
vi_law --corner ss_cold_high,ff_hot_low,ss_cold_low_rc_low,ff_hot_high_rc_high,ff_cold_low,sf,fs,
sf_cold_high_rc_high,fs_hot_low_rc_low --schematic --samples 0 -j 2`); both converged at every corner
and met their rows. x3 lies within 0.003 of its tt value (-0.1564) at every crossing. `vi_law`
sweeps the temperature itself, so only the process, the supply and the passives of a corner count
for it, and ff_hot_low and ff_cold_low agree.

| Row | Limit | ss_cold_high | ff_hot_low | ss_cold_low_rc_low | ff_hot_high_rc_high | ff_cold_low | sf | fs | sf_cold_high_rc_high | fs_hot_low_rc_low |
|---|---|---|---|---|---|---|---|---|---|---|
| vi's phase margin (deg) | 60 min | 85.8 | 82.4 | 84.0 | 83.9 | 83.8 | 84.4 | 83.2 | 87.5 | 81.3 |
| vi's crossover (kHz) |  | 398 | 322 | 506 | 264 | 473 | 432 | 320 | 413 | 330 |
| x3, VTOP held | -0.1664 to -0.1464 | -0.1573 | -0.1547 | -0.1538 | -0.1581 | -0.1547 | -0.1561 | -0.1582 | -0.1571 | -0.1548 |
| vi's supply current at 27 C (uA) |  | 13.99 | 13.90 | 16.37 | 12.23 | 13.90 | 14.09 | 13.81 | 12.41 | 16.16 |

## Start-up beyond the 10 us ramp

The start-up bench of the specification ramps the supply in 10 us. A slow ramp keeps the core at a
low supply for long, where the injector and the bias copy could hold each other in a false state,
and an offset of the error amplifier in the wrong direction works against the injector. So the
reference is also started once from a 1 ms and from a 10 ms supply ramp at slow and at fast, and at
slow from the 10 us ramp with the error amplifier's offset at 3 sigma either way. The offset is a
voltage source in series with the error amplifier's non-inverting input, placed in the bench through
the INA and EAINP ports of `eistrim_open`. Two offsets are run, 0.867 mV and 1.011 mV, which bracket
three times the 0.321 mV that `ea_offset_sigma` gives on the present amplifier (`signoff sim
signoff/eistrim.toml ea_vos --corner tt`, 30 samples, amplifier extracted). All runs are at RNG = 1,
where the start at slow is the slowest (`startup`), and at the untrimmed mid code 15, with the ADC
reference input as a resistive load of 100 uA at VREF's level and 20 pF.

    make startup-ramps

It runs `benches/startup_ramp.sp` through `crossings/crossings.toml` (`signoff sim
crossings/crossings.toml startup_ramp --corner slow,fast --at rng=1 --at ramp=1m,10m --at vos=0`, and
`--corner slow --at rng=1 --at ramp=10u --at vos=-1.011m,-0.867m,0.867m,1.011m`). Each run lasts 1 ms
past the end of its ramp and prints how late VREF settles to within 0.1 % of its final value after
the ramp ends (zero when it settled during the ramp), VREF's final error, and the injector's last
current. A run that does not settle with 100 us to spare, or ends off its level, prints an error and
fails. The figures below are from the same `make crossings JOBS=4` on commit e8279e1, the core and
the amplifier extracted; the eight runs took about 4 minutes, 4 at once.

| Case | Corner | Settled at (from the ramp's start) | Late after the ramp (us, 500 max) | Final error (%, +-5) | Injector (pA, 1000 max) |
|---|---|---|---|---|---|
| 1 ms ramp | slow | 0.986 ms | 0 | -0.124 | 0.48 |
| 10 ms ramp | slow | 7.966 ms | 0 | -0.124 | 0.49 |
| 1 ms ramp | fast | 0.788 ms | 0 | -0.732 | 19.9 |
| 10 ms ramp | fast | 6.862 ms | 0 | -0.732 | 19.9 |
| 10 us ramp, offset -1.011 mV | slow | 296.7 us | 286.7 | -1.152 | 0.42 |
| 10 us ramp, offset -0.867 mV | slow | 296.7 us | 286.7 | -1.005 | 0.63 |
| 10 us ramp, offset +0.867 mV | slow | 297.5 us | 287.5 | +0.754 | 0.38 |
| 10 us ramp, offset +1.011 mV | slow | 297.6 us | 287.6 | +0.899 | 1.27 |

Every case settles, reaches its level and lets the injector go. With the slow ramps the reference is
up and settled while the supply is still rising, at both corners. An offset of 3 sigma either way
moves the settling time from the 10 us ramp by less than 1 us and shifts the untrimmed VREF by about
1 % (the offset times the loop's gain to VREF), well inside the trim's range.

## Earlier records

An earlier try's runs of this record (commits 4b8a676 and 6b24229, not in this history, on a
circuit before the cascode Miller amplifier) found two misses that stay in the target: the trim's
reach with fast transistors while the trim string was res_generic_po (3.689 % against 3.75; the
string is now res_high_po like R1, design review R3-7), and the error amplifier's tail headroom at
ff_hot_low (14.3 mV against 50; the pair is now 180/5 um, R3-1). Both crossings are met above.
