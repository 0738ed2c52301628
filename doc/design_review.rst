Design review of the Eistrim plan
=================================

The plan (blocks, ports and budgets) was reviewed before any circuit by reviewers who had no part in
it, working concrete cases through it by calculation and, for DR-4 and DR-7, by a device-level
ngspice run. A second review of the plan added case R2-1, and a review of the first whole circuit
(its netlists, its runs at the corner crossings, and trim searches with the two poly sheets drawn
apart) added R3-1 to R3-7. A review of the built specification, after the model, the decoder's
benches and flow, the planted faults and the datasheet, added R4-1 to R4-14: the netlists, layouts
and benches read and run again, the records read against the history, and the benches run at corner
crossings outside the project's set. A review of the plan for steps 5 and 6 (the second curvature
lever and the chopped error amplifier, in the plan "Eistrim architecture", section "Order of work"),
before any design work on them, added P5-1 to P5-10; their fixes are in the plan, and their tests
come with those steps. A review of the model from block benches (step 4) added R5-1 to R5-7, and
building step 5 (the curvature lever) found L5-1. This table keeps each finding: the failing case,
its severity, the fix built into the circuit (or the reason for none), and the bench or run that
covers it. "Now" gives where each one stands. For P5-1 to P5-10, R5-1 to R5-7 and L5-1 that is the
whole ``signoff run`` of ``.ci/run`` on a clean clone of commit f03fce1, the core with its curvature
lever; for the earlier rows it is the run of commit b348b10, the design before the lever, unless
another run is named (both with the PTAT core and the error amplifier extracted from their layouts,
every other block as its schematic). A part not built yet stands on ``signoff/pending``.

