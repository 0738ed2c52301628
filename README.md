# Eistrim

Eistrim is a buffered, curvature-corrected bandgap voltage reference on SKY130 (sky130A) for the
column ADCs of an automotive image sensor. It gives VREF = 0.8 V or 1.0 V (pin RNG) into an ADC
reference load of 100 uA and 20 pF, from a 1.7 to 1.98 V supply, over -40 to 125 C, with a
temperature coefficient of at most 30 ppm/C after one trim at 27 C (five static pins TRIM4..TRIM0,
steps of 0.25 % of VREF, codes 0 and 31 at about -3.8 % and +3.8 %).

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
   |   ea (two-stage, cascode Miller) --> VTOP (~1.22 V) -----+            |
   |    ^ INA        ^ TB              |                      |            |
   |    |            |          ptat_core: R4A/R4B (res_high_po + res_generic_po, f = 0.23)
   |  trim_mux <-- trim string across R4A's section, Q1 (1 pnp) / R1, Q2 (8 pnp)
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

VTOP = VEB1 + (R4/R1) VT ln 8. A res_generic_po share f = 0.23 of R4 makes R4/R1 rise with
temperature against the VEB curvature. The share is bounded by the trim's reach: the two poly
sheets vary apart, and at f = 0.5 a 3-sigma split of the sheets left no code for 0.8 V (`make
spread`, `doc/spread.md`). The trim moves the A-side sense tap along a graded string of
res_high_po units, R1's own material, that hangs across one section of R4A, so the trim's range
follows R1's sheet. The range divider's taps put the trimmed VTOP on the VTOP of zero slope,
V_t = 1.2176 V (`scripts/rng_div.py`).

The error amplifier is a two-stage Miller amplifier with an nfet_01v8_lvt pair (180/5 um a side)
and lvt cascodes. Its Miller capacitor (about 5.1 pF of MIM) returns at the cascodes' sources, so the
first stage's output follows VDD and the supply stays off VTOP. A plain Miller capacitor with a
nulling resistor was built and measured once and missed `psrr` at every corner (35.6 / 33.9 dB at tt
against 40, `doc/failures.md`).

## Results

Figures from `signoff run` of each configuration, as run by `.ci/run` on a clean clone of commit
b348b10 (`build/signoff/*/spec/values.csv` and `table.md`). The whole-circuit rows (`eistrim`) run
with the PTAT core and the error amplifier extracted from their layouts and every other block as its
schematic. "tt" is the typical corner (tt, 1.8 V, 27 C); "worst" is the worst of tt, slow (ss, 1.7
V, -40 C, high resistors and capacitors) and fast (ff, 1.98 V, 125 C, low), both RNG settings.

