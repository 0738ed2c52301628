# Eistrim

Eistrim is a buffered, curvature-corrected bandgap voltage reference on SKY130 (sky130A) for the
column ADCs of an automotive image sensor. It gives VREF = 0.8 V or 1.0 V (pin RNG) into an ADC
reference load of 100 uA and 20 pF, from a 1.7 to 1.98 V supply, over -40 to 125 C, with a
temperature coefficient of at most 30 ppm/C after one trim at 27 C (five static pins TRIM4..TRIM0,
steps of 0.25 % of VREF, codes 0 and 31 at about -3.9 % and +3.9 %); in simulation the TC is 6.5
ppm/C at worst at the sign-off corners, with two curvature levers.

The PTAT core and its error amplifier are drawn in Magic and every whole-circuit row runs on their
extracted netlists; the other blocks are schematics. A real-number SystemVerilog model of VREF
(`model/eistrim.sv`) states each block's law and takes its parameters from that block's own bench at
each corner; it is held to the trimmed transistor circuit within 1 mV at every 5 C point, at every
code, at both ends of the supply and with no load. The trim decoder (`rtl/trim_dec.sv`) has a
self-checking bench around the model, a power-up test, and a run through the kit's stock OpenROAD
flow. The datasheet is `doc/datasheet.md`.

## Block diagram

```
          VDD (1.7 to 1.98 V)
           |
   +-------+--------------------------------------------------------------+
   |  bias: VTOP -> res_high_po -> NMOS diode -> tails of ea and follower  |
   |  startup: PMOS injector into VTOP, released by a copy of the bias     |
   |                                                                       |
   |   ea (two-stage, cascode Miller) --> VTOP (~1.115 V) ----+            |
   |    ^ INA        ^ TB              |                      |            |
   |    |            |          ptat_core: R4A/R4B (res_high_po + res_generic_po, f = 0.20)
   |  trim_mux <-- trim string across R4A's section, Q1 (1 pnp) / R1, Q2 (8 pnp)
   |    |                          C (Q2's emitter) -- R_NL -- E3 -- Q3 (1 pnp)   |
   |    |      vi: I3 = 2 VTOP / R3 into E3 (R3 in the core), released   |    |
   |    |          once Q1's emitter A lies below VH = 0.83 VTOP         |    |
   |    ^ SEL[31:0]                                           |            |
   |  trim_dec (rtl/trim_dec.sv -> sky130_fd_sc_hd)      rng_div (0.8 or 1.0 V tap, VH)
   |    ^ TRIM4..0                                       RNG --+            |
   |                                                          v            |
   |                                          lpf (1 Mohm, 40 pF, ~4 kHz)  |
   |                                                          v            |
   |                      follower (two-stage, lvt pair, Miller + nulling) --> VREF (100 uA, 20 pF)
   +-----------------------------------------------------------------------+
           |
          VSS
```

VTOP = VEB1 + (R4/R1) VT ln 8 + beta (VEB2 - VEB3). Two levers take back the curvature of VEB1. A
res_generic_po share f = 0.20 of R4 makes R4/R1 rise with temperature; the share is bounded by the
trim's reach, because the two poly sheets vary apart (`make spread`, `doc/spread.md`), and alone it
removed about a tenth of the curvature (18.6 to 20.4 ppm/C before the second lever). The second
lever (Filanovsky and Chan; Malcovati et al., "Curvature-compensated BiCMOS bandgap with 1-V supply
voltage") is a third unit pnp Q3, a dummy of the array, at a flat current I3 = 2 VTOP / R3 from the
block vi, and R_NL (17.1 kohm) from Q2's emitter C to Q3's emitter E3: VEB2 - VEB3 carries VT (x2 -
x3) ln(T/T0) with x2 - x3 about 1.1 (I2 PTAT, I3 flat), and the core adds it to VTOP with the weight
beta = R4 / (ln 8 (R_NL + VT / I_Q3 + r_E2)), about 2.5. I2 / I3 is a ratio of res_high_po values, so
neither sheet moves the lever's law. With the core far below its working current the lever's current
would hold Q2's emitter up and the taps apart the wrong way (a second resting state below about
0.85 V of VTOP at -40 C), so vi releases its current only once Q1's emitter lies below VH, a tap of
the range divider at 0.83 VTOP. R3 and R_NL were chosen in a first exploration of the core alone;
the lever bench (`make lever`, `doc/lever.md`, run on commit 9c9addc with vi's first cut, a bare copy
without its sense pin) gives the curvature left over R_NL and R3 around them: 5.54 ppm/C of VTOP for
the values kept, none of fifteen variants under the plan's 4 ppm/C (`doc/failures.md`).
The trim moves the A-side sense tap along a graded string of res_high_po units, R1's own material,
that hangs across one section of R4A, so the trim's range follows R1's sheet; the string's units
come from the core's equations with the lever in them (`scripts/ptat_core.py`). The range divider's
taps put the trimmed VTOP on the VTOP of zero slope, V_t = 1.1145 V (`scripts/rng_div.py`).

