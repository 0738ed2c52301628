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

All figures below are from `make crossings JOBS=3` on commit b7ce886, the core with its curvature
lever (the corners group is `signoff sim crossings/crossings.toml tc trim psrr psrr_load noise
loadreg ea_stab fol_stab vi_stab vi_law headroom startup_hold trim_mux_ron --corner ss_cold_high,
ff_hot_low,ss_cold_low_rc_low,ff_hot_high_rc_high,ff_cold_low,sf,fs,sf_cold_high_rc_high,
fs_hot_low_rc_low --samples 0 -j 3`, about 11 minutes with other runs on the machine), with the PTAT
core and the error amplifier extracted from their layouts and every other block as its schematic,
as in the sign-off runs. The commits after b7ce886 change no circuit, bench or generator file of
these runs. Where a row has two figures at a corner they are the least and the greatest over RNG
(and, for `fol_stab` and `psrr_load`, the 0 and 100 uA loads, and for `ea_stab` the three codes).
The table is typed out from the run's `build/crossings/corners/spec/values.csv` by
`scripts/crossings_table.py`. Every run converged and passed its level check.

| Row | Limit | ss_cold_high | ff_hot_low | ss_cold_low_rc_low | ff_hot_high_rc_high | ff_cold_low | sf | fs | sf_cold_high_rc_high | fs_hot_low_rc_low |
|---|---|---|---|---|---|---|---|---|---|---|
| VREF after trim (%) | +-0.3 | 0.011 to 0.016 | -0.009 to -0.006 | -0.088 to -0.084 | 0.117 to 0.120 | -0.009 to -0.006 | 0.045 to 0.048 | 0.088 to 0.092 | -0.091 to -0.086 | -0.009 to -0.006 |
| TC (ppm/C) | 30 max | 5.11 to 5.19 | 6.57 to 6.73 | 4.78 to 4.83 | 4.76 to 4.92 | 6.57 to 6.73 | 8.27 to 8.33 | 2.45 to 2.53 | 5.69 to 5.75 | 3.45 to 3.58 |
| PSRR at 10 kHz, code 15, 100 uA (dB) | 40 min | 47.1 to 47.4 | 47.3 to 47.4 | 48.0 to 48.5 | 44.6 to 44.7 | 47.3 to 47.6 | 46.9 to 47.1 | 46.7 to 46.8 | 46.1 to 46.3 | 50.0 to 50.1 |
| PSRR at 10 kHz, 0 and 100 uA (dB) | 40 min | 47.1 to 47.4 | 47.3 to 47.4 | 48.0 to 48.6 | 44.6 to 44.7 | 47.3 to 47.7 | 46.9 to 47.2 | 46.7 to 46.8 | 46.1 to 46.4 | 49.9 to 50.1 |
| Noise (uVrms) | 150 max | 96.9 to 121.0 | 89.6 to 111.3 | 94.3 to 117.4 | 91.7 to 114.0 | 116.4 to 145.4 | 132.6 to 165.7 | 75.6 to 93.9 | 160.6 to 200.9 | 72.2 to 89.3 |
| Load regulation (mV) | 1 max | 0.327 to 0.328 | 0.667 to 0.673 | 0.310 to 0.315 | 0.706 to 0.715 | 0.369 to 0.372 | 0.373 to 0.377 | 0.440 to 0.441 | 0.351 to 0.352 | 0.874 to 0.889 |
| Error amplifier phase margin, codes 0, 15, 31 (deg) | 45 min | 68.6 to 70.5 | 60.7 to 63.0 | 65.5 to 67.8 | 64.8 to 66.8 | 66.9 to 68.8 | 66.2 to 68.2 | 61.2 to 63.4 | 72.5 to 74.2 | 53.5 to 56.3 |
| Follower phase margin (deg) | 45 min | 69.9 to 75.6 | 61.7 to 68.5 | 63.3 to 68.9 | 67.2 to 74.0 | 66.1 to 72.6 | 66.8 to 73.3 | 62.7 to 69.0 | 76.0 to 82.4 | 55.6 to 61.6 |
| Smallest trim step (%) | 0.2 min | 0.2505 | 0.2487 | 0.2519 | 0.2488 | 0.2487 | 0.2500 | 0.2497 | 0.2495 | 0.2508 to 0.2509 |
| Largest trim step (%) | 0.3 max | 0.2509 to 0.2510 | 0.2494 | 0.2524 | 0.2493 | 0.2494 | 0.2505 | 0.2502 | 0.2500 to 0.2501 | 0.2515 |
| Code 0 against mid (%) | -3.75 max | -3.886 to -3.885 | -3.863 to -3.862 | -3.908 to -3.907 | -3.862 to -3.861 | -3.863 to -3.862 | -3.878 | -3.875 to -3.874 | -3.873 | -3.895 to -3.894 |
| Code 31 against mid (%) | 3.75 min | 3.887 to 3.888 | 3.860 to 3.861 | 3.908 to 3.909 | 3.860 to 3.861 | 3.860 to 3.861 | 3.879 to 3.880 | 3.874 to 3.875 | 3.872 | 3.893 to 3.894 |
| Trim switch on resistance (kohm) | 20 max | 1.91 | 2.42 | 5.88 | 1.79 | 3.13 | 2.32 | 2.45 | 1.59 | 2.77 |
| Tap difference held by the injector (mV) | 5 min | 25.2 | 15.6 | 7.5 | 13.9 | 13.6 | 30.0 | 32.1 | 25.2 | 15.8 |
| Least VDS - VDSAT, both amplifiers (mV) | 50 min | 111.3 to 256.2 | 128.7 | 99.8 to 182.2 | 139.6 | 143.6 to 194.9 | 143.8 to 160.4 | 111.5 to 197.4 | 153.9 to 169.4 | 80.1 |
| Stretch: noise (uVrms) | 90 max | 96.9 to 121.0 | 89.6 to 111.3 | 94.3 to 117.4 | 91.7 to 114.0 | 116.4 to 145.4 | 132.6 to 165.7 | 75.6 to 93.9 | 160.6 to 200.9 | 72.2 to 89.3 |
| Stretch: TC (ppm/C) | 12 max | 5.11 to 5.19 | 6.57 to 6.73 | 4.78 to 4.83 | 4.76 to 4.92 | 6.57 to 6.73 | 8.27 to 8.33 | 2.45 to 2.53 | 5.69 to 5.75 | 3.45 to 3.58 |