| Row | Limit | tt, RNG = 0 | tt, RNG = 1 | Worst (where) |
|---|---|---|---|---|
| VREF after the 27 C trim search (`tc`) | +-0.3 % | -0.025 % (code 16) | -0.021 % (code 16) | -0.117 % (fast, RNG 0) |
| TC, box, -40 to 125 C, nominal devices (`tc`) | 30 ppm/C | 19.06 | 18.96 | 20.37 (slow, RNG 0); fast 18.55 to 18.60 |
| TC over 30 mismatch samples at tt (`tc`) | 80 ppm/C | | | 38.7 (RNG 1, sample 15) |
| VREF after trim, 30 mismatch samples (`tc`) | +-0.3 % | | | +0.119 % (RNG 1, sample 27) |
| PSRR at 10 kHz (`psrr`) | 40 dB min | 47.1 dB | 47.1 dB | 46.1 dB (slow, RNG 1) |
| Noise, 10 Hz to 100 kHz (`noise`, tt and slow) | 150 uVrms | 55.7 | 68.6 | 68.6 (tt, RNG 1) |
| Load regulation, 0 to 100 uA (`loadreg`) | 1 mV | 0.393 mV | 0.395 mV | 0.634 mV (fast, RNG 0) |
| Supply current, load excluded (`iq`, tt) | 250 uA | 132.5 uA | 133.3 uA | |
| Error amplifier offset sigma, 30 samples (`ea_vos`) | 0.4 mV | 0.321 mV | | |
| Error amplifier phase margin, code 15 (`ea_stab`) | 45 deg min | 64.7 deg | | 58.0 deg (fast) |
| Follower phase margin, 0 / 100 uA (`fol_stab`) | 45 deg min | 64.9 / 71.3 deg | 64.9 / 71.3 deg | 55.8 deg (fast, 0 uA) |
| Start-up settling to 0.1 %, 10 us ramp (`startup`) | 500 us | 269.2 us | 271.9 us | 297.2 us (slow, RNG 1) |
| VREF at the end of start-up, code 15 untrimmed (`startup`) | +-5 % | -0.27 % | -0.26 % | -0.74 % (fast, RNG 0) |
| Trim step, smallest / largest (`trim`) | 0.2 / 0.3 % | 0.2439 / 0.2444 % | 0.2439 / 0.2444 % | 0.2439 (tt) / 0.2459 % (fast) |
| Trim reach, code 0 / code 31 (`trim`) | -3.75 / +3.75 % | -3.783 / +3.786 % | -3.782 / +3.785 % | -3.782 (tt) / +3.784 % (slow) |
| TC stretch (`tc`) | 12 ppm/C | 19.06, missed | 18.96, missed | 20.37 (slow), missed |
| Noise stretch (`noise`) | 90 uVrms | 55.7 | 68.6 | 68.6 |
| TC with the core drawn (`ptat_core`, `tc`) | 30 ppm/C | 19.08 | 18.97 | 20.37 (slow, RNG 0); fast 18.55 to 18.59 |
| Core loop phase margin with the amplifier drawn (`ea`, `ea_stab`) | 45 deg min | 65.2 deg | | 58.5 deg (fast); slow 71.9 |
| Model against the trimmed transistors, worst 5 C point (`model`) | 1 mV | 0.037 mV (code 16) | 0.046 mV (code 16) | 0.049 mV (slow, RNG 1, code 14) |
| Decoder bench, every code and RNG, decoder and model (`logic`) | 0 failures | 0 of 192 checks | | |
| Decoder outputs X or Z after power-up, RTL and gates (`logic`) | 0 | 0 | | |
| Decoder through the stock OpenROAD flow (`flow`): violations / setup / hold slack | 0 / 0 ns / 0 ns min | 0 / 9.13 ns / 8.50 ns | | slow and fast views, 5 % derate |

The `ptat_core` and `ea` configurations hold their own drawn cell extracted and every other block
as its schematic; both end SIGNOFF PASS with DRC zero and LVS matched.

The project's own rows (all in `eistrim`, same run): trim switch on resistance at the top tap,
measured in place in the whole part, 1.82 kohm at fast and 6.71 kohm at slow (at most 20,
`trim_mux_ron`); the core loop's phase margin at codes 0, 15 and 31, both RNG, 55.5 deg least
(fast, code 0; at least 45, `ea_stab`); PSRR with the high control pins on the rippled supply at 0
and 100 uA, 46.1 dB least (slow, RNG 1; at least 40, `psrr_load`); tap difference held by the
start-up injector alone 18.0 mV least (slow; at least 5, `startup_hold`), 29.1 mV least over 30
mismatch samples at tt; the injector's current at the end of start-up 20.2 pA worst (fast, RNG 0;
under 1 nA, `startup`); least VDS - VDSAT over every device of the error amplifier and the follower
119.9 mV (slow, RNG 0; at least 50, `headroom`); the follower's offset sigma over 30 samples
0.600 / 0.598 mV (RNG 0 / 1; at most 1, `fol_vos`); the model against the transistors at every code
at -40 and 125 C, 0.082 mV worst (slow, RNG 1, code 31; at most 1, `model_codes`), at 1.7 and
1.98 V, 0.049 mV (`model_supply`), with no load, 0.052 mV (`model_load`), and its change from 1.7
to 1.98 V and from 100 uA to no load against the transistors', 3.1 and 3.9 uV worst (at most 20,
`model_supply_step`, `model_load_step`).

The rows on the curvature lever's second resting state came after that run and were run on the
schematic only (`make lever`, `doc/lever.md`): vi's release above the cliff of the core with vi forced
on, 110.2 mV least (slow, 125 C), and the working VTOP above the release, 115.7 mV least (fast, -40
C), each at least 50 (`lever_release_margin`, `lever_working_margin`); over 30 mismatch samples at tt
100.0 and 109.0 mV (`lever_release_margin_mismatch`, `lever_working_margin_mismatch`).

Outside CI, on commit e8279e1: every block's shortest bench and `tc` at nine corner crossings, and
start-up from 1 ms and 10 ms supply ramps and with 3 sigma of error-amplifier offset, all met; the
least headroom there is 90.7 mV (fs, 125 C, 1.7 V, passives low) and the least injector hold
10.6 mV (ss, -40 C, 1.7 V, passives low) (`doc/crossings.md`). The untrimmed spread with the poly
sheets drawn apart is +0.08 +- 1.65 % (3 sigma) at tt, and none of 618 trim searches with the
sheets apart failed (`doc/spread.md`).

