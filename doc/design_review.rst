Design review of the Eistrim plan
=================================

The plan (blocks, ports and budgets) was reviewed before any circuit by reviewers who had no part in
it, working concrete cases through it by hand and, for DR-4 and DR-7, by a device-level ngspice run.
A second review of the plan added case R2-1, and a review of the first whole circuit (its netlists,
its runs at the corner crossings, and trim searches with the two poly sheets drawn apart) added
R3-1 to R3-7. This table keeps each finding: the failing case, its severity, the fix built into the
circuit (or the reason for none), and the bench or run that covers it. "Now" gives where each one
stands, from the whole ``signoff run`` of ``.ci/run`` on a clean clone of commit 7552a51 (the PTAT
core and the error amplifier extracted from their layouts, every other block as its schematic)
unless another run is named; a part not built yet stands on ``signoff/pending``.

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
       47.1 / 47.0 dB at tt (RNG 0 / 1), 46.1 dB worst (slow, RNG 1). A plain Miller capacitor,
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
       V_t left over from the first amplifier gave 22.7 at tt (``doc/failures.md``). Now: 19.23 /
       19.12 ppm/C at tt (code 16), 20.51 at slow, 18.61 at fast, against 30.
   * - DR-3
     - The resistor-ratio correction cancels only about half the pnp's curvature; a 12 ppm/C
       budget was wrong.
     - budget wrong; stretch at risk
     - A res_generic_po share of R4 against the curvature; the share is bounded by the trim's reach
       with the sheets apart (R3-7), now f = 0.23. The arithmetic is beside R4 in
       ``xschem/ptat_core.sch``.
     - ``tc`` and ``tc_stretch``. Now: a quadratic fit of the tt sweep gives a curvature of
       -3.6e-7 V/C2, worth about 18.6 ppm/C alone (``signoff sim signoff/eistrim.toml tc --corner
       tt`` on the merged circuit, ``doc/failures.md``), and the stretch (12 ppm/C) is missed at
       20.5 ppm/C worst; a stretch row gates nothing, so it is noted in ``signoff/pending`` without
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
       the injector ends at 20.1 pA worst (fast, RNG 1). From 1 ms and 10 ms ramps at slow and
       fast, and with 3 sigma of amplifier offset at slow, it starts too (``doc/crossings.md``).
   * - DR-6
     - Trim and range switches below threshold at 1.7 V, slow, -40 C: 0.1 to 1 Mohm, whose noise
       reaches VREF times the offset gain.
     - blocks ``noise`` at slow
     - lvt switches; the range divider's select as lvt transmission gates on a high-resistance
       string.
     - ``trim_mux_ron`` (row ``trim_switch_ron``, at most 20 kohm) and ``noise`` at slow. Now:
       9.57 kohm at slow, 2.37 at fast; noise at slow 53.3 / 65.7 uVrms (RNG 0 / 1).
   * - DR-7
     - pfet_01v8 mirrors leave no headroom at 1.7 V, slow, -40 C: the follower's pair in triode at
       RNG = 1.
     - blocks slow rows at RNG = 1
     - pfet_01v8_lvt mirrors and output devices in both amplifiers.
     - ``fol_stab``, ``loadreg`` and ``psrr`` at slow and RNG = 1, and ``headroom`` (R3-1). Now,
       slow, RNG 1: phase margin 75.2 / 80.9 deg (0 / 100 uA), load regulation 0.365 mV,
       rejection 46.1 dB.
   * - DR-8
     - Equal trim units give unequal steps (0.214 to 0.296 %) and a short reach.
     - blocks the trim rows
     - A graded string typed out by ``scripts/ptat_core.py`` from the core's equations, now of
       res_high_po units across one section of R4A (R3-7). The model takes a per-code table
       g(c), with a temperature coefficient of the trimmed share of its own (``model/eistrim.sv``).
     - ``trim`` (all 32 codes at 27 C). Now: steps 0.2439 to 0.2459 % over all corners, reach
       -3.783 % and +3.784 % at worst; at the crossings 3.770 % at worst (``doc/crossings.md``).
       ``model`` (row ``model_agreement``): the model within 0.039 mV of the transistors at every
       temperature point (slow, RNG 1, code 14).
   * - DR-9
     - The offset budget is spent to the limit; a 30-sample sigma can read above 0.4 mV.
     - likely misses ``ea_offset_sigma``
     - Pair 900 um2 in weak inversion (now 180/5 um a side, R3-1), mirror 714 um2 (at ~1000 um2 its
       pole left 7 deg of phase margin, ``doc/failures.md``), both as cross-coupled quads.
     - ``ea_offset_sigma`` (30 samples, tt). Now: 0.335 mV on the extracted amplifier (0.289 mV on
       its schematic, ``signoff sim signoff/eistrim.toml ea_vos --corner tt --samples 30`` before the
       drawing), above the plan's 0.32 mV design target, under the 0.4 mV limit.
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
       ``startup_hold_margin_mismatch`` over 30 samples at tt. Now: 21.0 mV least (slow), 28.2 mV
       least over the samples, 16.5 mV least at the crossings (``doc/crossings.md``). Start-up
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
       78.4 mV least (fast, RNG 0). At the crossings 96.0 mV least (ff, 1.7 V, 125 C; ``doc/crossings.md``),
       where the first amplifier gave 14.3 mV.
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
       Now, extracted: ``ea_stab`` 63.1 deg at tt and 56.2 deg worst (fast) in the whole circuit, 63.6 / 70.5 / 56.7 deg at tt / slow / fast in ``signoff run signoff/ea.toml``; ``psrr`` 47.1 / 47.0 dB at tt (RNG 0 / 1), 46.1 dB worst (slow, RNG 1).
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
     - ``iq``, ``startup`` (``doc/failures.md``). Now: 131.7 / 132.5 uA at tt (RNG 0 / 1); start-up 297.0 us worst (slow, RNG 1).
   * - R3-5
     - The corners move both poly sheets together, so no run covered the sheets apart, which
       bounds f; the trim's reach at slow was thin.
     - risks the trim's reach
     - ``make spread`` draws both sheets (and the high_po head) apart with the 30 mismatch
       samples at tt, and runs each corner's own sheets and the two 3-sigma apart cases at tt,
       slow and fast. R4 97.3 kohm centres the codes on that spread rather than on tt alone.
     - ``doc/spread.md`` (309 searches at RNG 0 on commit 68f53e5, 0 failed; the drawn
       sheets at tt give +0.08 +- 1.65 % untrimmed, 3 sigma). An earlier run at commit 182825b, before
       the Miller amplifier, covered both RNG settings and found RNG 1 within 0.04 % of RNG 0.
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
     - ``make spread`` with the two apart cases at every corner: 0 of 309 searches failed,
       code 31 at +0.81 % at least (apart_high, fast) and code 0 at -0.48 % at most (apart_low, slow).
       Crossings: the trim's reach is now 3.770 % at least (``doc/crossings.md``), where the first
       string gave 3.689 %.