The error amplifier is a two-stage Miller amplifier with an nfet_01v8_lvt pair (180/5 um a side)
and lvt cascodes. Its Miller capacitor (about 5.1 pF of MIM) returns at the cascodes' sources, so the
first stage's output follows VDD and the supply stays off VTOP. A plain Miller capacitor with a
nulling resistor was built and measured once and missed `psrr` at every corner (35.6 / 33.9 dB at tt
against 40, `doc/failures.md`).

The curvature lever's flat current comes from vi (`xschem/vi.sch`): a one-stage amplifier holds
X3, the top of R3 in the core, at VTOP through MP1, sensing it on a wire of its own (S3, tied to X3
at the core), and two copies of MP1 feed I3 = 2 VTOP / R3 into Q3's emitter. MP1 and its copies
stand on four res_high_po units of R1's size each, so that the copy follows resistors and not
thresholds: over 30 mismatch samples the temperature exponent of I3 spreads by 0.0065, where the
first cut's bare mirror spread it by 0.025 (`doc/failures.md`). vi's own loop and I3's law have
benches of their own (`benches/vi_stab.sp`, `benches/vi_law.sp`) and the rows `vi_phase_margin`,
`vi_x3` and `vi_x3_mismatch`; the datasheet's "Curvature lever's current (vi)" gives their figures.

## Results

Figures from `signoff run` of each configuration, as run by `.ci/run` on a clean clone of commit
f03fce1, the core with its curvature lever (`build/signoff/*/spec/values.csv` and `table.md`); on a
clean clone of commit 944afb1 (the same circuit and benches) `.ci/run` wrote the same values. The
whole-circuit rows (`eistrim`) run with the PTAT core and the error amplifier extracted from their
layouts and every other block as its schematic. "tt" is the typical corner (tt, 1.8 V, 27 C);
"worst" is the worst of tt, slow (ss, 1.7 V, -40 C, high resistors and capacitors) and fast (ff,
1.98 V, 125 C, low), both RNG settings.

