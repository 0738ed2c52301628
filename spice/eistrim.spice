* Eistrim: buffered, curvature-corrected bandgap reference (top level, hand-written SPICE).
* VREF = 0.8 V (RNG = 0) or 1.0 V (RNG = 1); TRIM4..TRIM0 pick the 27 C code, TRIM4 the MSB.
* The leaf cells are netlisted from xschem/ by the Makefile (build/xschem/<cell>.spice) and the
* decoder from rtl/trim_dec.sv (build/trim_dec/trim_dec.spice); spice/eistrim_cells.spice
* includes them for benches. This file holds the top alone.

* The part as a user sees it: the follower's loop is closed at the cell (INN on VREF) and the
* core loop (ea OUT on VTOP) inside. Benches that open a loop by Tian's method use eistrim_open.
.subckt eistrim VDD VSS RNG TRIM4 TRIM3 TRIM2 TRIM1 TRIM0 VREF
xcore VDD VSS RNG TRIM4 TRIM3 TRIM2 TRIM1 TRIM0 VREF VREF VTOP VTOP INA INA eistrim_open
.ends eistrim

* FB: the follower's inverting input; EAOUT: the error amplifier's output; VTOP: the core's top;
* INA: the selected tap; EAINP: the error amplifier's non-inverting input (a bench puts an offset
* source between the two). In eistrim, FB = VREF, EAOUT = VTOP and EAINP = INA.
.subckt eistrim_open VDD VSS RNG TRIM4 TRIM3 TRIM2 TRIM1 TRIM0 VREF FB EAOUT VTOP INA EAINP
* one-hot select of the trim tap, sky130_fd_sc_hd cells from rtl/trim_dec.sv
xdec VDD VSS TRIM4 TRIM3 TRIM2 TRIM1 TRIM0
+ SEL0 SEL1 SEL2 SEL3 SEL4 SEL5 SEL6 SEL7 SEL8 SEL9 SEL10 SEL11 SEL12 SEL13 SEL14 SEL15
+ SEL16 SEL17 SEL18 SEL19 SEL20 SEL21 SEL22 SEL23 SEL24 SEL25 SEL26 SEL27 SEL28 SEL29 SEL30 SEL31
+ trim_dec
* the selected A-side tap to the error amplifier's non-inverting input
xmux VDD VSS
+ SEL0 SEL1 SEL2 SEL3 SEL4 SEL5 SEL6 SEL7 SEL8 SEL9 SEL10 SEL11 SEL12 SEL13 SEL14 SEL15
+ SEL16 SEL17 SEL18 SEL19 SEL20 SEL21 SEL22 SEL23 SEL24 SEL25 SEL26 SEL27 SEL28 SEL29 SEL30 SEL31
+ TA0 TA1 TA2 TA3 TA4 TA5 TA6 TA7 TA8 TA9 TA10 TA11 TA12 TA13 TA14 TA15
+ TA16 TA17 TA18 TA19 TA20 TA21 TA22 TA23 TA24 TA25 TA26 TA27 TA28 TA29 TA30 TA31 INA
+ trim_mux
* two matched branches under VTOP: R4A (trim string) over Q1, R4B (sense tap TB) over R1 over Q2
xptat VTOP VSS
+ TA0 TA1 TA2 TA3 TA4 TA5 TA6 TA7 TA8 TA9 TA10 TA11 TA12 TA13 TA14 TA15
+ TA16 TA17 TA18 TA19 TA20 TA21 TA22 TA23 TA24 TA25 TA26 TA27 TA28 TA29 TA30 TA31 TB A B E3 X3
+ ptat_core
* curvature lever: I3 = 2 VTOP / R3 (R3 in the core, held at VTOP on X3) into Q3's emitter E3, once
* the core conducts (Q1's emitter A below VH, a tap of the range divider). vi's sense pin S3 (its
* amplifier's gate) is a wire of its own from R3's top, beside the force wire X3 that carries R3's
* current: a Kelvin sense, one node with X3 here (benches/vi_stab.sp cuts vi's loop between them)
xvi VDD VSS VTOP NB_EA X3 X3 E3 A VH vi
* error amplifier: equal taps force equal branch currents; its output device sources VTOP
xea EAINP TB EAOUT VDD VSS NB_EA ea
* bias from VTOP for the error amplifier's tail and the follower
xbias VDD VSS VTOP NB_EA NB_FOL bias
* start-up: injects into VTOP until the bias copy shows the core conducting
xstart VDD VSS NB_EA VTOP startup
* range divider: the 0.8 V or the 1.0 V tap of VTOP
xdiv VTOP VSS VDD RNG VSEL VH rng_div
* low-pass filter against the error amplifier's noise and VTOP ripple
xlpf VSEL VFILT VSS lpf
* unity-gain buffer into the ADC reference load
xfol VDD VSS VFILT FB VREF NB_FOL follower
* wire estimates of the nets between blocks, to VSS: metal2 at about 0.15 fF/um with fringe and
* neighbours (the drawn core and amplifier carry their own, extracted)
* VTOP: about 700 um from the error amplifier's output to the core, the bias, the start-up and the divider
CwVTOP VTOP VSS 100f
* INA: about 200 um from the mux's output to the error amplifier's non-inverting input
CwINA INA VSS 30f
* TB: about 250 um from the core's B tap to the error amplifier's inverting input
CwTB TB VSS 40f
* NB_EA: about 300 um from the bias to the error amplifier's tail and the start-up's copy
CwNB_EA NB_EA VSS 45f
* E3 and X3: about 150 um each from vi to the core's lever units
CwE3 E3 VSS 25f
CwX3 X3 VSS 25f
* S3: vi's sense wire, about 150 um from R3's top back to vi beside X3; on X3's node here
CwS3 X3 VSS 25f
* A: about 150 um from the core to vi's comparator; VH: about 300 um from the range divider to it
CwA A VSS 25f
CwVH VH VSS 45f
* NB_FOL: about 500 um from the bias across the macro to the follower's tail and sink
CwNB_FOL NB_FOL VSS 75f
.ends eistrim_open
