Design review of the Eistrim plan
=================================

The plan (blocks, ports and budgets) was reviewed before any circuit by reviewers who had no part in
it, working concrete cases through it by hand and, for DR-4 and DR-7, by a device-level ngspice run.
A second review of the plan added case R2-1. This table keeps each finding: the failing case, its
severity, the fix built into the circuit (or the reason for none), and the bench or run that covers
it. "Now" gives where each one stands on the schematic, with the run that showed it; a part not
built yet stands on ``signoff/pending``.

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
     - The error amplifier's compensation is gate capacitance from N1 to VDD (N1 follows VDD);
       follower rejection 48 dB or more; a 1 Mohm, 40 pF filter at the follower's input.
     - ``psrr`` at every corner and both RNG, printing VTOP's rejection beside VREF's. Now: VREF
       46.6 / 46.4 dB at tt (RNG 0 / 1), 45.9 dB worst (slow, RNG 1); VTOP 45.6 to 47.3 dB, under
       the plan's 52 dB since the error amplifier was slowed for phase margin
       (``doc/failures.md``). Figures here and below from the whole ``signoff run`` of ``.ci/run``,
       schematic, unless a run is named.
   * - DR-2
     - After trim the divider taps set the TC: taps placed from the wrong VTOP leave 59 to
       63 ppm/C.
     - misses ``tc``
     - V_t = 1.2043 V, from the linear residue of the tc bench's sweep at tt; taps at 184/277
       and 230/277 of 277 equal units (within 0.01 % of 0.8 / V_t and 1.0 / V_t); R4 95.0 kohm
       puts the middle of the trim on V_t. Written beside the divider in its generator.
     - ``tc`` at every corner. The first taps (2/3 and 5/6, VTOP 1.1997 V) gave 24.2 ppm/C at tt
       and 29.2 at slow (``doc/failures.md``). Now: 19.2 and 19.3 ppm/C at tt (code 16), 17.8
       at slow, 17.5 at fast, against 30.
   * - DR-3
     - The resistor-ratio correction cancels only about half the pnp's curvature; a 12 ppm/C
       budget was wrong.
     - budget wrong; stretch at risk
     - f = 0.5 of R4 in res_generic_po, budget 16 to 18 ppm/C of curvature; the arithmetic is
       beside R4 in ``xschem/ptat_core.sch``.
     - ``tc`` and ``tc_stretch``. Now: the curvature alone is worth 16.6 ppm/C (quadratic fit of
       the tt sweep), and the stretch (12 ppm/C) is missed at 19.3 ppm/C worst; a stretch row
       gates nothing, so it is noted in ``signoff/pending`` without a row of its own.
   * - DR-4
     - The kit's process Monte Carlo does not move the poly sheets in ngspice, so it cannot bound
       the generic-poly share f.
     - blocks the spread figures
     - f bounded by hand from the sheet sigmas (arithmetic beside R4); the datasheet's spread from
       a make target that draws both sheets itself.
     - Not built yet: the spread target comes with the datasheet (``signoff/pending``).
   * - DR-5
     - The start-up could not start the error amplifier when its bias came from its own output
       device.
     - blocks ``startup_*``
     - Bias from VTOP through res_high_po into an NMOS diode; an injector into VTOP below the
       smallest core current, released by a copy of the bias current.
     - ``startup`` at every corner and both RNG, from a 10 us ramp and from an all-zero state,
       printing the injector's last current (row ``startup_injector_off``, under 1 nA). Now:
       settles in 276 us (ramp) and 268 us (all-zero) at tt, RNG 0, 310 us worst (slow, RNG 1);
       the injector ends at 21.8 pA worst (fast, RNG 0).
   * - DR-6
     - Trim and range switches below threshold at 1.7 V, slow, -40 C: 0.1 to 1 Mohm, whose noise
       reaches VREF times the offset gain.
     - blocks ``noise`` at slow
     - lvt switches; the range divider's select as lvt transmission gates on a high-resistance
       string.
     - ``trim_mux_ron`` (row ``trim_switch_ron``, at most 20 kohm) and ``noise`` at slow. Now:
       9.6 kohm at slow, 3.5 at tt; noise at slow 53.8 / 66.3 uVrms (RNG 0 / 1).
   * - DR-7
     - pfet_01v8 mirrors leave no headroom at 1.7 V, slow, -40 C: the follower's pair in triode at
       RNG = 1.
     - blocks slow rows at RNG = 1
     - pfet_01v8_lvt mirrors and output devices in both amplifiers.
     - ``fol_stab``, ``loadreg`` and ``psrr`` at slow and RNG = 1. Now, slow, RNG 1: phase
       margin 75.1 / 80.8 deg (0 / 100 uA), load regulation 0.368 mV, rejection 45.9 dB.
   * - DR-8
     - Equal trim units give unequal steps (0.214 to 0.296 %) and a short reach.
     - blocks the trim rows
     - A graded string typed out by ``scripts/ptat_core.py`` from the core's equations.
     - ``trim`` (all 32 codes at 27 C). Now: steps 0.2437 to 0.2546 % over all corners, reach
       -3.78 % and +3.78 % at worst (tt).
   * - DR-9
     - The offset budget is spent to the limit; a 30-sample sigma can read above 0.4 mV.
     - likely misses ``ea_offset_sigma``
     - Pair 900 um2 in weak inversion; the mirror was to be ~1000 um2, but at that size its pole
       left 7 deg of phase margin, so it is 714 um2 (``doc/failures.md``).
     - ``ea_offset_sigma`` (30 samples, tt). Now: 0.337 mV, above the plan's 0.32 mV design
       target, under the 0.4 mV limit.
   * - DR-10
     - The follower's offset becomes slope after trim, with no budget.
     - minor
     - Follower pair 320 um2 each (offset sigma under 0.5 mV by hand).
     - ``tc_mismatch`` (30 samples, both RNG): 48.9 ppm/C worst against 80. Not built yet: the
       follower's offset printed by a bench of its own (``signoff/pending``).
   * - R2-1
     - The start-up injector has no minimum: at slow, -40 C, 1.7 V a weak injector holds VTOP
       where the taps differ by less than 0.1 mV, and an error-amplifier offset of the wrong sign
       (1 mV, 3 sigma) keeps the output device off; nominal start-up runs cannot show it.
     - blocks start-up on some parts
     - The injector is sized so that, with the error amplifier's output device off, it alone
       lifts VTOP until the taps differ by well over the offset in the start-up direction.
     - ``startup_hold`` (row ``startup_hold_margin``, at least 5 mV, every corner): the error
       amplifier's output tied off, the held tap difference printed; and
       ``startup_hold_margin_mismatch`` over 30 samples at tt. Now: 28.5 mV at tt (VTOP held near
       0.79 V, injector ~5 uA, in ``signoff sim ... startup_hold --corner tt``), 20.9 mV at slow,
       27.9 mV least over the samples; the injector's current is set by a 110 kohm res_high_po
       head (7 uA at VTOP = 1 V, slow, 1.7 V), not by a PMOS limit alone.