| Row | Limit | tt, RNG = 0 | tt, RNG = 1 | Worst (where) |
|---|---|---|---|---|
| VREF after the 27 C trim search (`tc`) | +-0.3 % | -0.001 % (code 15) | +0.003 % (code 15) | +0.106 % (slow, RNG 1) |
| TC, box, -40 to 125 C, nominal devices (`tc`) | 30 ppm/C | 6.50 | 6.40 | 6.50 (tt, RNG 0); slow 5.55 to 5.63, fast 3.43 to 3.49 |
| TC over 30 mismatch samples at tt (`tc`) | 80 ppm/C | | | 61.7 (RNG 0, sample 25) |
| VREF after trim, 30 mismatch samples (`tc`) | +-0.3 % | | | +0.118 % (RNG 0, sample 7) |
| PSRR at 10 kHz (`psrr`) | 40 dB min | 47.0 dB | 46.8 dB | 45.5 dB (slow, RNG 1) |
| Noise, 10 Hz to 100 kHz (`noise`, tt and slow) | 150 uVrms | 92.8 | 115.6 | 124.7 (slow, RNG 1) |
| Load regulation, 0 to 100 uA (`loadreg`) | 1 mV | 0.391 mV | 0.393 mV | 0.624 mV (fast, RNG 0) |
| Supply current, load excluded (`iq`, tt) | 250 uA | 144.5 uA | 145.3 uA | |
| Error amplifier offset sigma, 30 samples (`ea_vos`) | 0.4 mV | 0.319 mV | | |
| Error amplifier phase margin, code 15 (`ea_stab`) | 45 deg min | 66.2 deg | | 57.9 deg (fast) |
| Follower phase margin, 0 / 100 uA (`fol_stab`) | 45 deg min | 65.0 / 71.3 deg | 65.0 / 71.4 deg | 55.9 deg (fast, 0 uA) |
| Start-up settling to 0.1 %, 10 us ramp (`startup`) | 500 us | 265.5 us | 265.0 us | 289.0 us (slow, RNG 1) |
| VREF at the end of start-up, code 15 untrimmed (`startup`) | +-5 % | -0.001 % | +0.003 % | +0.243 % (slow, RNG 1) |
| Trim step, smallest / largest (`trim`) | 0.2 / 0.3 % | 0.2498 / 0.2503 % | 0.2498 / 0.2502 % | 0.2494 (slow) / 0.2520 % (fast) |
| Trim reach, code 0 / code 31 (`trim`) | -3.75 / +3.75 % | -3.876 / +3.876 % | -3.875 / +3.876 % | -3.875 (tt) / +3.871 % (slow) |
| TC stretch (`tc`) | 12 ppm/C | 6.50 | 6.40 | 6.50 (tt), met |
| Noise stretch (`noise`) | 90 uVrms | 92.8, missed | 115.6, missed | 124.7 (slow), missed |
| TC with the core drawn (`ptat_core`, `tc`) | 30 ppm/C | 6.52 | 6.42 | 6.52 (tt, RNG 0); fast 3.42 to 3.48 |
| Core loop phase margin with the amplifier drawn (`ea`, `ea_stab`) | 45 deg min | 66.5 deg | | 58.1 deg (fast); slow 74.0 |
| Model against the trimmed transistors, worst 5 C point (`model`) | 1 mV | 0.073 mV (code 15) | 0.091 mV (code 15) | 0.100 mV (slow, RNG 1, code 14) |
| Decoder bench, every code and RNG, decoder and model (`logic`) | 0 failures | 0 of 192 checks | | |
| Decoder outputs X or Z after power-up, RTL and gates (`logic`) | 0 | 0 | | |
| Decoder through the stock OpenROAD flow (`flow`): violations / setup / hold slack | 0 / 0 ns / 0 ns min | 0 / 9.13 ns / 8.50 ns | | slow and fast views, 5 % derate |

The `ptat_core` and `ea` configurations hold their own drawn cell extracted and every other block
as its schematic; both end SIGNOFF PASS with DRC zero and LVS matched. Before the curvature lever
(the run of commit b348b10) the TC was 18.6 to 20.4 ppm/C and the noise 55.7 / 68.6 uVrms at tt.