The model's figures come from the real-number model in Icarus against the transistors in the same
bench (`python3 -m eistrim.model`, `eistrim/model/`), whose parameters come from the block benches
of the same run; its noise over 10 Hz to 100 kHz is 0.987 to 1.007 times the `noise` deck's and its
start-up delay 0.983 to 0.986 times the `startup` deck's, both run in the model bench at the same
corner (the datasheet's "Model"). The decoder's figures come from Icarus, around the model on
parameters from the same run's block benches at tt, and from the flow. No row of the specification
is pending (`signoff/pending` holds only the note on the missed stretch row).

Five planted faults, each a patch applied to a copy whose first lines say that it is a deliberate
test bug, are checked by every run: in `signoff/ptat_core.toml`, an R4 unit of the drawing wired to
the other branch (caught by LVS) and the generic-poly share moved from R4 to R1 in the schematic
generator and the drawing alike (caught by `tc`, 76.5 to 84.6 ppm/C over the three corners); in
`signoff/eistrim.toml`, the trim bits TRIM4 and TRIM3 swapped at the decoder in the top netlist
(caught by the model's agreement, 20.8 to 26.1 mV over the three corners and both RNG settings: the
transistors' search picks another code, whose model lies steps away), the model's supply term with
the wrong sign (caught by the model's supply step, 114.8 to 173.2 uV; its 1 mV rows stay met) and
the decoder selecting the tap one above the code (caught by the decoder's bench, 68 failures); all
five in the run of commit b348b10.

## Layout

The PTAT core and the error amplifier are drawn by short Magic scripts over the kit's device
generators (`layout/ptat_core.tcl`, `layout/ea.tcl`), built by `make all` into `build/layout/`. Both
are DRC clean in signoff's KLayout deck and Magic's rules, match their schematics in LVS, and are
extracted with capacitance for every whole-circuit bench. Areas are signoff's `CELL.area_um2` from
the run of `.ci/run` named under Results.

| cell | area | matching |
|---|---|---|
| ptat_core | 49,696 um2 | 5 x 5 pnp array (Q1 in the centre, Q2 around it, a ring of 16 dummies); R4A/R4B generic and high_po units interleaved, R1 in the middle of the high_po row, the trim string beside its B-side twin, dummies at both ends of every row |
| ea | 24,516 um2 | pair and mirror as cross-coupled quads with dummy fingers, tails side by side, the MIM column beside the amplifier |

The core's unit sizes come from its schematic's generator (`xschem/ptat_core_sizes.tcl`, written by
`scripts/ptat_core.py`), so the drawing and the schematic cannot drift apart. The pictures are
made by `make layout-png` (`scripts/layout_png.py`, KLayout's layout view on the GDS that Magic
writes).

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
commit b348b10 it ran 15.8 minutes on this machine's 8 cores, alone (6.0 minutes on commit 45d8d44,
before the model's block benches and comparisons; 62 minutes on commit 7552a51, before the nodesets
of `doc/failures.md`, "Whole circuit: every operating point through gmin stepping"). Of the 45.2
run-minutes of the `eistrim` configuration's benches in that run, the 6 `model` runs take 37 % (each
makes the block benches, runs the model at four supplies and loads, sweeps the whole circuit four
times and every code at -40 and 125 C, and runs the noise and start-up decks), the 66 `tc` runs 26
%, the 6 start-up transients 12 %, the 33 `startup_hold` runs 6 % and the 60 `fol_vos` runs 4 %; its
planted faults take 523 s and those of `ptat_core` 24 s. These shares are the spans of the run
folders' files, summed. On a clean clone of commit 465c82c (the review's clean-up of the model's
Python: the top's wire estimates read, not typed again) `.ci/run` ran 14.4 minutes, exit 0, with
every model figure and fault figure quoted here unchanged.

Runs outside CI, each with its record (`JOBS=N` runs N at once; the default is 2):

    make crossings        # every block's shortest bench at nine corner crossings, doc/crossings.md
    make startup-ramps    # start-up from 1 ms and 10 ms ramps and with 3 sigma of offset, doc/crossings.md
    make spread           # both poly sheets drawn apart with the mismatch samples, doc/spread.md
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
  `scripts/ptat_core.py`, with its sizes for the drawing), ea, startup, bias, trim_mux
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
