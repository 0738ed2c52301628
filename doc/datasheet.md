# Eistrim bandgap reference: datasheet

Eistrim is a buffered, curvature-corrected bandgap voltage reference for SKY130 (sky130A), made for
the column ADCs of an image sensor. It gives 0.8 V or 1.0 V at pin VREF, set by pin RNG, into an ADC
reference load of 0 to 100 uA with 20 pF. It runs from a 1.7 to 1.98 V supply over -40 to 125 C,
and after one trim at 27 C its temperature coefficient is at most 30 ppm/C over that range (6.5
ppm/C at worst in simulation at the sign-off corners). Five static pins hold the trim code found at
test.

Inside, a Kuijk core of pnp_05v5 devices at an 8:1 emitter ratio sets VTOP = VEB1 + (R4/R1) VT ln 8
+ beta (VEB2 - VEB3), about 1.115 V. Two levers take back the curvature of VEB1: a res_generic_po
share of R4 (20 % of it) makes R4/R1 rise with temperature, and a third pnp Q3 at a flat current
from the block vi, joined to Q2's emitter through R_NL, adds the difference of two emitter voltages
whose currents follow different laws (see "Curvature lever"). A two-stage Miller error amplifier
holds the core, and a start-up injector brings it up from zero. A resistor divider takes 0.8 V or 1.0 V from VTOP, a 1 Mohm, 40 pF filter
(about 4 kHz) follows it, and a two-stage follower drives VREF. The trim moves the error amplifier's
sense tap along a graded resistor string in one branch of the core, so it scales only the PTAT
term.

Every figure here names its source: a run of the sign-off command `signoff` (its configuration,
corners and commit), the schematic or the extracted layout, or the model. "tt" is the typical
corner (tt devices, 1.8 V, 27 C). "slow" is ss devices, 1.7 V, -40 C with high resistors and
capacitors, and "fast" is ff devices, 1.98 V, 125 C with low ones. In every transistor run quoted
here, except the untrimmed spread, the PTAT core and the error amplifier are extracted from their
layouts and the other blocks are schematics.

## Pins

| Pin | Direction | Use |
|---|---|---|
| VDD | supply | 1.7 to 1.98 V |
| VSS | ground | the only ground, also the substrate and the pnp collectors |
| RNG | input, static | 0 selects VREF = 0.8 V, 1 selects VREF = 1.0 V |
| TRIM4..TRIM0 | inputs, static | trim code 0 to 31, binary, TRIM4 the most significant bit (codes 15 and 16 lie either side of the middle) |
| VREF | output | the buffered reference |

RNG and the trim pins are CMOS levels of VDD and must be held static while the reference is in use.
The benches drive them through 1 kohm.

## Operating conditions

| Parameter | Min | Max | Unit |
|---|---|---|---|
| Supply VDD | 1.7 | 1.98 | V |
| Temperature | -40 | 125 | C |
| Load current at VREF (sourced) | 0 | 100 | uA |
| Load capacitance at VREF | 20 | 20 | pF |

The follower's stability is shown with 20 pF at VREF at 0 and 100 uA. With a light load (no
capacitor, or 1 pF) the follower oscillates, so the 20 pF must stay on VREF whenever the part is
powered.

## Summary of figures

| Parameter | tt, RNG 0 / RNG 1 | Worst over tt, slow and fast | Limit |
|---|---|---|---|
| Temperature coefficient after trim, box, -40 to 125 C | 6.50 / 6.40 ppm/C | 6.50 ppm/C (tt, RNG 0) | 30 ppm/C max |
| VREF at 27 C after trim | -0.001 / +0.003 % | +0.106 % (slow, RNG 1) | +-0.3 % |
| PSRR at 10 kHz | 47.0 / 46.8 dB | 45.5 dB (slow, RNG 1) | 40 dB min |
| Output noise, 10 Hz to 100 kHz | 92.8 / 115.6 uVrms | 124.7 uVrms (slow, RNG 1, of tt and slow) | 150 uVrms max |
| Load regulation, 0 to 100 uA | 0.391 / 0.393 mV | 0.624 mV (fast, RNG 0) | 1 mV max |
| Supply current, load excluded | 144.5 / 145.3 uA | tt only | 250 uA max |
| Start-up, 10 us supply ramp, to 0.1 % | 265.5 / 265.0 us | 289.0 us (slow, RNG 1) | 500 us max |
| Untrimmed VREF at 27 C, mean and 3 sigma | +0.23 +- 2.20 / +0.22 +- 2.21 % | | none (the trim reaches -3.88 / +3.88 %) |
| Model against the trimmed transistors, worst 5 C point | 0.073 / 0.091 mV | 0.100 mV (slow, RNG 1) | 1 mV max |

These come from the whole `signoff run` of the README's results (see "Specification rows"), except
the untrimmed spread, which comes from `make spread` ("Untrimmed spread"). All but the model's row
are transistor figures; the model's row compares the model in Icarus with them ("Model").

## Trim

The trim is done once, at 27 C, for the RNG setting that the part will use. Each code step is about
0.250 % of VREF, and codes 0 and 31 sit at about -3.88 % and +3.88 % of the middle (the mean of codes
15 and 16), so any untrimmed error within about +-4.0 % is brought within half a step. A code found
for one RNG setting is not guaranteed for the other, although in the runs of Figure 3 both settings
chose the same code at each corner (15 at tt and fast, 14 at slow).

The search is the one in `eistrim/search.py`, the same one that the `tc` bench runs. It tries the
bits from the most significant down, so it measures at most 6 codes, and it picks the code whose
VREF lies nearest the target. It refuses a VREF that does not rise with the code, and a target
more than half a step beyond either end. On a tester it is used with a function that applies a
code to TRIM4..TRIM0 and returns the measured VREF, for example:

```python
from eistrim.search import search

def measure(code):
    tester.set_pins(trim=code)        # TRIM4..TRIM0, held static
    return tester.measure_vref()      # volts at 27 C, with the application's load

result = search(measure, 0.8)         # 1.0 V for RNG = 1
print(result.code, result.volts)
```

The code found is then fixed on the static pins, for example by straps or by a register that the
host writes at power-up. The part has no memory of its own for the code.

