# Spread of the untrimmed reference and reach of the trim

Written by `make spread` (eistrim/spread.py) on the schematic at commit b7ce886; edit the script, not this file. Every figure is VREF of the whole circuit at 27 C from ngspice, in % of the nominal 0.8 V or 1.0 V.

The kit's corners move both poly sheets together and its process Monte Carlo moves neither, so the run sets the sheets itself. Case `drawn` draws res_high_po's body (sigma 3.5 %), res_generic_po (2.5 %) and the poly head of res_high_po (2.5 %, the kit's own sigma) independently for each of the 30 mismatch samples at tt (seed 2026). Case `kit` keeps each corner's own sheets. Cases `apart_high` and `apart_low` hold res_high_po at +10.5 % and res_generic_po at -7.5 %, and the opposite pair, at each corner. Sample 0 is nominal devices; samples 1 to 30 carry the mismatch of signoff's seeds 1 to 30. The middle is the mean of codes 15 and 16; the spread is three sample sigmas of the middle over the mismatch samples.

| case | corner | RNG | runs | middle, nominal devices | middle, mean and 3 sigma | farthest middle | code 0, highest | code 31, lowest | codes picked | worst after trim | failed searches |
|---|---|---|---|---|---|---|---|---|---|---|---|
| drawn | tt | 0 | 30 |  | +0.23 +- 2.20 % | +2.38 % | -1.73 % | +1.94 % | 7 to 23 | +0.120 % | 0 |
| drawn | tt | 1 | 30 |  | +0.22 +- 2.21 % | +2.39 % | -1.71 % | +1.96 % | 6 to 23 | -0.133 % | 0 |
| kit | tt | 0 | 31 | +0.12 % | +0.10 +- 1.62 % | -1.83 % | -2.86 % | +1.89 % | 11 to 23 | +0.123 % | 0 |
| kit | tt | 1 | 31 | +0.13 % | +0.09 +- 1.59 % | -1.82 % | -2.84 % | +1.90 % | 11 to 23 | -0.124 % | 0 |
| kit | slow | 0 | 31 | +0.48 % | +0.45 +- 1.68 % | -1.56 % | -2.46 % | +2.17 % | 10 to 22 | +0.123 % | 0 |
| kit | slow | 1 | 31 | +0.48 % | +0.44 +- 1.66 % | -1.54 % | -2.45 % | +2.19 % | 10 to 22 | -0.121 % | 0 |
| kit | fast | 0 | 31 | +0.06 % | +0.04 +- 1.57 % | -1.83 % | -2.98 % | +1.91 % | 12 to 23 | -0.119 % | 0 |
| kit | fast | 1 | 31 | +0.06 % | +0.03 +- 1.54 % | -1.81 % | -2.97 % | +1.93 % | 12 to 23 | +0.121 % | 0 |
| apart_high | tt | 0 | 31 | -1.21 % | -1.24 +- 1.59 % | -3.13 % | -4.08 % | +0.44 % | 17 to 29 | -0.123 % | 0 |
| apart_high | tt | 1 | 31 | -1.21 % | -1.25 +- 1.56 % | -3.12 % | -4.07 % | +0.46 % | 17 to 29 | +0.117 % | 0 |
| apart_high | slow | 0 | 31 | -0.90 % | -0.94 +- 1.65 % | -2.90 % | -3.73 % | +0.68 % | 15 to 28 | -0.116 % | 0 |
| apart_high | slow | 1 | 31 | -0.90 % | -0.94 +- 1.62 % | -2.88 % | -3.72 % | +0.70 % | 15 to 28 | -0.107 % | 0 |
| apart_high | fast | 0 | 31 | -1.28 % | -1.30 +- 1.54 % | -3.13 % | -4.20 % | +0.46 % | 17 to 29 | -0.122 % | 0 |
| apart_high | fast | 1 | 31 | -1.28 % | -1.31 +- 1.51 % | -3.11 % | -4.19 % | +0.48 % | 17 to 29 | +0.110 % | 0 |
| apart_low | tt | 0 | 31 | +1.74 % | +1.71 +- 1.66 % | +2.74 % | -1.38 % | +3.63 % | 5 to 17 | -0.127 % | 0 |
| apart_low | tt | 1 | 31 | +1.74 % | +1.71 +- 1.63 % | +2.75 % | -1.36 % | +3.65 % | 5 to 17 | +0.122 % | 0 |
| apart_low | slow | 0 | 31 | +2.14 % | +2.11 +- 1.73 % | +3.20 % | -0.94 % | +3.97 % | 4 to 15 | +0.130 % | 0 |
| apart_low | slow | 1 | 31 | +2.15 % | +2.11 +- 1.70 % | +3.22 % | -0.92 % | +3.99 % | 3 to 15 | +0.129 % | 0 |
| apart_low | fast | 0 | 31 | +1.67 % | +1.65 +- 1.61 % | +2.62 % | -1.52 % | +3.66 % | 6 to 17 | +0.128 % | 0 |
| apart_low | fast | 1 | 31 | +1.67 % | +1.64 +- 1.58 % | +2.64 % | -1.50 % | +3.68 % | 6 to 16 | +0.133 % | 0 |

Every search found a code within half a step of the nominal level.
