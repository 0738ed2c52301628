# Eistrim

Eistrim is a buffered, curvature-corrected bandgap voltage reference on SKY130 (sky130A) for the
column ADCs of an automotive image sensor. It gives VREF = 0.8 V or 1.0 V (pin RNG) into an ADC
reference load of 100 uA and 20 pF, from a 1.7 to 1.98 V supply, over -40 to 125 C, with a
temperature coefficient of at most 30 ppm/C after one trim at 27 C (five static pins TRIM4..TRIM0,
steps of 0.25 % of VREF over +-4 %).

This is the first whole circuit at first-cut transistors: every block works and every bench runs;
nothing is laid out yet, and the model, the decoder's logic bench and flow, and the planted faults
are still to come (see `signoff/pending`).

## Block diagram

```
          VDD (1.7 to 1.98 V)
           |
   +-------+--------------------------------------------------------------+
   |  bias: VTOP -> res_high_po -> NMOS diode -> tails of ea and follower  |
   |  startup: PMOS injector into VTOP, released by a copy of the bias     |
   |                                                                       |
   |   ea (two-stage, lvt pair) --> VTOP (~1.20 V) -----------+            |
   |    ^ INA        ^ TB              |                      |            |
   |    |            |          ptat_core: R4A/R4B (res_high_po + res_generic_po, f = 0.5)
   |  trim_mux <-- graded trim string on R4A, Q1 (1 pnp) / R1, Q2 (8 pnp)  |
   |    ^ SEL[31:0]                                           |            |
   |  trim_dec (rtl/trim_dec.sv -> sky130_fd_sc_hd)      rng_div (0.8 or 1.0 V tap)
   |    ^ TRIM4..0                                       RNG --+            |
   |                                                          v            |
   |                                          lpf (1 Mohm, 40 pF, ~4 kHz)  |
   |                                                          v            |
   |                      follower (two-stage, lvt pair, Miller + nulling) --> VREF (100 uA, 20 pF)
   +-----------------------------------------------------------------------+
           |
          VSS
```

VTOP = VEB1 + (R4/R1) VT ln 8. A res_generic_po share f = 0.5 of R4 makes R4/R1 rise with
temperature against the VEB curvature; the trim moves the A-side sense tap along a graded string.

## Results (schematic, typical)

Figures from `signoff run signoff/eistrim.toml` as run by `.ci/run` on a clean clone (its
`build/signoff/eistrim/spec/values.csv` and `table.md`), all on the schematic netlist. "tt" is the
typical corner (tt, 1.8 V, 27 C); "worst" is the worst of tt, slow (ss, 1.7 V, -40 C, high
resistors and capacitors) and fast (ff, 1.98 V, 125 C, low), both RNG settings.

