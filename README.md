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

Figures on the schematic netlist at the typical corner (tt, 1.8 V, 27 C), from the whole sign-off
run `signoff run signoff/eistrim.toml` (build/signoff/eistrim/report.json) of this commit's
circuit. Slow and fast corners are in the same report; what is not met is in `signoff/pending`.

RESULTS_TABLE

## Tools

The project needs `signoff`, the sign-off command installed on this machine (`signoff help`). It
judges every row of the specification on the benches here; only a last line of **SIGNOFF PASS**
means signed off. SIGNOFF OPEN means that all that failed is on the pending list.

Also used: ngspice, xschem, Yosys, Python 3 with pytest, GNU make, and the sky130A kit under
`$PDK_ROOT`.

## Commands

Build and run the main job, the typical characterisation of every bench (both RNG settings):

    make typical

Pass the tests (builds everything, runs pytest, then `signoff run` whole on each configuration in
`signoff/`):

    make test

`.ci/run` installs what these use and runs `make test` with an empty HOME.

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
