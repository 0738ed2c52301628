# Spread of the untrimmed reference and reach of the trim

Written by `make spread` (eistrim/spread.py) on the schematic at commit e8279e1; edit the script, not this file. Every figure is VREF of the whole circuit at 27 C from ngspice, in % of the nominal 0.8 V or 1.0 V.

The kit's corners move both poly sheets together and its process Monte Carlo moves neither, so the run sets the sheets itself. Case `drawn` draws res_high_po's body (sigma 3.5 %), res_generic_po (2.5 %) and the poly head of res_high_po (2.5 %, the kit's own sigma) independently for each of the 30 mismatch samples at tt (seed 2026). Case `kit` keeps each corner's own sheets. Cases `apart_high` and `apart_low` hold res_high_po at +10.5 % and res_generic_po at -7.5 %, and the opposite pair, at each corner. Sample 0 is nominal devices; samples 1 to 30 carry the mismatch of signoff's seeds 1 to 30. The middle is the mean of codes 15 and 16; the spread is three sample sigmas of the middle over the mismatch samples.

| case | corner | RNG | runs | middle, nominal devices | middle, mean and 3 sigma | farthest middle | code 0, highest | code 31, lowest | codes picked | worst after trim | failed searches |
|---|---|---|---|---|---|---|---|---|---|---|---|
| drawn | tt | 0 | 30 |  | +0.08 +- 1.65 % | +1.03 % | -2.86 % | +2.84 % | 11 to 19 | -0.121 % | 0 |
| drawn | tt | 1 | 30 |  | +0.08 +- 1.66 % | +1.01 % | -2.86 % | +2.80 % | 11 to 19 | +0.119 % | 0 |
| kit | tt | 0 | 31 | -0.15 % | -0.09 +- 1.28 % | -0.99 % | -3.08 % | +2.73 % | 12 to 20 | -0.113 % | 0 |
| kit | tt | 1 | 31 | -0.15 % | -0.08 +- 1.26 % | -1.00 % | -3.08 % | +2.71 % | 12 to 20 | -0.120 % | 0 |
| kit | slow | 0 | 31 | +0.33 % | +0.40 +- 1.32 % | +1.27 % | -2.59 % | +3.19 % | 10 to 18 | +0.116 % | 0 |
| kit | slow | 1 | 31 | +0.34 % | +0.40 +- 1.31 % | +1.27 % | -2.59 % | +3.18 % | 10 to 18 | +0.119 % | 0 |
| kit | fast | 0 | 31 | -0.24 % | -0.18 +- 1.26 % | -1.06 % | -3.20 % | +2.67 % | 13 to 20 | +0.123 % | 0 |
| kit | fast | 1 | 31 | -0.24 % | -0.19 +- 1.24 % | -1.08 % | -3.20 % | +2.65 % | 13 to 20 | -0.117 % | 0 |
| apart_high | tt | 0 | 31 | -1.90 % | -1.83 +- 1.22 % | -2.71 % | -4.76 % | +0.86 % | 20 to 27 | -0.115 % | 0 |
| apart_high | tt | 1 | 31 | -1.89 % | -1.83 +- 1.20 % | -2.72 % | -4.76 % | +0.85 % | 20 to 27 | -0.114 % | 0 |
| apart_high | slow | 0 | 31 | -1.48 % | -1.41 +- 1.26 % | -2.32 % | -4.34 % | +1.26 % | 18 to 26 | +0.116 % | 0 |
| apart_high | slow | 1 | 31 | -1.48 % | -1.41 +- 1.24 % | -2.33 % | -4.34 % | +1.25 % | 18 to 26 | -0.117 % | 0 |
| apart_high | fast | 0 | 31 | -1.98 % | -1.93 +- 1.20 % | -2.77 % | -4.87 % | +0.81 % | 20 to 27 | -0.116 % | 0 |
| apart_high | fast | 1 | 31 | -1.98 % | -1.93 +- 1.17 % | -2.79 % | -4.87 % | +0.80 % | 20 to 28 | +0.115 % | 0 |
| apart_low | tt | 0 | 31 | +1.98 % | +2.04 +- 1.36 % | +2.98 % | -1.05 % | +5.00 % | 4 to 11 | -0.128 % | 0 |
| apart_low | tt | 1 | 31 | +1.98 % | +2.04 +- 1.35 % | +2.98 % | -1.05 % | +4.98 % | 4 to 11 | +0.127 % | 0 |
| apart_low | slow | 0 | 31 | +2.54 % | +2.61 +- 1.41 % | +3.58 % | -0.48 % | +5.54 % | 2 to 9 | +0.128 % | 0 |
| apart_low | slow | 1 | 31 | +2.54 % | +2.61 +- 1.39 % | +3.58 % | -0.48 % | +5.53 % | 2 to 9 | +0.105 % | 0 |
| apart_low | fast | 0 | 31 | +1.88 % | +1.93 +- 1.34 % | +2.86 % | -1.18 % | +4.94 % | 5 to 12 | -0.123 % | 0 |
| apart_low | fast | 1 | 31 | +1.88 % | +1.93 +- 1.33 % | +2.86 % | -1.18 % | +4.92 % | 5 to 12 | +0.130 % | 0 |

Every search found a code within half a step of the nominal level.