| Row | Limit | tt, RNG = 0 | tt, RNG = 1 | Worst (where) |
|---|---|---|---|---|
| VREF after the 27 C trim search (`tc`) | +-0.3 % | +0.110 % (code 16) | +0.114 % (code 16) | +0.114 % (tt, RNG 1) |
| TC, box, -40 to 125 C, nominal devices (`tc`) | 30 ppm/C | 19.2 | 19.3 | 19.3 (tt, RNG 1); slow 17.8, fast 17.5 |
| TC over 30 mismatch samples at tt (`tc`) | 80 ppm/C | | | 48.9 (RNG 1, sample 29) |
| VREF after trim, 30 mismatch samples (`tc`) | +-0.3 % | | | -0.128 % (RNG 0, sample 15) |
| PSRR at 10 kHz (`psrr`) | 40 dB min | 46.6 dB | 46.4 dB | 45.9 dB (slow, RNG 1) |
| Noise, 10 Hz to 100 kHz (`noise`, tt and slow) | 150 uVrms | 56.9 | 70.1 | 70.1 (tt, RNG 1) |
| Load regulation, 0 to 100 uA (`loadreg`) | 1 mV | 0.399 mV | 0.402 mV | 0.648 mV (fast, RNG 0) |
| Supply current, load excluded (`iq`, tt) | 250 uA | 127.2 uA | 128.0 uA | |
| Error amplifier offset sigma, 30 samples (`ea_vos`) | 0.4 mV | 0.337 mV | | |
| Error amplifier phase margin (`ea_stab`) | 45 deg min | 64.5 deg | | 62.8 deg (slow) |
| Follower phase margin, 0 / 100 uA (`fol_stab`) | 45 deg min | 64.8 / 71.2 deg | 64.8 / 71.2 deg | 55.6 deg (fast, 0 uA) |
| Start-up settling to 0.1 %, 10 us ramp (`startup`) | 500 us | 275.9 us | 277.9 us | 309.6 us (slow, RNG 1) |
| VREF at the end of start-up, code 15 untrimmed (`startup`) | +-5 % | -0.134 % | -0.130 % | -0.62 % (fast, RNG 0) |
| Trim step, smallest / largest (`trim`) | 0.2 / 0.3 % | 0.2437 / 0.2442 % | 0.2437 / 0.2441 % | 0.2437 / 0.2546 % (slow) |
| Trim reach, code 0 / code 31 (`trim`) | -3.75 / +3.75 % | -3.78 / +3.78 % | -3.78 / +3.78 % | -3.78 / +3.78 % (tt) |
| TC stretch (`tc`) | 12 ppm/C | 19.2, missed | 19.3, missed | 19.3 (tt), missed |
| Noise stretch (`noise`) | 90 uVrms | 56.9 | 70.1 | 70.1 |

The project's own rows: trim switch on resistance at the top tap 3.5 kohm at tt, 9.6 kohm at slow
(at most 20, `trim_mux_ron`); tap difference held by the start-up injector alone 28.5 mV at tt,
20.9 mV at slow, 27.9 mV least over 30 mismatch samples (at least 5, `startup_hold`); the
injector's current at the end of start-up 21.8 pA worst (fast, RNG 0; under 1 nA, `startup`).

Not built yet, and listed in `signoff/pending`: the model and its agreement row, the decoder's
logic bench, reset test and flow, the layouts of the PTAT core and the error amplifier, the four
planted faults, the spread target and a bench of the follower's own offset.

## Tools

The project needs `signoff`, the sign-off command installed on this machine (`signoff help`). It
judges every row of the specification on the benches here; only a last line of **SIGNOFF PASS**
means signed off. SIGNOFF OPEN means that all that failed is on the pending list.

Also used: ngspice, xschem, Yosys, Python 3 with pytest, GNU make, and the sky130A kit under
`$PDK_ROOT`.

## Commands

Build and run the main job, the typical characterisation of every bench (both RNG settings):

    make typical

(17 minutes on this machine's 2 cores: every bench at tt, with the mismatch samples of the rows
that have them.)

Pass the tests (builds everything, runs pytest, then `signoff run` whole on each configuration in
`signoff/`):

    make test

`.ci/run` installs what these use and runs `make test` with an empty HOME (8 minutes on 2 cores
on a clean clone).

## Layout of the repository

- `xschem/`: the leaf cells, one block a file, with their symbols: ptat_core (typed out by
  `scripts/ptat_core.py`), ea, startup, bias, trim_mux (`scripts/trim_mux.py`), rng_div
  (`scripts/rng_div.py`), lpf, follower.
- `spice/eistrim.spice`: the top level, hand-written SPICE.
- `rtl/trim_dec.sv`: the trim decoder; `scripts/trim_dec_synth.tcl` and
  `scripts/trim_dec_spice.py` turn it into a SPICE subcircuit of sky130_fd_sc_hd cells.
- `benches/`: plain ngspice decks; `eistrim/`: the Python command benches (trim search and
  temperature sweep, all 32 codes) and their measurements; `tests/`: their tests.
- `signoff/`: the configuration, the locked limits and the pending list.
- `doc/design_review.rst`: the review of the plan and where each finding stands;
  `doc/failures.md`: design failures met on the way, with cause and fix.

## References

- "Bandgap Voltage References in Submicron CMOS" (thesis), section 3.1, item (h): the choice of
  resistor material by its temperature coefficient to reduce the reference's curvature, the idea
  behind the res_generic_po share of R4 here.