The project's own rows (all in `eistrim`, same run): trim switch on resistance at the top tap,
measured in place in the whole part, 1.79 kohm at fast and 5.90 kohm at slow (at most 20,
`trim_mux_ron`); the core loop's phase margin at codes 0, 15 and 31, both RNG, 55.2 deg least
(fast, code 0; at least 45, `ea_stab`); PSRR with the high control pins on the rippled supply at 0
and 100 uA, 45.5 dB least (slow, RNG 1; at least 40, `psrr_load`); tap difference held by the
start-up injector alone 14.3 mV least (slow; at least 5, `startup_hold`), 32.1 mV least over 30
mismatch samples at tt; the injector's current at the end of start-up 20.7 pA worst (fast, RNG 1;
under 1 nA, `startup`); least VDS - VDSAT over every device of the error amplifier and the follower
114.2 mV (fast, RNG 0; at least 50, `headroom`); the follower's offset sigma over 30 samples
0.680 / 0.677 mV (RNG 0 / 1; at most 1, `fol_vos`); vi's loop phase margin 80.4 deg least (fast; at
least 60, `vi_stab`); x3 from -0.1580 to -0.1547 over the corners and -0.1576 to -0.1542 over 30
samples (within 0.01 of x3 at tt, `vi_law`); vi's release 108.6 mV above the edge of the core's
second resting state (95.4 mV over 30 samples) and the working VTOP 115.6 mV above the release
(101.7 mV over the samples; each at least 50, `lever_cliff`); the model against the transistors at
every code at -40 and 125 C, 0.303 mV worst (fast, RNG 1, code 31; at most 1, `model_codes`), at
1.7 and 1.98 V, 0.100 mV (`model_supply`), with no load, 0.103 mV (`model_load`), and its change
from 1.7 to 1.98 V and from 100 uA to no load against the transistors', 16.6 and 3.1 uV worst (at
most 20, `model_supply_step`, `model_load_step`).

Outside CI, on commit b7ce886 (the circuit as in f03fce1): every block's shortest bench and `tc`
at nine corner crossings, and start-up from 1 ms and 10 ms supply ramps and with 3 sigma of
error-amplifier offset. Every row is met there except the binding noise row at three crossings
(sf, RNG 1, 165.7 uVrms; sf_cold_high_rc_high, 160.6 and 200.9 uVrms, against 150; the
specification names tt and slow for noise; design review L5-1); TC 2.45 to 8.33 ppm/C, the least
headroom 80.1 mV (fs, 125 C, 1.7 V, passives low) and the least injector hold 7.5 mV (ss, -40 C,
1.7 V, passives low) (`doc/crossings.md`). The untrimmed spread with the poly sheets drawn apart is
+0.23 +- 2.20 % (3 sigma) at tt, and none of 618 trim searches with the sheets apart failed
(`doc/spread.md`). The lever bench over R_NL and R3 is `doc/lever.md`.

The model's figures come from the real-number model in Icarus against the transistors in the same
bench (`python3 -m eistrim.model`, `eistrim/model/`), whose parameters come from the block benches
of the same run; its noise over 10 Hz to 100 kHz is 0.91 to 1.10 times the `noise` deck's and its
start-up delay 0.983 to 0.992 times the `startup` deck's, both run in the model bench at the same
corner (the datasheet's "Model"). The decoder's figures come from Icarus, around the model on
parameters from the same run's block benches at tt, and from the flow. No row of the specification
is pending (`signoff/pending` holds only the note on the missed stretch row).

Six planted faults, each a patch applied to a copy whose first lines say that it is a deliberate
test bug, are checked by every run: in `signoff/ptat_core.toml`, an R4 unit of the drawing wired to
the other branch (caught by LVS) and the generic-poly share moved from R4 to R1 in the schematic
generator and the drawing alike (caught by `tc`, 67.9 to 82.6 ppm/C over the three corners); in
`signoff/eistrim.toml`, R_NL returned to Q1's emitter A instead of Q2's emitter C, schematic and
drawing alike (the lever's current lands in Q1 and VREF ends 16.6 to 18.0 % off its level, caught by
`startup_level` at every corner; the `tc` bench refuses such a part at its level check, which is no
catch), the trim bits TRIM4 and TRIM3 swapped at the decoder in the top netlist (caught by the
model's agreement, 20.5 to 25.7 mV over the three corners and both RNG settings), the model's supply
term with the wrong sign (caught by the model's supply step, 519.5 to 980.2 uV; its 1 mV rows stay
met) and the decoder selecting the tap one above the code (caught by the decoder's bench, 68
failures); all six in the run of commit f03fce1.

## Layout

The PTAT core and the error amplifier are drawn by short Magic scripts over the kit's device
generators (`layout/ptat_core.tcl`, `layout/ea.tcl`), built by `make all` into `build/layout/`. Both
are DRC clean in signoff's KLayout deck and Magic's rules, match their schematics in LVS, and are
extracted with capacitance for every whole-circuit bench. Areas are signoff's `CELL.area_um2`: the
core's from `signoff run signoff/ptat_core.toml` on commit 3977e55 (the core redrawn with the
curvature lever), the amplifier's from the run of `.ci/run` named under Results (the core's is the
same there).