![VREF of the 32 trim codes at 27 C](plot_trim.png)

*Figure 1. VREF of every trim code at 27 C, typical corner, both RNG settings, against the ideal
0.25 % a step. Run: `signoff sim signoff/eistrim.toml trim --corner tt --samples 0 -j 2 --out
build/plots/trim` (`make plots`), commit e382c48.*

![The model's VREF of every code against temperature](plot_model_sweep.png)

*Figure 2. The real-number model's VREF of every code from -40 to 125 C, 1.8 V, 100 uA, typical
parameters (`model/eistrim_params.svh`, from the block benches). Run: `make model-sweep` (`make
plot-model-sweep`), commit a988599.*

Untrimmed, the PTAT term is off its ideal share, so the codes away from the middle tilt: the
codes below the middle fall with temperature and those above rise. A code that brings VREF to its
level at 27 C also brings the PTAT term to its share, which is why one trim point sets the
temperature coefficient too (see "Model").

## Temperature behaviour

![VREF after trim against temperature](plot_tc.png)

*Figure 3. VREF after the 27 C trim against temperature, nominal devices, each corner with its own
code. Run: `signoff sim signoff/eistrim.toml tc --corner tt,slow,fast --samples 0 -j 2 --out
build/plots/tc` (`make plots`), commit e382c48.*

What the two curvature levers leave is a shallow bow, about 0.1 % high in the middle, with a faster
fall above 100 C. The box method takes the spread of VREF over the range against the 27 C value: 3.4
to 6.5 ppm/C over tt, slow and fast at both RNG settings, against the specification's 30 ppm/C and
its stretch goal of 12 ppm/C (both met; before the second lever 18.6 to 20.4 ppm/C, a clean
parabola). After a straight-line fit of each sweep the bow alone is 3.6 to 6.0 ppm/C; the rest is
the slope left by the trim's quantisation (half a step is about 4 ppm/C at worst) and by V_t's
spread over the corners. At the nine corner crossings the figure is 2.5 to 8.3 ppm/C
(`doc/crossings.md`).

Over 30 mismatch samples at tt, each with its own code, the worst temperature coefficient is
61.7 ppm/C (RNG 0, sample 25) against 80 ppm/C (38.7 before the second lever). After trim, the
offsets of the two amplifiers become slope, and the lever raises the error amplifier's offset
gain to VREF about twofold (it lowers the core's own gain), so the same offsets leave more slope.

## Curvature lever

VEB(T) carries -(eta - x) VT ln(T/T0), where x is the exponent of its collector current's
temperature law. Q1 and Q2 run at the PTAT current of the core (x2 about 0.94 with R1's own law);
a third unit pnp Q3, a dummy of the 5x5 array, runs at I3 = 2 VTOP / R3 from the block vi, a
current that follows R3's sheet alone (x3 = -0.156). So VEB2 - VEB3 = VT [(x2 - x3) ln(T/T0) +
ln(I2 / (8 I3))], and R_NL from Q2's emitter C to Q3's emitter E3 carries (VEB3 - VEB2) / R_eff into
Q2, which adds beta (VEB2 - VEB3) to VTOP (Filanovsky and Chan; Malcovati et al.,
"Curvature-compensated BiCMOS bandgap with 1-V supply voltage"), with

    beta = R4 / (ln 8 R_eff),   R_eff = R_NL + VT / I_Q3 + r_E2.

The T ln T term has the sign that takes back VEB1's. I2 / I3 is a ratio of res_high_po values, so no
term moves with either poly sheet, unlike the generic-poly share (the first lever), whose weight the
sheets' spread bounds.

| Part | Value | Why |
|---|---|---|
| R3 | 26 units of R1's size, 280 kohm, held at VTOP by vi | I3 = 2 VTOP / R3 about 7.8 uA at tt: with I3 near 1 uA, VT / I_Q3 alone would be ~30 kohm and beta would collapse (design review P5-1) |
| vi's copy | MP1 into R3, MP2A and MP2B into E3, each on four R1 units of degeneration | the copy follows resistors, not thresholds: x3 spreads by 0.0034 over 30 samples |
| R_NL | 2 units of W 1.41, L 36 um, 17.1 kohm | chosen with R4 and I3 in a first exploration of the core alone (an ideal loop and an ideal copy of the current, not kept), about 3 ppm/C of curvature there; the lever bench (`doc/lever.md`, commit 9c9addc, vi's first cut) gives every variant's figure: 5.54 ppm/C there for these values, 4.92 at best (R3 20 units, which moves the middle code to 23) |
| R4 | 109.2 kohm a branch (97.3 before), f = 0.20 | re-centred for the new V_t so that the middle code lands on it at tt; the share f fell from 0.23 as R4's high_po part grew |
| V_t | 1.1145 V (1.2176 before) | the lever's slope at T0 lowers the VTOP of zero slope; the range divider's taps (117 units, 84 and 105) follow it |
| vi's release | once Q1's emitter A lies below VH = 0.83 VTOP | see below |

The core's block bench of the model (`eistrim/model/core.py`) reads VEB2 - VEB3 at nodes C and E3 at
each balance and fits the lever's weight with the PTAT term: beta 2.54 at tt (2.27 at slow, 2.88 at
fast, where the resistors' sheet moves VT / I_Q3), x2 - x3 1.09 to 1.10, and the constant term
VT ln(I2 / (8 I3)) = -48.6 mV at 27 C (`model` in the run of the README's results). By the
generator's equations about 2.8 uA flows from E3 into Q2 at 27 C, against 3.6 uA a branch.

With the lever's current on and the core far below its working current, R_NL holds Q2's emitter up
and the taps apart the wrong way: with vi forced on, INA - TB is negative below about 0.85 V of VTOP
at -40 C (the cliff) and at most about +5 mV above it. vi's first cut, released by the start-up's
own signal, let the part rest there (`doc/failures.md`). vi now waits for the core: a comparator
releases it once Q1's emitter lies below VH, a tap of the range divider at 0.83 VTOP, at about
1.0 V of VTOP at -40 C. The bench `lever_cliff` (`eistrim/lever.py`, the core alone under a VTOP
source) measures the cliff with a what-if copy of vi forced on, the release with vi as built and the
working VTOP, at -40 and 125 C; the rows `lever_release_margin` and `lever_working_margin` hold each
margin at 50 mV or more. In the run of the README's results: the release lies 108.6 to 115.3 mV
above the cliff at tt, slow and fast (95.4 mV least over 30 samples), and the working VTOP 115.6 to
119.7 mV above the release (101.7 mV least over the samples).

What the lever costs: vi draws 12.3 to 16.2 uA (slow to fast, `vi_law`; 16.4 uA at most at the
corner crossings, commit 3aa78ff); the core's own gain around its balance falls, so the error
amplifier's offset and Q1's flicker reach VREF about twice as strongly (noise, below;
`tc_mismatch`, above); and the core's balance moves with the supply through vi's copy, whose
devices stand on their degeneration with little voltage to spare at 1.7 V: the model's core term,
the chord from 1.7 to 1.98 V, is 276 to 1598 uV/V at VTOP over temperature and the three corners
(14 to 51 before the lever), about 0.3 mV of VREF over the supply range. No row of the
specification bounds this; `psrr` at 10 kHz is met (45.5 dB least).

## Supply rejection

![PSRR against frequency](plot_psrr.png)

*Figure 4. Supply rejection at VREF and at the core's top VTOP against frequency, code 15,
100 uA and 20 pF at VREF, typical corner. Run: `signoff sim signoff/eistrim.toml psrr --corner tt
--samples 0 -j 3 --out build/plots/psrr` (`make plots`), commit e382c48.*

| Frequency | 100 Hz | 1 kHz | 10 kHz | 100 kHz | 1 MHz |
|---|---|---|---|---|---|
| PSRR at VREF, RNG 0 (dB) | 63.9 | 60.6 | 47.0 | 28.1 | 8.1 |
| PSRR at VREF, RNG 1 (dB) | 62.1 | 59.4 | 46.8 | 28.3 | 8.2 |

VREF rejects less than VTOP (47.8 dB at 10 kHz), because the follower adds a ripple path of its
own. Below 1 kHz the rejection is some 10 dB less than before the curvature lever (74.9 dB at
100 Hz): the core's balance follows the supply through vi's copy ("Curvature lever"). Above 100 kHz the rejection falls under 28 dB, so a supply with ripple there needs filtering
outside the part.

## Noise

![Output noise density](plot_noise.png)

*Figure 5. Output noise density at VREF, code 15, 100 uA and 20 pF, at tt and slow. Run: `signoff
sim signoff/eistrim.toml noise --corner tt,slow --samples 0 -j 2 --out build/plots/noise` (`make
plots`), commit d20daa4.*

| Frequency | 10 Hz | 100 Hz | 1 kHz | 10 kHz | 100 kHz |
|---|---|---|---|---|---|
| tt, RNG 0 (nV/sqrt(Hz)) | 10199 | 3256 | 1150 | 262 | 43 |
| tt, RNG 1 (nV/sqrt(Hz)) | 12743 | 4067 | 1435 | 328 | 45 |
| slow, RNG 0 (nV/sqrt(Hz)) | 11596 | 3691 | 1259 | 247 | 35 |
| slow, RNG 1 (nV/sqrt(Hz)) | 14490 | 4611 | 1571 | 308 | 37 |

The density falls as 1/sqrt(f), flicker noise, over most of the band, and faster above the
filter's corner near 4 kHz. Integrated from 10 Hz to 100 kHz it is 92.8 uVrms at RNG 0 and
115.6 uVrms at RNG 1 at tt, and 100.1 and 124.7 uVrms at slow, against 150 uVrms; the stretch goal
of 90 uVrms is missed (55.7 and 68.6 uVrms at tt before the curvature lever). These figures come
from ngspice's `.noise` analysis. Q1's flicker gives most of it (69 of the 115.6 uVrms at tt, RNG
1, in a .noise run with every device's share): the lever lowers the core's own gain around Q1, so
Q1's noise at its emitter reaches VTOP about twice as strongly (`doc/failures.md`, "Curvature lever:
more noise"). At the corner crossings sf and sf_cold_high_rc_high, where the kit's pnp flicker is
larger, the figure is 165.7 and 200.9 uVrms (RNG 1), over 150; the specification names tt and slow
for noise (`doc/crossings.md`, design review L5-1).

## Start-up

![Start-up on a 10 us supply ramp](plot_startup.png)

*Figure 6. VDD and VREF against time on a 10 us supply ramp, untrimmed code 15, 20 pF and a
resistor that draws 100 uA at VREF's level, typical corner. Run: `signoff sim signoff/eistrim.toml
startup --corner tt --samples 0 -j 3 --out build/plots/startup` (`make plots`), commit 777fc08.*

While the supply ramps, VREF follows it up to about 1.1 V for a few microseconds, before the core
loop and the follower take hold; it then dips to about 0.25 V and rises with the filter's time
constant. A load that VREF feeds must take that short excursion, which stays below VDD. (An earlier
bench loaded VREF with an ideal 100 uA sink, which pulled it to -0.56 V at power-up; no real load
does that, and the bench now uses the resistor, `doc/failures.md`.)

From the start of a 10 us supply ramp, VREF stays within 0.1 % of its final value after 265.5 us
(RNG 0) and 265.0 us (RNG 1) at tt, and 289.0 us at worst (slow, RNG 1). The filter's time constant
(about 40 us) sets most of this. The start-up injector lets go once the core conducts, and carries
20.7 pA at most at the end of the run (fast, RNG 1). The curvature lever's vi waits for the core: its
comparator releases it once Q1's emitter lies below 0.83 VTOP, after the injector has let go. With
the error amplifier's output device off, the injector alone holds the taps 14.3 mV apart at slow
(32.1 mV least over 30 samples at tt; at least 5 mV, `startup_hold`). Start-up from 1 ms and 10 ms ramps, and with
3 sigma of error-amplifier offset at slow, was run once outside the sign-off run and met
(`doc/crossings.md`).

## Untrimmed spread

Before trim, VREF at 27 C is +0.23 +- 2.20 % (mean and 3 sigma over 30 mismatch samples at tt,
RNG 0; +0.22 +- 2.21 % at RNG 1). This is the case `drawn` of `make spread` on the schematic at
commit b7ce886 (`doc/spread.md`), which draws res_high_po (sigma 3.5 %), res_generic_po (2.5 %) and
the res_high_po head (2.5 %) apart for each sample, since the kit's own corners move the two sheets
together and its process Monte Carlo moves neither. The spread is wider than before the curvature
lever (+-1.65 %), since the lever raises the error amplifier's offset gain; the sheets' own share is
smaller (f = 0.20). With each sheet held 3 sigma off and opposite to the other at each corner, the
middle of the trim lands between -3.13 % and +3.22 % over the samples, and every one of the 618 trim
searches of that run (both RNG settings) found a code within half a step of the nominal level, codes
3 to 29.

## Model

`model/eistrim.sv` is a real-number SystemVerilog model of the part. Its ports are the part's pins
(VDD, and the die temperature and the load current, as reals; RNG and TRIM4..TRIM0 as logic; VREF
as a real). It states each block's law, with the parameters that `model/eistrim_params.svh` (or a
corner's own file) takes from that block's own bench at one corner:

    core      VTOP0 = VEB1(T) + P(T) g(c, T) + BETA (VEB2 - VEB3)(T) + kC(T) (VDD - VDD_FIT)
              (VTOP where INA = TB), VEB2 - VEB3 = VT (DX ln(T/T0) + LN)
              INA - TB = S(T) (VTOP - VTOP0)
    ea        VOS = VOS_A(T) + kA(T) (VDD - VDD_FIT);  VTOP = VTOP0 + VOS / (S(T) - 1/A)
    divider   VFILT = K(RNG, T) VTOP
    follower  VREF = VFILT + VOS_F(T) + kF(T) (VDD - VDD_FIT) + (G - 1) (VFILT - VL)
                     - R_out(T) (I_load - I_load,FIT)

with VEB1(T) = VG0 - (VG0 - VEB0) T/T0 - (eta - 1) VT ln(T/T0) - k_I VT (T - T0), the emitter
voltage of Q1 (its last term follows the branch current's departure from a power of T, which goes
with 1/R1), and P(T) = P0 (T/T0) (1 + a1 dT + a2 dT^2), the PTAT term. The curvature lever's term
is BETA times the difference of Q2's and Q3's emitter voltages, whose law carries DX = x2 - x3 and
the constant LN = ln(I2 / (8 I3)). g(c, T) is a
table of the 32 codes at 27 C (the steps are graded), with a temperature law of the trimmed share
of its own: the trim string is res_high_po alone, while R4 mixes both poly sheets.

The block benches (`eistrim/model/`, one file a block, each bench beside its fit) run at the
corner's supply and the full load, at 13 temperatures, every 15 C from -42.5 C and 127.5 C: none
is a point of the 5 C comparison grid and none is 27 C.

- Core (`core.py`): the trim switches (their selects from sources), the PTAT core with its lever,
  vi and what feeds it (the bias and the range divider's VH tap) under a VTOP source (10 ohm), no
  amplifier. At each temperature a search on the source finds VTOP0, where the taps that the
  amplifier compares are equal; VEB1 is node A there, VEB2 - VEB3 is node C less node E3, and
  VTOP0 - VEB1 is fitted as P(T) + BETA (VEB2 - VEB3), at code 16. The table g(c) comes from each
  code's balance at 27 C, the trimmed share's law from codes 0 and 31 at the 13 temperatures, S from
  1 mV either side of the balance, and kC from the balance at 1.7 and 1.98 V (the supply reaches the
  core through the trim switches and through vi's copy, whose law bends, so kC is the chord).
- Error amplifier (`ea.py`): its inputs from sources at the core's TB and TB + VOS through
  noiseless 1 kohm, its output on a VTOP source at the core's balance, loaded by the core, the
  bias, the start-up and the divider with its filter. VOS is the input difference at which the
  VTOP source carries no current; 1/A is the output conductance (with the bias fed from VTOP, of
  either sign) over the transconductance; kA from 1.79 and 1.89 V.
- Range divider (`divider.py`): a VTOP source, the divider, the filter and the follower with the
  ADC load as their next stages; K = VSEL / VTOP of each RNG setting.
- Follower (`follower.py`): its input from a source at 0.8 or 1.0 V through the filter, its bias
  from a VTOP source, 20 pF and 100 uA: the offset VREF - VFILT (a cubic in T), kF (1.79 and
  1.89 V), R_out (0 and 100 uA, a quartic in T) and G (1 mV either side of the level).
- Supply terms: the amplifiers' are slopes at 1.84 V, the middle of the specification's 1.7 to
  1.98 V, from 50 mV either side; for a law of second order that slope is the chord across the
  range. The core's is the chord itself.
- Noise (`noise.py`): the taps' difference noise with VTOP held (core bench) and the amplifier's
  input-referred noise (its bench) stand at the amplifier's input and reach VTOP over |S - 1/A|
  where the loop gain is high (the loop's crossover is near 100 kHz, the filter's pole some kHz);
  the output path's transfer from VTOP to VREF and its own noise (divider bench) take them to
  VREF. The model keeps the rms from 10 Hz to 100 kHz as a white noise up to 100 kHz, from a
  seeded `$dist_normal`, off when the parameter `NOISE_ON` is 0.
- Start-up (`startup.py`): the core loop (decoder, switches, core, amplifier, bias, start-up,
  divider and filter) from the start-up bench's 10 us supply ramp at code 15, no source at VTOP:
  the time from VDD = 1.65 V until VFILT stays within 0.1 %, plus the follower's lag behind VFILT
  from its own bench's transient. VREF stays at 0 V for that delay after VDD reaches 1.65 V.
- The code is read from the one-hot select of the decoder's RTL (`rtl/trim_dec.sv`) inside the
  model; a select that is not one-hot gives 0 V and an error.

What the model leaves out: mismatch (its offsets are the amplifiers' systematic ones; the spread
over samples is the transistor rows' `tc_mismatch` and `ea_offset_sigma`); the noise's spectrum
(only its rms over the band); every dynamic response but the start-up delay (no PSRR against
frequency, no load or code step, and VREF steps to its level at the end of the delay); the supply
below 1.65 V, where VREF is 0 V; and temperatures outside -42.5 to 127.5 C, where its polynomials
were not fitted. The supply and load terms and S are those of code 16 for every code.

The model bench (`python3 -m eistrim.model`, bench `model` of `signoff/eistrim.toml`) makes the
parameters, runs the model in Icarus over every code from -40 to 125 C in 5 C steps at the fit's
supply and load, at 1.7 and 1.98 V and with no load, and holds it to the whole circuit on
transistors (the PTAT core and the error amplifier extracted) at the code the whole circuit's
27 C search picks; it also runs the `noise` and `startup` benches' own decks at the same corner and
prints the model's noise and delay as ratios to theirs. The typical parameters are committed as
`model/eistrim_params.svh` (`make model-params`); the decoder's bench (`logic`) makes its own at
tt in the same run.

| Corner | RNG | Code | Every 5 C point | Every code, -40 and 125 C | 1.7 and 1.98 V | No load | Step 1.7 to 1.98 V | Step 100 uA to 0 | Noise, model / bench | Start-up, model / bench |
|---|---|---|---|---|---|---|---|---|---|---|
| tt | 0 | 15 | 0.073 mV | 0.223 mV | 0.077 mV | 0.074 mV | 7.5 of 116 to 298 uV | 1.7 of 347 to 498 uV | 93.15 / 92.77 uVrms (1.004) | 261.0 / 265.5 us (0.983) |
| tt | 1 | 15 | 0.091 mV | 0.273 mV | 0.095 mV | 0.092 mV | 9.3 of 140 to 368 uV | 1.7 of 349 to 498 uV | 116.11 / 115.63 uVrms (1.004) | 262.1 / 265.0 us (0.989) |
| slow | 0 | 14 | 0.080 mV | 0.201 mV | 0.080 mV | 0.083 mV | 13.5 of 109 to 253 uV | 3.0 of 363 to 471 uV | 91.10 / 100.07 uVrms (0.910) | 280.8 / 285.6 us (0.983) |
| slow | 1 | 14 | 0.100 mV | 0.247 mV | 0.100 mV | 0.103 mV | 16.6 of 132 to 313 uV | 3.1 of 368 to 475 uV | 113.48 / 124.73 uVrms (0.910) | 285.1 / 289.0 us (0.987) |
| fast | 0 | 15 | 0.055 mV | 0.248 mV | 0.064 mV | 0.054 mV | 9.7 of 130 to 393 uV | 2.5 of 329 to 624 uV | 96.50 / 88.16 uVrms (1.095) | 242.8 / 246.6 us (0.985) |
| fast | 1 | 15 | 0.068 mV | 0.303 mV | 0.080 mV | 0.067 mV | 12.0 of 157 to 485 uV | 2.4 of 330 to 618 uV | 120.17 / 109.61 uVrms (1.096) | 242.9 / 244.9 us (0.992) |

*Worst |model - transistors| of each comparison, the code that the whole circuit's 27 C search
picked, the steps' errors against the transistors' own change (its range over temperature), and the
noise and delay as the bench prints them (`noise_ratio`, `delay_ratio`). Rows model_agreement (every
5 C point), model_codes, model_supply, model_load (each at most 1 mV), model_supply_step and
model_load_step (each at most 20 uV), from the whole `signoff run signoff/eistrim.toml` of `.ci/run`
on a clean clone of commit f03fce1. The worst point of the agreement, supply and load comparisons is 110 C or 125 C,
where the fit leaves its largest residual; that of the codes is code 31 at 125 C at every corner. The
model's noise is 0.91 to 1.10 times the bench's: its sum of the block benches' noise misses part of
what the lever's loop does to Q1's flicker at slow and fast; no row holds it (design review R5-3).*

VREF moves some hundreds of microvolts between 1.7 and 1.98 V and between 100 uA and no load, so a
1 mV row can't see a supply or a load term of the wrong sign; the two step rows hold the model's
change to the transistors'. With the model's supply term of the wrong sign (the planted fault
`tests/faults/model_supply_sign.patch`), the supply step misses by 519.5 to 980.2 uV over the three
corners and both RNG settings, and the 1 mV rows stay met. With TRIM4 and TRIM3 swapped at the
decoder in the top netlist (`tests/faults/trim_bits_swapped.patch`), the transistors' search picks
another code, whose model lies steps away: the agreement misses by 20.5 to 25.7 mV. Both in the
fault check of the same run.

## Trim decoder

The decoder (`rtl/trim_dec.sv`) turns TRIM4..TRIM0 into a one-hot select of the 32 tap switches.
It is combinational, so its outputs follow the static pins from power-up on.

- Self-checking bench (`tb/trim_dec_tb.sv`, Icarus): every code at both RNG settings, the decoder
  and the model together; each code's select must be one-hot on that code, and the model's VREF
  must rise with the code in steps of 0.2 to 0.3 % of the middle. The model's parameters are made
  by the block benches of the same run at tt (`python3 -m eistrim.logic`), not read from the
  committed file. 192 checks, 0 failures (row logic_bench, same run as the model's rows).
- Power-up test (`tb/trim_dec_reset_tb.sv`, Icarus): the pins start unknown and are then set; every
  output bit of the RTL and of the synthesised sky130_fd_sc_hd netlist must then be 0 or 1.
  0 unknown outputs (row logic_reset, same run).
- Flow (`flow/`, `eistrim/flow.py`): the kit's stock OpenROAD flow on sky130hd to a routed block of
  70 x 70 um, timed at the slow (ss, -40 C, 1.60 V) and fast (ff, -40 C, 1.95 V) Liberty views with
  a 5 % derate and a 20 ns virtual clock on the pins' paths. In the same run: no routing, DRC,
  antenna, slew, capacitance or fanout violation left (row flow_violations), worst setup slack
  9.13 ns and worst hold slack 8.50 ns (rows flow_setup_slack and flow_hold_slack).

## Area

| Cell | Area | Source |
|---|---|---|
| ptat_core (drawn) | 53,425 um2 | `CELL.area_um2` printed by `signoff run signoff/ptat_core.toml` on commit 3977e55, the core with the curvature lever |
| ea (drawn) | 24,516 um2 | the same |
| follower | about 10,000 um2 | estimate |
| lpf | about 17,000 um2 | estimate |
| rng_div | about 3,000 um2 | estimate |
| vi | about 7,000 um2 | estimate (2,340 um2 of devices, 625 of them the MIM of CC) |
| startup, bias, trim_mux | about 1,200 um2 together | estimate |
| trim_dec | about 200 um2 of standard cells | Yosys cell area, before placement |
| Whole reference | about 117,000 um2 (0.12 mm2) | drawn cells plus the estimates, vi's among them, without top-level wiring |

The estimates are not layout. Each is the sum of the device areas in the block's schematic netlist
(MOS gate width by length plus source and drain strips, resistor bodies, MIM plates), times 3, the
ratio of the drawn error amplifier to its own device area (24,516 against 8,342 um2). The drawn
PTAT core came out far above that ratio, because of its pnp ring of dummies, its many short
resistor units and their dummies, so blocks of short resistor units (rng_div, 207 units) may come
out well above their estimate.

![PTAT core layout](ptat_core_layout.png)

*Figure 7. The PTAT core as drawn (`make layout-png` on commit 3977e55, from the GDS that Magic
writes from `layout/ptat_core.tcl`). From the bottom: the pnp array, row H (R4's high_po units,
R1, R_NL and R3), the trim string and its twin, R4's generic poly.*

### PTAT core: drawing and wiring

The drawing of commit 3977e55 (`layout/ptat_core.tcl`, sizes from `xschem/ptat_core_sizes.tcl`):

- Row H, the high_po units of R1's size (w 1.41 um), mirror-symmetric about R1, so that R1, R_NL,
  R3 and R4 share one centroid: a dummy, 13 units of R3, R4's 16 units in ABBA order (R4AL and
  R4BL nearest the middle), RNL0, R1, RNL1, the mirror image, a dummy. Counting R4's slots from
  the middle, A holds slots 1, 4, 5 and 8 on the left and 2, 3, 6 and 7 on the right, B the rest,
  so both branches' centroids fall on R1.
- The 5 x 5 pnp array under RNL0: Q1 in the centre, Q2's eight units round it, Q3 the ring's top
  middle on the axis, 15 dummies. A drops from R4AL and C from R1, a pitch either side of the
  axis, straight down in 1.3 um metal3 with 3 x 3 cuts; E3 leaves Q3 half a pitch off the axis.
- VSS: a metal1 grid over the collector rings, round the array and between all its cells, so
  symmetric about Q1, with a contact on each side of every ring; the bases are tied to the rings in
  li cell by cell, as before.
- The trim string and its twin above row H, A and B units side by side, their sections RSA and RSB
  astride R1; R4's generic units above that, A and B interleaved. A net that changes channel is
  strapped in metal3 beside its units (B across row H, TB across the string), VSS alone at the
  right edge. The branch nets below the taps (TA0, SB0, A, B, C) and TB are 1.3 um wide with 3 x 3
  cuts.

`signoff run signoff/ptat_core.toml` in the run of the README's results (commit f03fce1, the core
extracted with capacitance, every other block as its schematic) ended SIGNOFF PASS: DRC zero, LVS
matched (159 devices, 39 ports), and `tc` 6.52 / 6.42 ppm/C at tt (RNG 0 / 1), 5.63 / 5.56 at slow
and 3.42 / 3.48 at fast. Its planted faults were both caught: an R4 unit wired to the other branch by
LVS, and the generic share moved from R4 to R1 by `tc`, 67.9 to 82.6 ppm/C.

No simulation holds the core's metal resistance: signoff extracts capacitance only. `make core-rx`
(`python3 scripts/ptat_core_rx.py`) flattens the GDS and runs Magic's `extract do resistance`,
`ext2sim`, `extresist all` and `ext2spice extresist on` twice, once with the kit's technology file
and once with a copy in which li, the diffusion and poly contacts and mcon have no resistance; each
figure is the resistance between device terminals in the extracted network. The first column also
charges the resistors' poly contacts (about 10.5 ohm an end in Magic's figure) and the emitters'
contacts, which the kit's models already hold (res_high_po's head term, the pnp's re); the second
is the wiring alone. On commit 3977e55:

| Net | Path | Magic, kit's technology | Metal and vias only |
|---|---|---|---|
| A | R4AL's end to Q1's emitter | 38.47 ohm | 4.30 ohm |
| C | R1's end to Q2's eight emitters, joined | 16.83 ohm | 3.17 ohm |
| C | R1's end to the farthest of Q2's emitters | 39.17 ohm | 5.01 ohm |
| B | R4BL's end to R1's end | 26.58 ohm | 5.48 ohm |
| TA0 | RSA's end to R4AL's end | 27.04 ohm | 5.94 ohm |
| SB0 | RSB's end to R4BL's end | 27.04 ohm | 5.94 ohm |
| TB | the twin's upper halves to its lower halves | 13.13 ohm | 2.57 ohm |
| TB | the port to the upper / lower halves | 7.41 / 5.87 ohm | 2.14 / 0.55 ohm |

Below the taps the B branch's metal adds to R1 and the A branch's takes from it: (SB0 + B + C) -
(TA0 + A) is 4.35 ohm, 0.040 % of R1, most of it B's crossing of row H (R4AL, R4BL and R1 all run
from top to bottom, so one of the two branches must cross the row once). With metal's temperature
coefficient taken as 3.4e-3/K above res_high_po's, that tilts VTOP by about -0.5 uV/C, 0.5 ppm/C
(an estimate, not simulated). TB's metal carries only the twin string's share of the branch
current, about a thirtieth. The drawing before the lever ran A and TB out to straps at the right
edge, about 154 and 175 ohm of metal2 by estimate (design review R4-9).

![Error amplifier layout](ea_layout.png)

*Figure 8. The error amplifier as drawn (`make layout-png`, from `layout/ea.tcl`).*

## Curvature lever's current (vi)

The second curvature lever (a third pnp Q3 at a flat current, joined to Q2's emitter through R_NL)
takes its current from vi. A one-stage amplifier holds X3, the top of R3 (26 res_high_po units of
R1's size in the core), at VTOP through MP1, and two copies of MP1 feed I3 = 2 VTOP / R3 into Q3's
emitter, so that I3's temperature law is R3's sheet's: x3 = d ln I3 / d ln T about -0.156. MP1 and
its copies stand on four units of R1's size each (0.17 V), which makes the copy ratio follow those
resistors rather than the devices' thresholds. The amplifier reads R3's top on a sense wire of its
own (pin S3, tied to X3 at the core). A comparator releases vi once Q1's emitter lies below 0.83
VTOP, that is once the core conducts.

| Figure | tt | slow | fast | 30 mismatch samples at tt | Row, limit |
|---|---|---|---|---|---|
| Phase margin of vi's own loop, and its crossover | 83.8 deg, 374 kHz | 87.1 deg, 321 kHz | 80.6 deg, 413 kHz | 83.4 to 84.4 deg | vi_phase_margin, 60 deg min |
| x3, VTOP held at 1.1155 V, -40 to 125 C | -0.1564 | -0.1548 | -0.1580 | -0.1599 to -0.1534 (sigma 0.0013) | vi_x3, vi_x3_mismatch, -0.1664 to -0.1464 |
| I3 over -40 to 125 C | 7.56 to 8.22 uA | 6.71 to 7.29 uA | 8.79 to 9.56 uA | | |
| vi's supply current at 27 C | 13.95 uA | 12.33 uA | 16.24 uA | 13.85 to 14.09 uA | (in supply_current) |

Runs: `signoff sim signoff/eistrim.toml vi_stab vi_law --corner tt,slow,fast --schematic --samples 0
-j 2` and the same with `--corner tt --samples 30`, commit 3aa78ff, every block a schematic. The
benches hold VTOP from a source through 10 ohm and take vi among its neighbours (the core, the trim
switches at code 15, the bias and the range divider) with the top's wire estimates. `vi_stab` cuts
the loop between X3 and S3 by Tian's method; `vi_law` reads I3 in a 0 V source between vi and Q3's
emitter every 5 C and fits a straight line to ln I3 against ln T by least squares, whose slope is
x3. The band of x3's rows is 0.02 wide about the tt value: 0.1 of x3 is about 29 ppm/C of VREF's
slope at the lever's weight (design review P5-8), which the 27 C trim can't see. vi's current
follows I3, which is VTOP over the res_high_po sheet: it is highest at fast (low resistors).

![vi's loop gain](plot_vi_stab.png)

*Figure 9. vi's loop gain, magnitude and phase, at tt, slow and fast. Run: `signoff sim
signoff/eistrim.toml vi_stab --corner tt,slow,fast --schematic --samples 0 -j 2 --out
build/plots/vi_stab`, commit 3aa78ff (`make plots` runs it without `--schematic`).*

Also run, and not kept as rows: both vi benches at the nine crossings of `doc/crossings.md`
(`signoff sim crossings/crossings.toml vi_stab vi_law --corner ... --schematic`, the design of commit
3aa78ff): phase margin 81.3 to 87.5 deg, x3 -0.1582 to -0.1538. vi's loop cut in the same place in
the whole circuit with the core loop closed (a dev deck, not committed): 83.2, 86.8 and 79.5 deg at
386, 335 and 422 kHz at tt, slow and fast, within 1.1 deg of the block bench; its gain at 1 Hz is
some 35 dB lower there, as the core loop takes back part of each change of I3. The core loop's own
margin (`ea_stab`, code 15, RNG 0, schematic) is 66.3, 74.1 and 57.7 deg (66.3, 74.1 and 57.8
with the first vi).

## Specification rows

Every row below is from one whole `signoff run` of each configuration, as `.ci/run` ran it on a
clean clone of commit f03fce1 (the README's results table), unless the row says otherwise. The
`eistrim` rows run on transistors with the PTAT core and the error amplifier extracted from their
layouts and every other block as its schematic. Where a row's figure has two parts they are
RNG 0 / RNG 1 at tt. The worst is over every corner that the row names and both RNG settings.

| Row | Limit | Figure at tt | Worst (where) | Corners | Source |
|---|---|---|---|---|---|
| vref_trim_typ | +-0.3 % | -0.001 / +0.003 % (code 15) | | tt | transistors, `tc` |
| vref_trim | +-0.3 % | -0.001 / +0.003 % | +0.106 % (slow, RNG 1) | tt, slow, fast | transistors, `tc` |
| tc | 30 ppm/C max | 6.50 / 6.40 | 6.50 (tt, RNG 0); slow 5.63 / 5.55, fast 3.43 / 3.49 | tt, slow, fast | transistors, `tc` |
| tc_mismatch | 80 ppm/C max | | 61.7 (RNG 0, sample 25) | tt, 30 samples | transistors, `tc` |
| vref_trim_mismatch | +-0.3 % | | +0.118 % (RNG 0, sample 7) | tt, 30 samples | transistors, `tc` |
| psrr | 40 dB min | 47.0 / 46.8 | 45.5 (slow, RNG 1) | tt, slow, fast | transistors, `psrr` |
| noise | 150 uVrms max | 92.8 / 115.6 | 124.7 (slow, RNG 1) | tt, slow | transistors, `noise` (.noise) |
| load_regulation | 1 mV max | 0.391 / 0.393 | 0.624 (fast, RNG 0) | tt, slow, fast | transistors, `loadreg` |
| supply_current | 250 uA max | 144.5 / 145.3 | | tt | transistors, `iq` |
| ea_offset_sigma | 0.4 mV max | 0.319 | | tt, 30 samples | transistors, `ea_vos` |
| ea_phase_margin | 45 deg min | 66.2 | 57.9 (fast) | tt, slow, fast | transistors, `ea_stab` |
| follower_phase_margin | 45 deg min | 65.0 / 71.3 (0 / 100 uA) | 55.9 (fast, 0 uA, RNG 1) | tt, slow, fast | transistors, `fol_stab` |
| startup_settle | 500 us max | 265.5 / 265.0 | 289.0 (slow, RNG 1) | tt, slow, fast | transistors, `startup` |
| startup_level | +-5 % | -0.001 / +0.003 % | +0.243 % (slow, RNG 1) | tt, slow, fast | transistors, `startup` |
| trim_step_min | 0.2 % min | 0.2498 / 0.2498 | 0.2494 (slow, RNG 1) | tt, slow, fast | transistors, `trim` |
| trim_step_max | 0.3 % max | 0.2503 / 0.2502 | 0.2520 (fast, RNG 0) | tt, slow, fast | transistors, `trim` |
| trim_reach_low | -3.75 % max | -3.876 / -3.875 | -3.875 (tt, RNG 1) | tt, slow, fast | transistors, `trim` |
| trim_reach_high | +3.75 % min | +3.876 / +3.876 | +3.871 (slow, RNG 1) | tt, slow, fast | transistors, `trim` |
| tc_stretch (stretch) | 12 ppm/C max | 6.50 / 6.40 | 6.50 (tt, RNG 0) | tt, slow, fast | transistors, `tc` |
| noise_stretch (stretch) | 90 uVrms max | 92.8 / 115.6, missed | 124.7 (slow, RNG 1), missed | tt, slow | transistors, `noise` |
| model_agreement | 1 mV max | 0.073 / 0.091 mV (code 15) | 0.100 mV (slow, RNG 1, code 14) | tt, slow, fast | model in Icarus against transistors, `model` |
| logic_bench | 0 failures | 0 of 192 checks | | tt | decoder RTL and model, Icarus, `logic` |
| logic_reset | 0 unknown outputs | 0 | | tt | decoder RTL and gates, Icarus, `logic` |
| flow_violations | 0 | 0 | | one flow run | decoder, stock OpenROAD flow, `flow` |
| flow_setup_slack | 0 ns min | 9.13 ns | | slow and fast timing | decoder, stock OpenROAD flow, `flow` |
| flow_hold_slack | 0 ns min | 8.50 ns | | slow and fast timing | decoder, stock OpenROAD flow, `flow` |
| ptat_core: tc | 30 ppm/C max | 6.52 / 6.42 | 6.52 (tt, RNG 0); fast 3.42 | tt, slow, fast | `ptat_core` configuration, core extracted, the rest schematic |
| ea: ea_phase_margin | 45 deg min | 66.5 | 58.1 (fast) | tt, slow, fast | `ea` configuration, amplifier extracted, the rest schematic |

The project adds rows of its own to the `eistrim` configuration, from the same run:

| Row | Limit | Figure | Corners | Source |
|---|---|---|---|---|
| trim_switch_ron | 20 kohm max | 5.90 kohm (slow), 1.79 kohm at fast, in place in the whole part | tt, slow, fast | transistors, `trim_mux_ron` |
| ea_phase_margin_codes | 45 deg min | 55.2 deg least (fast, code 0), codes 0, 15 and 31, both RNG | tt, slow, fast | transistors, `ea_stab` |
| psrr_load | 40 dB min | 45.5 dB least (slow, RNG 1, 100 uA), high pins on the rippled supply, 0 and 100 uA | tt, slow, fast | transistors, `psrr_load` |
| startup_hold_margin | 5 mV min | 14.3 mV least (slow) | tt, slow, fast | transistors, `startup_hold` |
| startup_hold_margin_mismatch | 5 mV min | 32.1 mV least | tt, 30 samples | transistors, `startup_hold` |
| startup_injector_off | 1 nA max | 20.7 pA (fast, RNG 1) | tt, slow, fast | transistors, `startup` |
| amplifier_headroom | 50 mV min | 114.2 mV (fast, RNG 0) | tt, slow, fast | transistors, `headroom` |
| follower_offset_sigma | 1 mV max | 0.680 / 0.677 mV | tt, 30 samples | transistors, `fol_vos` |
| vi_phase_margin | 60 deg min | 80.4 deg least (fast), 86.9 at slow | tt, slow, fast | transistors, `vi_stab` |
| vi_x3 | -0.1664 to -0.1464 | -0.1580 (fast) to -0.1547 (slow) | tt, slow, fast | transistors, `vi_law` |
| vi_x3_mismatch | -0.1664 to -0.1464 | -0.1576 to -0.1542 | tt, 30 samples | transistors, `vi_law` |
| lever_release_margin | 50 mV min | 108.6 mV least (slow) | tt, slow, fast | core alone, `lever_cliff` |
| lever_working_margin | 50 mV min | 115.6 mV least (fast) | tt, slow, fast | core alone, `lever_cliff` |
| lever_release_margin_mismatch | 50 mV min | 95.4 mV least (sample 27) | tt, 30 samples | core alone, `lever_cliff` |
| lever_working_margin_mismatch | 50 mV min | 101.7 mV least (sample 24) | tt, 30 samples | core alone, `lever_cliff` |
| model_codes | 1 mV max | 0.303 mV worst (fast, RNG 1, code 31 at 125 C), every code at -40 and 125 C | tt, slow, fast | model in Icarus against transistors, `model` |
| model_supply | 1 mV max | 0.100 mV worst (slow, RNG 1), trimmed code at 1.7 and 1.98 V, every 5 C point | tt, slow, fast | model in Icarus against transistors, `model` |
| model_load | 1 mV max | 0.103 mV worst (slow, RNG 1), trimmed code with no load, every 5 C point | tt, slow, fast | model in Icarus against transistors, `model` |
| model_supply_step | 20 uV max | 16.6 uV worst (slow, RNG 1), the change from 1.7 to 1.98 V against the transistors' | tt, slow, fast | model in Icarus against transistors, `model` |
| model_load_step | 20 uV max | 3.1 uV worst (slow, RNG 1), the change from 100 uA to no load against the transistors' | tt, slow, fast | model in Icarus against transistors, `model` |

No row of the specification is pending. The stretch row noise_stretch is missed (124.7 uVrms
against 90) and gates nothing; tc_stretch is met.