.. list-table::
   :header-rows: 1
   :widths: 6 26 10 26 32

   * - id
     - failing case
     - severity
     - fix
     - covered by, and now
   * - DR-1
     - Supply ripple reaches VTOP through the error amplifier's Miller capacitor, so VTOP rejects
       ripple only by its loop gain, and the VTOP and follower paths add in phase: about 37.5 dB
       at RNG = 1 against the 40 dB limit.
     - likely misses ``psrr``
     - First circuit: gate capacitance from N1 to VDD. Now a cascode Miller amplifier, whose Miller
       capacitor returns at the cascodes' sources, so N1 follows VDD and the supply stays off VTOP
       (R3-2); follower rejection 48 dB or more; a 1 Mohm, 40 pF filter at the follower's input.
     - ``psrr`` at every corner and both RNG, printing VTOP's rejection beside VREF's. Now: VREF
       47.1 / 47.1 dB at tt (RNG 0 / 1), 46.1 dB worst (slow, RNG 1). A plain Miller capacitor,
       built once, gave 35.6 / 33.9 dB at tt (``doc/failures.md``).
   * - DR-2
     - After trim the divider taps set the TC: taps placed from the wrong VTOP leave 59 to
       63 ppm/C.
     - misses ``tc``
     - V_t, the VTOP of zero slope, from the linear residue of the tc bench's sweep at tt, found
       again after each change of f and of the amplifier: now 1.2176 V, taps at 136/207 and
       170/207 of 207 equal units (within 0.01 % of 0.8 / V_t and 1.0 / V_t), written beside the
       divider in its generator.
     - ``tc`` at every corner. The first taps (2/3 and 5/6) gave 24.2 ppm/C at tt and 29.2 at slow;
       V_t left over from the first amplifier gave 22.7 at tt (``doc/failures.md``). Now: 19.06 /
       18.96 ppm/C at tt (code 16), 20.37 at slow, 18.60 at fast, against 30.
   * - DR-3
     - The resistor-ratio correction cancels only about half the pnp's curvature; a 12 ppm/C
       budget was wrong.
     - budget wrong; stretch at risk
     - A res_generic_po share of R4 against the curvature; the share is bounded by the trim's reach
       with the sheets apart (R3-7), now f = 0.23. The arithmetic is beside R4 in
       ``xschem/ptat_core.sch``.
     - ``tc`` and ``tc_stretch``. Now: a quadratic fit of the tt sweep gives a curvature of
       -3.6e-7 V/C2, worth about 18.6 ppm/C alone (``signoff sim signoff/eistrim.toml tc --corner
       tt`` on the merged circuit of step 2, ``doc/failures.md``), and the stretch (12 ppm/C) is
       missed at 20.4 ppm/C worst; a stretch row gates nothing, so it is noted in ``signoff/pending`` without
       a row of its own.
   * - DR-4
     - The kit's process Monte Carlo does not move the poly sheets in ngspice, so it cannot bound
       the generic-poly share f.
     - blocks the spread figures
     - ``make spread`` draws both sheets itself (a run-time copy of the kit's parameter lines,
       checked by an operating point of probe resistors), with the mismatch samples, at each corner.
     - ``doc/spread.md`` (R3-5, R3-7).
   * - DR-5
     - The start-up could not start the error amplifier when its bias came from its own output
       device.
     - blocks ``startup_*``
     - Bias from VTOP through res_high_po into an NMOS diode; an injector into VTOP below the
       smallest core current, released by a copy of the bias current.
     - ``startup`` at every corner and both RNG, from a 10 us ramp and from an all-zero state,
       printing the injector's last current (row ``startup_injector_off``, under 1 nA). Now:
       settles in 269 us (ramp) and 262 us (all-zero) at tt, RNG 0, 297 us worst (slow, RNG 1);
       the injector ends at 20.2 pA worst (fast, RNG 0). From 1 ms and 10 ms ramps at slow and
       fast, and with 3 sigma of amplifier offset at slow, it starts too (``doc/crossings.md``).
   * - DR-6
     - Trim and range switches below threshold at 1.7 V, slow, -40 C: 0.1 to 1 Mohm, whose noise
       reaches VREF times the offset gain.
     - blocks ``noise`` at slow
     - lvt switches; the range divider's select as lvt transmission gates on a high-resistance
       string.
     - ``trim_mux_ron`` (row ``trim_switch_ron``, at most 20 kohm) and ``noise`` at slow. Now:
       6.71 kohm at slow, 1.82 at fast, measured in place in the whole part (R4-4); noise at slow
       53.3 / 65.7 uVrms (RNG 0 / 1).
   * - DR-7
     - pfet_01v8 mirrors leave no headroom at 1.7 V, slow, -40 C: the follower's pair in triode at
       RNG = 1.
     - blocks slow rows at RNG = 1
     - pfet_01v8_lvt mirrors and output devices in both amplifiers.
     - ``fol_stab``, ``loadreg`` and ``psrr`` at slow and RNG = 1, and ``headroom`` (R3-1). Now,
       slow, RNG 1: phase margin 75.2 / 80.9 deg (0 / 100 uA), load regulation 0.366 mV,
       rejection 46.1 dB.
   * - DR-8
     - Equal trim units give unequal steps (0.214 to 0.296 %) and a short reach.
     - blocks the trim rows
     - A graded string typed out by ``scripts/ptat_core.py`` from the core's equations, now of
       res_high_po units across one section of R4A (R3-7). The model takes a per-code table
       g(c), with a temperature coefficient of the trimmed share of its own (``model/eistrim.sv``).
     - ``trim`` (all 32 codes at 27 C). Now: steps 0.2439 to 0.2459 % over all corners, reach
       -3.782 % and +3.784 % at worst; at the crossings 3.770 % at worst (``doc/crossings.md``).
       ``model`` (row ``model_agreement``): the model within 0.049 mV of the transistors at every
       5 C point (slow, RNG 1, code 14), and within 0.082 mV at every code at -40 and 125 C (row
       ``model_codes``; CI run of commit b348b10).
   * - DR-9
     - The offset budget is spent to the limit; a 30-sample sigma can read above 0.4 mV.
     - likely misses ``ea_offset_sigma``
     - Pair 900 um2 in weak inversion (now 180/5 um a side, R3-1), mirror 714 um2 (at ~1000 um2 its
       pole left 7 deg of phase margin, ``doc/failures.md``), both as cross-coupled quads.
     - ``ea_offset_sigma`` (30 samples, tt). Now: 0.321 mV on the extracted amplifier (0.335 mV
       before the tail's bias family was widened, R4-14; 0.289 mV on its schematic before the
       drawing), near the plan's 0.32 mV design target, under the 0.4 mV limit.
   * - DR-10
     - The follower's offset becomes slope after trim, with no budget.
     - minor
     - Follower pair 320 um2 each; budget 1 mV sigma (R3-3).
     - ``tc_mismatch`` (30 samples, both RNG): 47.0 ppm/C worst against 80; ``fol_vos`` (row
       ``follower_offset_sigma``): 0.600 / 0.598 mV (RNG 0 / 1).
   * - R2-1
     - The start-up injector has no minimum: at slow, -40 C, 1.7 V a weak injector holds VTOP
       where the taps differ by less than 0.1 mV, and an error-amplifier offset of the wrong sign
       (1 mV, 3 sigma) keeps the output device off; nominal start-up runs cannot show it.
     - blocks start-up on some parts
     - The injector is sized so that, with the error amplifier's output device off, it alone
       lifts VTOP until the taps differ by well over the offset in the start-up direction; its
       current is set by a 110 kohm res_high_po head (7 uA at VTOP = 1 V, slow, 1.7 V).
     - ``startup_hold`` (row ``startup_hold_margin``, at least 5 mV, every corner): the error
       amplifier's output tied off, the held tap difference printed; and
       ``startup_hold_margin_mismatch`` over 30 samples at tt. Now: 18.0 mV least (slow), 29.1 mV
       least over the samples, 10.6 mV least at the crossings (ss, -40 C, 1.7 V, passives low;
       ``doc/crossings.md``), where it was 16.5 mV before the bias family was widened (R4-14). Start-up
       with 3 sigma of offset either way at slow settles in 297 us (``doc/crossings.md``).
   * - R3-1
     - The error amplifier's tail leaves saturation at the fast corner: ff, 125 C, code 15, both
       RNG, tail VDS 205 mV against VDSAT 209 mV (tt +119 mV, slow +190 mV).
     - serious
     - The pair at the same area as 180/5 um (W/L 36), deeper in weak inversion: its VGS is about
       90 mV lower, so the tail keeps its VDSAT with room at 125 C. A new row prints the least
       VDS - VDSAT over every device of the error amplifier and the follower, found by listing, so
       that it holds on the extracted amplifier too.
     - ``headroom`` (row ``amplifier_headroom``, at least 50 mV, every corner, both RNG). Now:
       119.9 mV least (slow, RNG 0). At the crossings 90.7 mV least (fs, 125 C, 1.7 V, passives
       low; ``doc/crossings.md``), and 142.2 mV at ff, 1.7 V, 125 C, where the first amplifier gave
       14.3 mV.
   * - R3-2
     - The specification names a two-stage Miller error amplifier; the plan (DR-1) referred the
       compensation to VDD with about 39 pF of gate.
     - departure from the specification
     - Built once as a plain Miller amplifier (40 x 40 um MIM, nulling resistor): ``psrr`` 35.6 /
       33.9 dB at tt (RNG 0 / 1) and 35.1 / 33.4 dB at fast, against 40, so not kept. Then a
       cascode Miller amplifier: the Miller capacitor (4 x 25 x 25 um of MIM, ~5.1 pF) returns at
       the sources of lvt cascodes, so the first stage's output follows VDD. It meets every row
       and is kept, so the amplifier is now the two-stage Miller amplifier of the specification.
     - The trial in ``doc/failures.md`` ("plain Miller compensation misses the supply
       rejection", ``signoff sim ... psrr``, ``ea_stab``, ``noise`` at tt and slow, schematic).
       Now, extracted: ``ea_stab`` 64.7 deg at tt and 58.0 deg worst (fast) in the whole circuit, 65.2 / 71.9 / 58.5 deg at tt / slow / fast in ``signoff run signoff/ea.toml``; ``psrr`` 47.1 / 47.1 dB at tt (RNG 0 / 1), 46.1 dB worst (slow, RNG 1).
   * - R3-3
     - The follower's offset was budgeted without its mirror: pair 0.43 mV and mirror about
       0.63 mV sigma, 0.76 mV in all, not 0.5 mV.
     - minor (slope after trim)
     - No change to the follower: 0.76 mV is inside the plan's 1 mV budget. Its own bench
       (``fol_vos``, VREF against the filter's output in the whole part, 20 pF and 100 uA) prints
       it over 30 samples.
     - ``fol_vos`` (row ``follower_offset_sigma``, at most 1 mV, 30 samples, both RNG). Now:
       0.600 / 0.598 mV (RNG 0 / 1).
   * - R3-4
     - ``iq`` averaged over 250 to 300 us, inside the start-up settling (276 to 310 us); the
       start-up bench's second run could print the first run's settling time.
     - minor (bench)
     - ``iq`` takes the mean over 600 to 700 us and gives no figure unless VREF and the current are
       steady over that window; each start-up run presets its measure and refuses a settling point
       without 100 us of settled VREF after it.
     - ``iq``, ``startup`` (``doc/failures.md``). Now: 132.5 / 133.3 uA at tt (RNG 0 / 1); start-up 297.2 us worst (slow, RNG 1).
   * - R3-5
     - The corners move both poly sheets together, so no run covered the sheets apart, which
       bounds f; the trim's reach at slow was thin.
     - risks the trim's reach
     - ``make spread`` draws both sheets (and the high_po head) apart with the 30 mismatch
       samples at tt, and runs each corner's own sheets and the two 3-sigma apart cases at tt,
       slow and fast. R4 97.3 kohm centres the codes on that spread rather than on tt alone.
     - ``doc/spread.md`` (618 searches at both RNG on commit e8279e1, 0 failed; the drawn
       sheets at tt give +0.08 +- 1.65 % untrimmed at RNG 0 and +0.08 +- 1.66 % at RNG 1, 3
       sigma).
   * - R3-6
     - The trim string's shortest res_generic_po unit (1.645 um) was under the generator's least
       length (1.65 um).
     - blocks LVS of the drawn core
     - The string is now res_high_po (units of 4.1 to 6.0 um), the B-side halves are two full
       units in parallel, and the generic poly is eight straight 54.7 um units a branch.
     - LVS of ``ptat_core`` (``signoff run signoff/ptat_core.toml``): match, DRC zero.
   * - R3-7
     - The trim string was res_generic_po while R1 is res_high_po, so the trim's range followed the
       sheets' ratio: with res_high_po +10.5 % and res_generic_po -7.5 % at tt, code 31 reached only
       -0.53 % and 27 of 31 searches failed.
     - serious
     - The string is res_high_po like R1: 31 graded units hang across one high_po section of R4A,
       each unit 30 steps, so the tap still moves by one 0.25 % step. f went from 0.5 to 0.23, and
       V_t, the divider and R4 were found again (``doc/failures.md``).
     - ``make spread`` with the two apart cases at every corner (commit e8279e1): 0 of 618
       searches failed, code 31 at +0.80 % at least (apart_high, fast) and code 0 at -0.48 % at
       most (apart_low, slow). Crossings (same commit): the trim's reach is 3.770 % at least
       (``doc/crossings.md``), where the first string gave 3.689 % in an earlier try's run (commit
       6b24229, not in this history).
   * - R4-1
     - The records of the runs outside CI describe an earlier circuit: ``doc/crossings.md`` and
       ``doc/spread.md`` named commits 4b8a676, 6b24229, 68f53e5 and 182825b of an earlier try,
       none in this history, from before the cascode Miller amplifier and V_t = 1.2176 V.
     - serious (the records are the only evidence beyond the three corners)
     - ``make crossings`` and ``make spread`` rerun on the present circuit; each record names the
       commit of this history it ran on.
     - The two records, each commit an ancestor in this history. Now: both records on commit
       e8279e1: every binding row and every project row met at all nine crossings, and the
       start-up ramps and offsets settled (``doc/crossings.md``); 618 trim searches, both RNG,
       none failed (``doc/spread.md``).
   * - R4-2
     - The model's agreement is nearly circular: its core block is the whole circuit without the
       follower, its fit temperatures lie on the comparison grid, and 27 C agrees by construction.
     - serious (the 1 mV row proves little)
     - Parameters from separate block benches (``eistrim/model/``, one file a block with its fit):
       the core alone (trim switches and PTAT core, selects from sources) under a VTOP source, its
       balance found by a search on that source with no amplifier; the error amplifier with its
       output on a VTOP source at the core's balance, its offset the input difference at which that
       source carries no current; the range divider's ratio; the follower's offset, gain, output
       resistance and supply term; the core loop's own start. All at 13 temperatures from -42.5 to
       127.5 C, none on the 5 C comparison grid and none at 27 C. ``model/eistrim.sv`` states each
       block's law.
     - ``model_agreement`` (every 5 C point), and the new rows ``model_codes`` (every code at -40
       and 125 C), ``model_supply`` and ``model_load``. Now: 0.049, 0.082, 0.049 and 0.052 mV worst
       over the three corners and both RNG settings (CI run of commit b348b10). The planted fault of
       the swapped trim bits is still caught (20.8 to 26.1 mV). A fault that moves one block but not
       the whole circuit's fit: the model's supply term of the wrong sign (next row).
   * - R4-3
     - The model's supply and load terms are never compared: the supply term multiplied by -100
       left the model's sweep byte-identical; its noise density and start-up delay are not held to
       the transistor rows.
     - serious (half of the model is unchecked)
     - The model bench compares at 1.7 and 1.98 V and with no load as well as at the fit's supply
       and 100 uA, and holds the model's change from 1.7 to 1.98 V and from 100 uA to no load to
       the transistors' change (VREF moves only 42 to 88 uV and 329 to 632 uV there, which a 1 mV
       row can't see). It runs the ``noise`` and ``startup`` decks at the same corner and prints the
       model's noise and delay as ratios to theirs. The supply terms are slopes at 1.84 V, the
       middle of the range; the core has one of its own (``doc/failures.md``, "Model: the supply
       term short of the part's own").
     - ``model_supply``, ``model_load`` (1 mV), ``model_supply_step``, ``model_load_step``
       (20 uV): 3.1 and 3.9 uV worst; ``noise_ratio`` 0.987 to 1.007, ``delay_ratio`` 0.983 to
       0.986 (CI run of commit b348b10). The planted fault ``tests/faults/model_supply_sign.patch``
       (the supply term's sign flipped) is caught by ``model_supply_step`` at 114.8 to 173.2 uV.
   * - R4-4
     - ``trim_mux_ron`` measured a circuit that no longer exists: the deck drove ideal level
       sources and a string of 31 equal res_generic_po units, not the built graded res_high_po
       string.
     - serious (the row's meaning)
     - ``benches/trim_mux_ron.sp`` rewritten on the built graded res_high_po string and the decoder
       as transistors, driven through the top's pins.
     - ``trim_mux_ron`` (row ``trim_switch_ron``, at most 20 kohm, every corner). Now: 6.71
       kohm worst (slow), 1.82 kohm at fast; the old deck gave 9.57 kohm at slow for a tap it
       placed at 0.93 V, where the built tap sits at 0.88 V.
   * - R4-5
     - Wire loads missing where the project's rules ask for them: no estimates in the start-up,
       bias or trim mux schematics, nor on VTOP, INA, TB, NB_EA and NB_FOL.
     - minor
     - Wire-estimate capacitors beside the nets, as in the follower, at about 0.15 fF/um of metal2
       with fringe and neighbours: in ``xschem/trim_mux.sch`` (typed out by
       ``scripts/trim_mux.py``) OUT along the row of 32 switches (200 um, 30 fF) and each select
       line from the decoder and each tap from the core's string (100 um, 15 fF each); in the top
       (``spice/eistrim.spice``) VTOP 100 fF, INA 30 fF, TB 40 fF, NB_EA 45 fF and NB_FOL 75 fF;
       in ``xschem/bias.sch`` and ``xschem/startup.sch`` those of their internal nets (PG; X, XB,
       NI), since their ports' nets are the top's. The drawn core and amplifier
       carry their extracted capacitance and no estimate.
     - Reading the schematics, and ``signoff sim signoff/eistrim.toml tc ea_stab psrr loadreg
       --corner tt,slow,fast --samples 0`` with the mux's and the top's estimates (commit 74457dc)
       against the same run without them (commit 4aa8d7f): every row holds (the stretch row
       ``tc_stretch`` is missed as before); ``ea_phase_margin`` 63.7 / 70.6 / 56.8 deg at tt /
       slow / fast, from 63.1 / 70.0 / 56.2; ``psrr`` 46.10 dB worst (slow, RNG 1) either way;
       ``load_regulation`` 0.641 mV worst (fast, RNG 0) either way; ``tc`` the same codes and
       figures, 20.51 ppm/C worst (slow, RNG 0).
   * - R4-6
     - A comment and some words claimed what was not run: ``scripts/ptat_core.py`` said that tt
       trims at code 17, 0.4 % low, and that code 17 lands within 0.01 % of the zero-slope VTOP;
       docs and comments spoke in the first person in places, and of calculations as done
       manually.
     - minor
     - The comment says what the named run gave: code 16 at tt, -0.025 % of the nominal VREF
       (``signoff sim signoff/eistrim.toml tc --corner tt --samples 0 --at rng=0`` on commit
       4aa8d7f, and the same on 74457dc); the claim on the zero-slope VTOP is dropped. Docs and
       comments speak in the project's own voice ("by calculation", the passive voice). The
       schematic and the sizes that the generator writes are unchanged byte for byte.
     - Reading, and a search of the project's files for first-person words and that phrasing.
   * - R4-7
     - The logic bench and the model's start-up delay rest on stale or ideal inputs: the decoder's
       bench reads the committed ``model/eistrim_params.svh``; the delay takes an ideal VTOP ramp
       from another time origin.
     - minor
     - The decoder's bench (``python3 -m eistrim.logic``) makes the model's parameters with the
       block benches of the same run at tt and runs on them. The delay is the core loop's own start
       from the start-up bench's supply ramp (no source at VTOP), timed from the supply's crossing
       of 1.65 V, plus the follower's lag from its bench.
     - ``logic``: 0 failures of 192 checks on that run's parameters; the model's delay 0.983 to
       0.986 times the ``startup`` deck's settling time (CI run of commit b348b10).
   * - R4-8
     - The model's numerics have no known-answer tests: ``fit_parameters``, ``integrate``, the
       output derivatives and ``spice_value`` in ``eistrim/model.py``.
     - minor
     - Known-answer tests in ``tests/test_model.py``: each block's fit recovers the parameters of a
       known law (core, error amplifier, divider, follower); the trapezoid integral, the central
       difference, the root search, ``spice_value``, the crossing time and the noise sum against
       values calculated from their definitions; the model in Icarus against a point calculated
       from the laws at 25 C with the supply and the load off their fit values. The root search's test found a fault
       (``doc/failures.md``, "Model: the amplifier's transconductance from a halved end value"),
       mended.
     - pytest (part of ``make test``).
   * - R4-9
     - The core's metal resistance is never simulated: the extraction is of capacitance only; about
       154 ohm of metal2 under the A tap and 175 ohm under TB run out to straps at the right edge
       (estimate, about 3 ppm/C); the res_generic_po contacts carry no head resistance in the kit
       model.
     - minor
     - The core redrawn with the curvature lever (commit 3977e55): the array sits under R1's
       neighbours and A and C drop straight from R4AL and R1 into it, a pitch either side of its
       axis, in 1.3 um metal3 with 3 x 3 cuts; a net that changes channel (B, TB, TA31, SB31, GA,
       GB) is strapped beside its units, not at the right edge; TA0, SB0, A, B, C and TB are
       1.3 um wide. The res_generic_po heads stay as the kit models them.
     - ``make core-rx`` (``scripts/ptat_core_rx.py``, Magic's ``extresist``) on commit 3977e55,
       metal and vias only: A 4.30 ohm (R4AL to Q1), C 3.17 ohm (R1 to Q2's eight emitters),
       TB 2.57 ohm between the twin's halves, B 5.48 ohm; the B branch's metal below the taps
       exceeds the A branch's by 4.35 ohm, 0.040 % of R1 (about 0.5 ppm/C, estimate), as B must
       cross row H once. With the kit's contacts charged too: A 38.47, C 16.83, TB 13.13 ohm
       (``doc/datasheet.md``). Not in the ``tc`` row, which runs on the capacitance-only
       extraction.
   * - R4-10
     - The pnp array reaches VSS through local interconnect at one corner contact: the bases tied
       to the collector ring in li, about 10 uA into one contact, tenths of a mV between bases
       (estimate, mostly PTAT).
     - minor
     - A metal1 grid over the collector rings, round the array and between all its cells
       (symmetric about Q1), with a contact on each side of every ring, joined to VSS at the
       array's two top corners (commit 3977e55).
     - LVS of ``ptat_core``; ``tc``. Now: ``signoff run signoff/ptat_core.toml`` on commit
       3977e55, SIGNOFF PASS, LVS matched, ``tc`` 5.89 to 8.07 ppm/C (tt, slow, fast, both RNG;
       the lever's circuit of commit e3f6672). The grid's own resistance was not extracted.
   * - R4-11
     - The start-up's release margin is thinnest at a corner never run: sf, -40 C, 1.98 V,
       resistors high: the pull-up 0.78 uA against a final bias of 1.53 uA (51 %; 33 % at tt);
       the crossings ran sf at 27 C only.
     - minor
     - The crossing sf, -40 C, 1.98 V, resistors and capacitors high (``sf_cold_high_rc_high``)
       added to ``make crossings``.
     - ``doc/crossings.md``. Now: the injector holds the taps 21.4 mV apart at that crossing
       (``startup_hold``, at least 5 mV; commit e8279e1), and 10.6 mV at ss_cold_low_rc_low, the
       least of any crossing.
   * - R4-12
     - The loop and supply benches covered one code and quiet control pins: ``ea_stab`` ran code 15
       at RNG 0 only, while the A-tap pole moves with the switch (2.4 to 9.6 kohm); ``psrr`` drove
       TRIM and RNG from quiet sources, at 100 uA only.
     - minor
     - ``ea_stab`` at codes 0, 15 and 31 at both RNG, and ``psrr`` with TRIM and RNG tied to the
       rippled supply at 0 and 100 uA, each a project row beside the locked one.
     - ``ea_phase_margin`` and ``psrr`` (locked, code 15) and the project rows
       ``ea_phase_margin_codes`` and ``psrr_load``. Now: phase margin 55.5 deg least over the three
       codes and both RNG (fast, code 0; code 0 is the worst code at every corner), 58.0 deg at
       code 15; PSRR 46.1 dB least at 0 and 100 uA with the pins on the rippled supply (slow, RNG
       1), within 0.1 dB of the quiet-pin figure.
   * - R4-13
     - CI took twice the specification's aim: 62 minutes on 8 cores (clean clone of 7552a51)
       against 30. One ``tc`` run took about 270 s even on the schematic (tt, RNG 0): all 39
       operating points failed plain Newton and 28 finished only by true gmin stepping; the 66
       ``tc`` runs were about 38 minutes of CI.
     - minor (it blocks the next steps' rows and CI's 120-minute limit)
     - The cause: the error amplifier's first-stage output N1 and the cascode sources D1 and D2
       reach ground only through channels that are off at Newton's all-zero start, so Newton
       failed at every point and each operating point came from gmin stepping (about 4 minutes a
       ``tc`` run at tt); at two mismatch samples the follower's N1 did the same. Nodesets on
       both amplifiers' N1 and on D1 and D2 in every whole-circuit deck and the trim search let
       Newton converge alone; each point still solves its own operating point and keeps its level
       check, and no row, corner, sample or fault is dropped (``doc/failures.md``).
     - CI time of the whole run, in the README. Now: ``.ci/run`` on a clean clone of commit
       45d8d44 in 6.0 minutes on 8 cores, every row, corner, sample and fault kept, and on commit
       b348b10, with the model's block benches and comparisons (R4-2, R4-3), in 15.8 minutes; ``signoff sim
       signoff/eistrim.toml tc --corner tt --samples 0 --at rng=0`` in 14.9 s on commit 74457dc
       with other runs on the machine.
   * - R4-14
     - The error amplifier's tail fell under the project's own headroom row at a crossing outside
       the project's set: fs, 125 C, 1.7 V, resistors and capacitors low, code 15, both RNG, core
       and amplifier extracted: the tail (nfet_01v8 2/4 um) at VDS 253.5 mV against VDSAT
       209.5 mV, 44.0 mV against the row's 50. The same corner gave the worst load regulation,
       0.915 mV of 1, and the worst phase margins, 55.3 deg (ea) and 55.4 deg (follower).
     - serious (the R3-1 repair held at ff but not at fs)
     - The tail's headroom mended at its cause, the tail's VDSAT: every device of the NB_EA bias
       family (the bias diode, the tails, the cascode bias, the follower's bias copy and the
       start-up's sense) from 2/4 to 4/4 um, every current ratio kept, and RB from 300 to 336 um
       to hold the unit current; the drawing follows its schematic (LVS matched). The crossing
       fs, 125 C, 1.7 V, resistors and capacitors low (``fs_hot_low_rc_low``) is added to
       ``make crossings``. Cost: the start-up releases about 25 mV lower in VTOP, so the
       injector's hold margin at ss, -40 C, 1.7 V, resistors low fell from 16.5 to 10.6 mV
       (limit 5).
     - ``headroom`` (row ``amplifier_headroom``, at least 50 mV) at every crossing, in
       ``doc/crossings.md``. Now: the error amplifier's tail at VDS 252.1 mV against VDSAT
       155.8 mV (96.4 mV) at that crossing; the row's least over every crossing is 90.7 mV (the
       follower's tail, same crossing, RNG 0; commit e8279e1), and 119.9 mV over tt, slow and
       fast. Load regulation there 0.898 mV, the worst of any corner, within 1 mV.
   * - P5-1
     - Lever 2 cannot reach its weight while Q3's emitter is current-fed: at tt, I3 about 1.2 uA
       and R_NL 15 kohm, VT/I_Q3 (about 32 kohm) sits in series with R_NL, so beta is about 0.9,
       not 3.1; the constant term VT ln(I2 / (8 I3)) is -16.9 mV (the 8:1 area was left out); the
       box TC goes only from 18.9 to 16.9 to 17.8 ppm/C at any R_NL from 8 to 60 kohm.
     - serious (the step misses its budget about twice)
     - In the plan: beta = R4 / (ln 8 (R_NL + VT/I_Q3 + r_E2)), I3 about 6 to 8 uA, R_NL about 15
       to 20 kohm (box 8 ppm/C or less in an idealised model of the core); no buffer on VEB3.
     - A lever bench (the core with Q3 and vi, over I3 and R_NL), ``tc`` and ``tc_stretch``. Built:
       Q3 a dummy of the array, R3 26 units of R1's size (280 kohm) held at VTOP by vi, which copies
       its current twice into E3 (I3 about 7.8 uA at tt), R_NL 2 x 36 um (17.1 kohm) from C to E3;
       the lever bench's table is ``doc/lever.md``. Now: the model's core bench fits a weight of 2.27
       (slow) to 2.88 (fast), 2.54 at tt, and x2 - x3 of 1.09 to 1.10 (``model``); ``tc`` 3.42 to 6.52 ppm/C over
       tt, slow and fast at both RNG with the core drawn (``ptat_core``), 3.43 to 6.50 in
       ``eistrim``, so ``tc_stretch`` (12) is met, against 18.6 to 20.4 before the lever.
   * - P5-2
     - Choppers in the mirror break the cascode Miller compensation in PH2: Cc returns at D1 and
       MK1 feeds N1, so with the demodulator in the mirror PH2 routes Cc's current to N1 inverted:
       C_N1 - A2 Cc is about 0.7 - 14 x 5.1 = -70 pF, a right-half-plane pole near the crossover,
       while ``.op`` converges there anyway.
     - serious (the part cannot rest in PH2)
     - In the plan: the demodulator between the pair's drains and D1/D2; the mirror swapped with
       N1 kept as the output.
     - ``ea_stab`` in each static phase; with step 6.
   * - P5-3
     - Chopping ripple at VREF 3 to 10 times its budget: with 1 mV of offset (3 sigma), gm1 57 uS
       and Cc 5.1 pF the triangle is gm1 Vos / (2 f Cc) peak to peak, 17.9 mVpp at 312 kHz; at
       CLK = 10 MHz / 64 (156 kHz) about 0.5 mVpp at VREF against 50 uVpp.
     - serious
     - In the plan: CLK / 16 (625 kHz to 2.5 MHz), a second filter pole if needed; the budget
       stated at CLK = 10 MHz, slow, cold, 3 sigma.
     - A transient ripple row; with step 6.
   * - P5-4
     - Lever 2 moves V_t, while rng_div and bias were to stay as built: beta k/q of slope at T0
       lowers V_t by about beta VT0, from 1.2194 to 1.1831 V at the old values and to 1.10 to
       1.14 V with a working lever; the present taps then give 97 to 385 ppm/C, and the untrimmed
       VTOP falls 1.6 to 12 %, beyond the trim's reach.
     - serious
     - In the plan: V_t found again, R4/R1 re-centred, rng_div re-tapped and the bias resistor
       re-sized; the graded string typed again with the lever (the step grows about 35 % at a
       fixed string).
     - ``tc``, the ``trim`` rows and ``headroom``. Built: V_t found again at 1.1145 V, R4 from 97.3
       to 109.2 kohm (f from 0.23 to 0.20), the string typed with the lever in the generator's
       equations, the divider at 117 units with taps 84 and 105, RB from L 336 to 273 um. Now: codes
       15, 14 and 15 at tt, slow and fast; steps 0.2494 to 0.2520 %, reach -3.875 % or lower and
       +3.871 % or higher; headroom 114.2 mV least (fast, RNG 0); every search of ``make spread``
       found a code, the sheets apart included (``doc/spread.md``, commit b7ce886).
   * - P5-5
     - Changing the mode or stopping CLK moves VREF by up to 1 % at 3 sigma: trimmed on the mean
       of the two phases, any static state carries the amplifier's offset, 1.02 % of VREF a mV, so
       +-0.3 % fails for offsets over 0.29 mV (38 % of parts); a stop in PH2 meets P5-2; a stop in
       a decoded non-overlap gap leaves both phases low and the loop open.
     - serious
     - In the plan: the trim belongs to a mode; CHOP = 0 forces PH1 at once; no frozen state with
       both phases low; the datasheet states the state with CLK stopped and the step at a change
       of mode.
     - Transient rows: CLK stopped in each phase, CHOP toggled, start-up with CHOP = 1 and no
       CLK; with step 6.
   * - P5-6
     - The current pushed into Q2 cuts the start-up hold: about 3 uA into Q2's emitter at about
       3 uA a branch takes the hold from 21.5 to about 3.6 mV (estimate), under the 5 mV row.
     - minor
     - In the plan: vi released only once the core conducts. Built: a comparator in vi releases
       it once Q1's emitter A lies below VH = 0.83 VTOP (a tap of the range divider). Released by the
       start-up's own signal, vi's first cut let the core rest at a second state at cold
       (``doc/failures.md``, "Curvature lever: a second resting state of the core at cold").
     - ``startup_hold_margin`` and the lever's rows ``lever_release_margin`` and
       ``lever_working_margin`` (at least 50 mV each). Now: hold 14.3 mV least (slow), 32.1 mV
       least over 30 samples; vi's release 108.6 mV above the edge of the second state (slow), 95.4
       mV over 30 samples, and 115.6 mV below the working VTOP (fast), 101.7 mV over the samples.
   * - P5-7
     - A divider without reset stays X in the reset test: Icarus, RTL and gates, CHOP = 1, PH1
       and PH2 unknown.
     - minor
     - In the plan: CHOP = 0 clears the divider; the test powers up with CHOP low.
     - The reset test; with step 6.
   * - P5-8
     - The residual-TC budget did not add up: 0.1 of x3 is about 29 ppm/C at beta 3.9, so +-0.02
       is about 6; the trim's quantisation adds up to about 4.2.
     - minor
     - In the plan: curvature 4 or less, quantisation 4.2 or less, x3 3 ppm/C or less.
     - ``tc`` and the project's rows ``vi_x3`` and ``vi_x3_mismatch`` (within 0.01 of x3 at tt). Now:
       x3 -0.1580 to -0.1547 at the three corners, -0.1576 to -0.1542 over 30 samples; the
       whole circuit's curvature after a straight-line fit is 3.6 to 6.0 ppm/C (``tc`` sweeps of the
       run), above the budget's 4 at tt and slow, and the box TC 6.50 ppm/C at worst.
   * - P5-9
     - Node names clashed with the built core: B is the R4B/R1 junction and C is Q2's emitter;
       R_NL at B would weigh R4 (1 + 1/ln 8) / R_NL and add I R1 = 54 mV of drive.
     - minor
     - In the plan: R_NL from C to E3.
     - LVS of the redrawn core, and the planted fault ``tests/faults/r_nl_to_a.patch`` (R_NL from A,
       schematic and drawing alike). Now: LVS matched; the fault moves VREF 16.6 to 18.0 % off its
       level at every corner, out of the trim's reach, caught by ``startup_level`` (``tc`` refuses
       the part at its level check, which signoff counts as an error, not a catch).
   * - P5-10
     - The tolerance of the two-phase mean against the chopped transient meets charge injection:
       INA carries the trim switch (2.2 to 9.6 kohm), TB nothing: 2 f_chop q dR is about 1.8 uV
       at the input, about 18 uV at VREF, growing with f_chop.
     - minor
     - In the plan: a dummy switch in series with TB.
     - The two-phase mean held against the chopped transient; with step 6.
   * - R5-1
     - The model's 1 mV rows can't see a missing temperature term: at tt, RNG 0, the trim gain's TC
       terms dropped move VREF up to 261 uV at the end codes, the PTAT term's cubic 355 to 387 uV.
     - minor
     - Not built in step 5. The PTAT term lost its cubic there: the lever's own law, BETA (VEB2 -
       VEB3) with VEB2 - VEB3 fitted as VT (DX ln(T/T0) + LN) from nodes C and E3, now carries the
       curvature beyond the resistors' second order.
     - Open. ``model_codes`` 0.303 mV worst (fast, RNG 1).
   * - R5-2
     - The load law is fitted and compared at the same two loads (60 uV off a straight line at 50
       uA, fast, RNG 0).
     - minor
     - Not built in step 5.
     - Open.
   * - R5-3
     - The model's noise and delay are held by no row, and the delay is circular.
     - minor
     - Not built in step 5.
     - Open. The ratios are printed: noise 0.91 to 1.10 times the ``noise`` deck's, delay 0.983 to
       0.992 times the ``startup`` deck's.
   * - R5-4
     - The start-up's pull-up (pfet_01v8 0.42/20 um) sits outside its model's checked range at slow.
     - minor
     - Not built in step 5 (the start-up is unchanged; vi's release uses no such device).
     - Open. Checked once with the decks run outside signoff without ``ng_nomodcheck`` (commit fe5affa): the
       ``psrr`` deck of ``crossings/crossings.toml`` at tt, slow, fast and the nine crossings, RNG 1,
       stops on this device's check at slow, ss_cold_high and ss_cold_low_rc_low and passes the
       model check at the other nine; the ``vi_stab`` deck (core, vi, bias, divider and switches, no
       start-up) passes it at slow, ss_cold_high and ss_cold_low_rc_low. So vi, the re-sized bias
       and the re-tapped divider pass the kit's check at every corner run.
   * - R5-5
     - Comments beside devices no longer matched the circuit: the follower's pair, tail and sink,
       and the bias resistor's.
     - minor
     - The follower's comments and the bias resistor's typed from the headroom bench's operating
       point at tt (commit 1137369); the bias resistor re-sized for the new V_t.
     - Reading.
   * - R5-6
     - Wording said a person did the work ("worked out by hand").
     - minor
     - "calculated" in ``doc/design_review.rst`` and in ``tests/test_model.py`` (its value and its
       test's name).
     - Reading.
   * - R5-7
     - Open: the amplifier's gain in the model against its bench.
     - minor
     - Not settled in step 5.
     - Open. ``model_codes`` 0.303 mV worst.
   * - L5-1
     - The curvature lever lowers the core's own gain around Q1's flicker: noise at VREF rose from
       55.7 and 68.6 to 92.8 and 115.6 uVrms at tt (RNG 0 and 1), and to 124.7 at slow; at the crossings sf
       and sf_cold_high_rc_high the binding row's 150 uVrms is exceeded (165.7 and 200.9 uVrms, RNG
       1, ``doc/crossings.md``, commit b7ce886), where the kit's pnp flicker is about twice its tt
       figure. Q1 gives 69 of the 115.6 uVrms at tt and 137 of the 165.7 at sf (.noise by device).
     - serious outside the specification's corners (it names tt and slow for noise, where the row
       is met); minor within them
     - None yet: the loss of gain follows the lever's weight (both go as 1 / R_eff), and Q1 is one
       unit of the kit's largest pnp. Candidates for a later step: Q1 and Q2 at a higher current, a
       larger emitter for Q1 in a new array, or a filter corner well under 1 kHz.
     - ``noise`` (tt and slow) in CI; ``make crossings``. Now: 92.8 to 124.7 uVrms at tt and slow,
       ``noise_stretch`` (90) missed.