| cell | area | matching |
|---|---|---|
| ptat_core | 53,425 um2 | 5 x 5 pnp array (Q1 in the centre, Q2 around it, Q3 the ring's top middle on the axis, 15 dummies) under a metal1 VSS grid with a contact on every collector ring; one high_po row mirror-symmetric about R1: R_NL's two units beside R1, R4's high_po units in ABBA order (R4AL and R4BL next to R_NL), R3's 26 units in two halves outside them; the trim string beside its B-side twin, their sections over R1; R4A/R4B generic units interleaved; dummies at both ends of every row |
| ea | 24,516 um2 | pair and mirror as cross-coupled quads with dummy fingers, tails side by side, the MIM column beside the amplifier |

The core's unit sizes come from its schematic's generator (`xschem/ptat_core_sizes.tcl`, written by
`scripts/ptat_core.py`), so the drawing and the schematic cannot drift apart. The array sits under
R1's neighbours, so A and C drop straight from R4AL and R1 into it, and a net that changes channel
is strapped beside its units. In the run named under Results `signoff run signoff/ptat_core.toml`
ended SIGNOFF PASS: DRC zero, LVS matched, `tc` 3.42 to 6.52 ppm/C over tt, slow and fast at both RNG
(the core extracted, every other block as its schematic), and both of the core's planted faults
caught. The
wiring's resistance is not in any simulation (the extraction is of capacitance); `make core-rx`
(`scripts/ptat_core_rx.py`, Magic's `extresist`) gives it for the branch nets, 2.6 to 5.9 ohm of
metal and vias each on that commit (`doc/datasheet.md`, "PTAT core: drawing and wiring"). The
pictures are made by `make layout-png` (`scripts/layout_png.py`, KLayout's layout view on the GDS
that Magic writes).

![PTAT core](doc/ptat_core_layout.png)

![Error amplifier](doc/ea_layout.png)

## Tools

The project needs `signoff`, the sign-off command installed on this machine (`signoff help`). It
judges every row of the specification on the benches here; only a last line of **SIGNOFF PASS**
means signed off. SIGNOFF OPEN means that all that failed is on the pending list.

Also used: ngspice, xschem, Magic, Yosys, Icarus Verilog (`iverilog`, `vvp`) for the model and the
decoder's benches, OpenROAD-flow-scripts under `$FLOW_HOME` (with OpenROAD and KLayout) for the
decoder's flow, Python 3 with pytest, GNU make, KLayout's Python module (`$PYTHON_EXE`, for the
layout pictures only), matplotlib (for `make plots` only), and the sky130A kit under `$PDK_ROOT`.

## Commands

Build and run the main job, the typical characterisation of every bench (both RNG settings, the
mismatch samples of the rows that have them), on every core and with a line of progress each
minute:

    make typical

Pass the tests (builds everything, runs pytest, then `signoff run` whole on each configuration in
`signoff/`):

    make test

`.ci/run` installs what these use and runs `make test` with an empty HOME. On a clean clone of
commit f03fce1 it ran 22.4 minutes on this machine's 8 cores, with one other job of two cores on the
machine (`make lever` in another checkout); exit 0, pytest 255 passed, `ea`, `eistrim` and
`ptat_core` each SIGNOFF PASS. On a clean clone of commit 944afb1, with the same other job, it ran
24.0 minutes, exit 0, pytest 256 passed, the same three SIGNOFF PASS. On a clean clone of
commit 1c48b47 (the same circuit; the datasheet's load capacitance stated as 20 pF), with no other
job of this checkout's session beside it, it ran 20.9 minutes, exit 0, pytest 256 passed, the same
three SIGNOFF PASS. Before the curvature lever it ran 15.8 minutes alone (commit b348b10).
Of the 82.4 run-minutes of the `eistrim` configuration's benches in the run of f03fce1, the 33
`lever_cliff` runs take 28 %, the 6 `model` runs 28 %, the 66 `tc` runs 20 %, the 6 start-up
transients 5 % and the 33 `startup_hold` runs 4 %; its planted faults take 609 s and those of
`ptat_core` 31 s. These shares are the spans of the run folders' files, summed.

Runs outside CI, each with its record (`JOBS=N` runs N at once; the default is 2):

    make crossings        # every block's shortest bench at nine corner crossings, doc/crossings.md
    make startup-ramps    # start-up from 1 ms and 10 ms ramps and with 3 sigma of offset, doc/crossings.md
    make spread           # both poly sheets drawn apart with the mismatch samples, doc/spread.md
    make core-rx          # the drawn PTAT core's branch nets with their metal resistance, doc/datasheet.md
    make lever            # the curvature lever over R_NL and R3 and the margins of the core's second
                          # resting state, on the schematic, doc/lever.md

The model, the decoder and the datasheet's plots:

    make model-params     # the model's typical parameters (model/eistrim_params.svh) from the model bench at tt
    make model-sweep      # the model over every code and -40 to 125 C, build/model/sweep.csv
    make logic            # the decoder's bench (around the model, tt parameters from the block benches) and power-up test
    make flow             # the decoder through the kit's stock OpenROAD flow (sky130hd, about a minute)
    make plots            # the datasheet's curves (doc/plot_*.png), from signoff sim runs; needs matplotlib

## Layout of the repository

- `xschem/`: the leaf cells, one block a file, with their symbols: ptat_core (typed out by
  `scripts/ptat_core.py`, with its sizes for the drawing), vi (the curvature lever's current), ea,
  startup, bias, trim_mux
  (`scripts/trim_mux.py`), rng_div (`scripts/rng_div.py`), lpf, follower.
- `layout/`: the Magic scripts of the drawn cells.
- `spice/eistrim.spice`: the top level, hand-written SPICE.
- `rtl/trim_dec.sv`: the trim decoder; `scripts/trim_dec_synth.tcl` and
  `scripts/trim_dec_spice.py` turn it into a SPICE subcircuit of sky130_fd_sc_hd cells; `tb/`: its
  self-checking bench and power-up test; `flow/`: its configuration and constraints for the stock
  OpenROAD flow (`eistrim/flow.py` runs it).
- `model/`: the real-number model of VREF (`eistrim.sv`, each block's law), its typical parameters
  (generated by `make model-params`) and its sweep bench; `eistrim/model/` is the model bench: one
  file a block (`core.py`, `ea.py`, `divider.py`, `follower.py`, `startup.py`), each with its bench
  and its fit, the noise put together in `noise.py`, and the comparison with the transistors in
  `transistors.py` and `__main__.py`.
- `benches/`: plain ngspice decks; `eistrim/`: the Python command benches (trim search and
  temperature sweep, all 32 codes), the headroom listing, the spread run, the curvature lever's
  bench (`lever.py`) and their measurements; `tests/`: their tests, and `tests/faults/` the planted
  faults.
- `signoff/`: the configurations (the whole circuit, the drawn core, the drawn amplifier), the
  locked limits and the pending list; `crossings/`: the extra corners of `make crossings`;
  `lever/`: the benches of `make lever` that CI does not run.
- `doc/datasheet.md`: the datasheet, with its plots from `scripts/plots.py`.
- `doc/design_review.rst`: the reviews and where each finding stands; `doc/failures.md`: design
  failures met on the way, with cause and fix; `doc/crossings.md` and `doc/spread.md`: the records
  of the runs outside CI.

## References

- "Bandgap Voltage References in Submicron CMOS" (thesis), section 3.1, item (h): the choice of
  resistor material by its temperature coefficient to reduce the reference's curvature, the idea
  behind the res_generic_po share of R4 here.
