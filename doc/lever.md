# Curvature lever: the core alone over R_NL and R3, and the margin of its second state

Written by `make lever` (eistrim/lever.py) on the schematic at commit 9c9addc; edit the script, not this file. The runs:

    signoff sim lever/lever.toml lever_sweep --corner tt --schematic --samples 0 -j 1 --out build/lever/sweep
    signoff sim lever/lever.toml lever_what_if --corner tt,slow,fast --schematic --samples 0 -j 2 --out build/lever/corners
    signoff sim signoff/eistrim.toml lever_cliff --corner tt --schematic --samples 30 -j 2 --out build/lever/samples

The bench is the core alone: the trim switches (one-hot selects from sources through 1 kohm), the PTAT core, vi, the bias and the range divider into the filter, with the top's wire estimates, VTOP from a source through 10 ohm and no amplifier loop. At each temperature a search on the source finds the VTOP where INA = TB. Every figure is from ngspice on the kit's models at the named corner.

## The lever over R_NL and R3 (tt)

Each variant is the core's generator (scripts/ptat_core.py) with NL_LENGTH and R3_UNITS set and every other number its own, so the trim string is typed again for each; R4 stays 109.2 kohm, so VTOP and V_t move with the lever's weight. VTOP(T) from -40 to 125 C every 5 C at codes 0, 16 and 31. The curvature is the box of what a least-squares straight line leaves of VTOP(T) at code 16, over VTOP at 27 C and 165 C; the slope is that line's. The zero-slope code lies where the lines' slopes cross zero, linear between the codes measured; V_t is VTOP at 27 C there, and the box TC there is of VTOP(T) interpolated between the two neighbouring codes (the core alone trimmed to zero slope, before the trim's quantisation). I3 is the generator's figure at 27 C.

| R_NL | R3 | I3 at 27 C | VTOP, code 16, 27 C | curvature after a line | slope at code 16 | zero-slope code | V_t | box TC at the zero-slope code |
|---|---|---|---|---|---|---|---|---|
| 2 x 28 um, 13.45 kohm | 20 units, 215 kohm | 9.60 uA | 1.0537 V | 9.61 ppm/C | -19.52 uV/C | 19.33 | 1.0625 V | 8.61 ppm/C |
| 2 x 32 um, 15.30 kohm | 20 units, 215 kohm | 9.79 uA | 1.0742 V | 5.36 ppm/C | -45.46 uV/C | 22.63 | 1.0919 V | 4.93 ppm/C |
| 2 x 36 um, 17.14 kohm | 20 units, 215 kohm | 9.94 uA | 1.0910 V | 4.92 ppm/C | -54.48 uV/C | 23.29 | 1.1109 V | 4.83 ppm/C |
| 2 x 40 um, 18.98 kohm | 20 units, 215 kohm | 10.07 uA | 1.1053 V | 5.42 ppm/C | -55.21 uV/C | 22.98 | 1.1245 V | 5.46 ppm/C |
| 2 x 44 um, 20.82 kohm | 20 units, 215 kohm | 10.18 uA | 1.1175 V | 6.20 ppm/C | -51.63 uV/C | 22.28 | 1.1350 V | 6.28 ppm/C |
| 2 x 28 um, 13.45 kohm | 26 units, 280 kohm | 7.63 uA | 1.0881 V | 6.34 ppm/C | +27.18 uV/C | 11.91 | 1.0770 V | 6.65 ppm/C |
| 2 x 32 um, 15.30 kohm | 26 units, 280 kohm | 7.73 uA | 1.1035 V | 5.41 ppm/C | +11.67 uV/C | 14.40 | 1.0991 V | 5.39 ppm/C |
| 2 x 36 um, 17.14 kohm (committed) | 26 units, 280 kohm | 7.82 uA | 1.1166 V | 5.54 ppm/C | +4.83 uV/C | 15.38 | 1.1149 V | 5.51 ppm/C |
| 2 x 40 um, 18.98 kohm | 26 units, 280 kohm | 7.90 uA | 1.1280 V | 6.09 ppm/C | +3.10 uV/C | 15.62 | 1.1269 V | 6.06 ppm/C |
| 2 x 44 um, 20.82 kohm | 26 units, 280 kohm | 7.97 uA | 1.1378 V | 6.78 ppm/C | +4.43 uV/C | 15.47 | 1.1363 V | 6.74 ppm/C |
| 2 x 28 um, 13.45 kohm | 32 units, 344 kohm | 6.34 uA | 1.1130 V | 6.80 ppm/C | +69.13 uV/C | 6.82 | 1.0876 V | 6.89 ppm/C |
| 2 x 32 um, 15.30 kohm | 32 units, 344 kohm | 6.41 uA | 1.1252 V | 6.35 ppm/C | +56.80 uV/C | 8.84 | 1.1051 V | 6.11 ppm/C |
| 2 x 36 um, 17.14 kohm | 32 units, 344 kohm | 6.47 uA | 1.1359 V | 6.51 ppm/C | +50.20 uV/C | 9.91 | 1.1186 V | 6.17 ppm/C |
| 2 x 40 um, 18.98 kohm | 32 units, 344 kohm | 6.52 uA | 1.1452 V | 6.95 ppm/C | +47.35 uV/C | 10.42 | 1.1293 V | 6.58 ppm/C |
| 2 x 44 um, 20.82 kohm | 32 units, 344 kohm | 6.57 uA | 1.1535 V | 7.50 ppm/C | +46.96 uV/C | 10.60 | 1.1379 V | 7.12 ppm/C |

## The values chosen

R_NL 2 x 36 um, R3 26 units (17.14 kohm, 280 kohm, I3 7.82 uA) stay, the generator's committed values: curvature 5.54 ppm/C after a line, box TC 5.51 ppm/C at its zero-slope code 15.38, V_t 1.1149 V against the range divider's 1.1154 V (the VTOP that puts its tap at 0.8 V). The least curvature of the table is 4.92 ppm/C (R_NL 2 x 36 um, R3 20 units). The reasons: in the committed R3 column the curvature moves by 0.68 ppm/C within 4 um of the committed length, so the length is not critical; the committed pair keeps the zero-slope code at the middle of the trim, where R4 was re-centred and the divider re-tapped, while the other R3 move it by 5.5 to 7.9 codes at the same length (R4 and the divider typed again, or the trim's reach about V_t one-sided); R3 of 20 units draws 2.1 uA more I3; and a shorter R_NL raises the lever's weight towards the second state: with R_NL a third under its value the window between the cliff and the working VTOP at -40 C narrows from 267 to 180 mV (least of the corners), and its largest INA - TB to 0.45 to 0.46 of the committed core's (below). No variant reaches the 4 ppm/C that the plan "Eistrim architecture" (section "Principle (as built)", curvature lever 2) budgets for the curvature residual (doc/failures.md, "Lever: curvature left over its budget").

## The second resting state

With vi's current on and the core far below its working current, INA - TB turns negative below a VTOP, the cliff: the loop would pull VTOP down there, not up. vi releases its current only once Q1's emitter A lies below VH (0.83 VTOP, a tap of the range divider). The release must lie above the cliff and below the working VTOP. The bench trims the core alone at 27 C (the code whose balance puts the divider's tap nearest its level, RNG 0), then at each temperature finds the working VTOP (INA = TB, vi as built), vi's release (its enable EN at half the supply, VTOP rising; vi as built) and the cliff (the lowest VTOP of the window below the working point where INA - TB > 0, with a copy of vi whose enable is tied on: a what-if of the block, not the product). Scans in 20 mV steps, each crossing searched to 0.1 mV.

| corner | code | temperature | working VTOP | release (vi as built) | cliff (vi forced on) | release - cliff | working - release | largest INA - TB in the window |
|---|---|---|---|---|---|---|---|---|
| tt | 16 | -40 C | 1.1156 V | 0.9977 V | 0.8458 V | 152.0 mV | 117.9 mV | 4.83 mV |
| tt | 16 | 27 C | 1.1166 V | 0.8477 V | 0.7144 V | 133.3 mV | 268.9 mV | 8.54 mV |
| tt | 16 | 125 C | 1.1161 V | 0.6064 V | 0.4931 V | 113.4 mV | 509.7 mV | 16.05 mV |
| slow | 14 | -40 C | 1.1144 V | 0.9970 V | 0.8476 V | 149.4 mV | 117.4 mV | 4.72 mV |
| slow | 14 | 27 C | 1.1151 V | 0.8469 V | 0.7163 V | 130.6 mV | 268.2 mV | 8.42 mV |
| slow | 14 | 125 C | 1.1141 V | 0.6053 V | 0.4951 V | 110.2 mV | 508.8 mV | 15.89 mV |
| fast | 16 | -40 C | 1.1146 V | 0.9990 V | 0.8448 V | 154.1 mV | 115.7 mV | 4.83 mV |
| fast | 16 | 27 C | 1.1157 V | 0.8490 V | 0.7134 V | 135.5 mV | 266.7 mV | 8.55 mV |
| fast | 16 | 125 C | 1.1156 V | 0.6084 V | 0.4915 V | 116.9 mV | 507.2 mV | 16.09 mV |

The what-if of R_NL a third under its value (a generated core, vi forced on, -40 C); its balance moves with the weight, so its own working point is found first, and the release is the committed core's at the same corner (R_NL does not reach Q1's branch, whose emitter vi watches):

| corner | working VTOP, R_NL a third under | its cliff | release - cliff | working - release | largest INA - TB in its window |
|---|---|---|---|---|---|
| tt | 1.0619 V | 0.8768 V | 120.9 mV | 64.2 mV | 2.22 mV |
| slow | 1.0598 V | 0.8794 V | 117.6 mV | 62.8 mV | 2.11 mV |
| fast | 1.0611 V | 0.8757 V | 123.2 mV | 62.1 mV | 2.23 mV |

Over 30 mismatch samples at tt (lever_cliff, -40 and 125 C, each sample trimmed at 27 C; codes 13 to 18):

| figure | least | run | mean | sigma | greatest |
|---|---|---|---|---|---|
| release - cliff, least of -40 and 125 C | 100.0 mV | tt_sample_26 | 114.8 mV | 6.08 mV | 128.3 mV |
| working - release, least of -40 and 125 C | 109.0 mV | tt_sample_24 | 115.8 mV | 3.65 mV | 126.1 mV |
| release - cliff at -40 C | 143.1 mV | tt_sample_26 | 152.9 mV | 4.45 mV | 162.8 mV |
| release - cliff at 125 C | 100.0 mV | tt_sample_26 | 114.8 mV | 6.08 mV | 128.3 mV |
| working - release at -40 C | 109.0 mV | tt_sample_24 | 115.8 mV | 3.65 mV | 126.1 mV |

## What was not run

The drawn core (its layout is being redrawn; every run here is on the schematic), the corner crossings, the supply's ends other than each corner's own, the error amplifier's offset (the bench compares the taps themselves), and the sweep at any corner but tt.