The binding noise row (150 uVrms, which the specification names at tt and slow only) is missed at
three crossings: sf at RNG 1 (165.7 uVrms), and sf_cold_high_rc_high at both RNG (160.6 and 200.9
uVrms); ff_cold_low reaches 145.4. Before the lever the worst crossing was 104.0 uVrms. The cause
is the lever's lower loop gain around Q1's flicker (`doc/failures.md`, "Curvature lever: more
noise"): a .noise run with every device's share at sf, RNG 1, gives Q1 137 of the 165.7 uVrms, where
at tt it gives 69 of 115.6; the kit's pnp flicker at the sf corner is about twice its tt figure at
VREF. This stands as an open finding in `doc/design_review.rst` (L5-1). Every other binding row and
every row of the project's own is met at every crossing. The TC stretch row (12 ppm/C) is now met at
every crossing, 8.33 ppm/C at worst (sf, RNG 1); the noise stretch row (90 uVrms) is missed at all
but fs_hot_low_rc_low and fs at RNG 0.

The thinnest margins:

- ss_cold_low_rc_low: the injector holds the taps 7.5 mV apart with the error amplifier's output
  device off (`startup_hold`, at least 5 mV; 10.6 mV before the lever). vi stays off in that held
  state (its release waits for Q1's emitter to fall under VH).
- fs_hot_low_rc_low: the least VDS - VDSAT over both amplifiers is 80.1 mV (row 50), the follower's
  tail; load regulation 0.889 mV (limit 1), and the error amplifier's least phase margin, 53.5 deg
  (code 0).

### vi at the crossings

`vi_stab` and `vi_law` (vi, the curvature lever's current) in the same run. x3 lies within 0.003
of its tt value (-0.1564) at every crossing. `vi_law` sweeps the temperature itself, so only the
process, the supply and the passives of a corner count for it, and ff_hot_low and ff_cold_low agree.

| Row | Limit | ss_cold_high | ff_hot_low | ss_cold_low_rc_low | ff_hot_high_rc_high | ff_cold_low | sf | fs | sf_cold_high_rc_high | fs_hot_low_rc_low |
|---|---|---|---|---|---|---|---|---|---|---|
| vi's phase margin (deg) | 60 min | 85.5 | 82.1 | 83.7 | 83.7 | 83.5 | 84.1 | 83.0 | 87.2 | 81.1 |
| x3, VTOP held | -0.1664 to -0.1464 | -0.1573 | -0.1547 | -0.1538 | -0.1581 | -0.1547 | -0.1561 | -0.1582 | -0.1571 | -0.1548 |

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
fails. The figures below are from the same `make crossings JOBS=3` on commit b7ce886, the core and
the amplifier extracted.

| Case | Corner | Settled at (from the ramp's start) | Late after the ramp (us, 500 max) | Final error (%, +-5) | Injector (pA, 1000 max) |
|---|---|---|---|---|---|
| 1 ms ramp | slow | 0.949 ms | 0 | +0.243 | 0.58 |
| 10 ms ramp | slow | 8.640 ms | 0 | +0.243 | 0.51 |
| 1 ms ramp | fast | 0.881 ms | 0 | -0.109 | 20.0 |
| 10 ms ramp | fast | 8.244 ms | 0 | -0.109 | 20.0 |
| 10 us ramp, offset -1.011 mV | slow | 287.8 us | 277.8 | -1.748 | 0.73 |
| 10 us ramp, offset -0.867 mV | slow | 288.0 us | 278.0 | -1.455 | 0.56 |
| 10 us ramp, offset +0.867 mV | slow | 289.7 us | 279.7 | +1.850 | 0.32 |
| 10 us ramp, offset +1.011 mV | slow | 289.8 us | 279.8 | +2.110 | 0.58 |

Every case settles, reaches its level and lets the injector go. With the slow ramps the reference is
up and settled while the supply is still rising, at both corners. An offset of 3 sigma either way
moves the settling time from the 10 us ramp by about 1 us and shifts the untrimmed VREF by about
2 % (the offset times the loop's gain to VREF, about twice its figure before the lever, which lowers
the core's own gain), inside the trim's range.

## Earlier records

An earlier try's runs of this record (commits 4b8a676 and 6b24229, not in this history, on a
circuit before the cascode Miller amplifier) found two misses that stay in the target: the trim's
reach with fast transistors while the trim string was res_generic_po (3.689 % against 3.75; the
string is now res_high_po like R1, design review R3-7), and the error amplifier's tail headroom at
ff_hot_low (14.3 mV against 50; the pair is now 180/5 um, R3-1). Both crossings are met above.
