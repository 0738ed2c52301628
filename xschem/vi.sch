v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {vi: the curvature lever's flat current. A one-stage amplifier holds X3, the top of R3 (26 res_high_po
units of R1's size in the core, to VSS), at VTOP through MP1, and MP2A and MP2B copy that current twice into
Q3's emitter E3: I3 = 2 VTOP / R3, whose temperature law is R3's sheet's alone. No MOS threshold and no VEB
sets it: MP1 and each copy stand on four units of R1's size (RS1, RS2A, RS2B), so that the copy ratio
follows those resistors and not the devices' thresholds. The amplifier senses R3's top on its own wire S3
(Kelvin, tied to X3 at the core in the top); benches/vi_stab.sp cuts the loop between X3 and S3, and
benches/vi_law.sp reads x3 = d ln I3 / d ln T with VTOP held.
With the core far below its working current the lever's current would hold Q2's emitter up
and the taps apart the wrong way: below about 0.85 V of VTOP at -40 C the core with the lever on has
a second resting state. So vi waits until the core conducts: a comparator releases it (EN) once Q1's
emitter A lies below VH, 0.83 of VTOP from the range divider, that is once R4 drops a sixth of VTOP.} -160 -1300 0 0 0.3 0.3 {}
C {devices/iopin.sym} -140 -560 0 0 {name=p1 lab=VDD}
C {devices/iopin.sym} -140 -540 0 0 {name=p2 lab=VSS}
C {devices/ipin.sym} -140 -520 0 0 {name=p3 lab=VTOP}
C {devices/ipin.sym} -140 -500 0 0 {name=p4 lab=NB}
C {devices/iopin.sym} -140 -480 0 0 {name=p5 lab=X3}
C {devices/ipin.sym} -140 -460 0 0 {name=p9 lab=S3}
C {devices/opin.sym} -140 -440 0 0 {name=p6 lab=E3}
C {devices/ipin.sym} -140 -420 0 0 {name=p7 lab=A}
C {devices/ipin.sym} -140 -400 0 0 {name=p8 lab=VH}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 0 -400 0 0 {name=MP3 L=4 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 20 -370 0 1 {name=l1 lab=D1}
C {devices/lab_pin.sym} -20 -400 0 0 {name=l2 lab=D1}
C {devices/lab_pin.sym} 20 -430 0 1 {name=l3 lab=VDD}
C {devices/lab_pin.sym} 20 -400 0 1 {name=l4 lab=VDD}
T {mirror load, diode side: lvt keeps D1 high above the tail (MN1's VDS 0.53 V at ss, -40 C, 1.7 V)} 50 -440 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 300 -400 0 0 {name=MP4 L=4 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 320 -370 0 1 {name=l5 lab=G}
C {devices/lab_pin.sym} 280 -400 0 0 {name=l6 lab=D1}
C {devices/lab_pin.sym} 320 -430 0 1 {name=l7 lab=VDD}
C {devices/lab_pin.sym} 320 -400 0 1 {name=l8 lab=VDD}
T {mirror load, output side} 350 -440 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 -200 0 0 {name=MN1 L=4 W=8 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 -230 0 1 {name=l9 lab=D1}
C {devices/lab_pin.sym} -20 -200 0 0 {name=l10 lab=S3}
C {devices/lab_pin.sym} 20 -170 0 1 {name=l11 lab=T}
C {devices/lab_pin.sym} 20 -200 0 1 {name=l12 lab=VSS}
T {non-inverting input on S3, R3's top through the sense wire: S3 up, G up, MP1 less (negative feedback).
nfet_01v8, not lvt: its VGS puts the tail T near 0.45 V at ss, -40 C, so that G can fall to open MP1 at
1.7 V (lvt pair, first try: G pinned at T there); matching 3.36 against 5.46 mV um; 8/4, weak inversion} 50 -240 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 300 -200 0 0 {name=MN2 L=4 W=8 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 320 -230 0 1 {name=l13 lab=G}
C {devices/lab_pin.sym} 280 -200 0 0 {name=l14 lab=VTOP}
C {devices/lab_pin.sym} 320 -170 0 1 {name=l15 lab=T}
C {devices/lab_pin.sym} 320 -200 0 1 {name=l16 lab=VSS}
T {inverting input on VTOP; 8/4 like MN1, ~0.2 uA, weak inversion} 350 -240 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 150 0 0 0 {name=MEN L=0.5 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 170 -30 0 1 {name=l17 lab=T}
C {devices/lab_pin.sym} 130 0 0 0 {name=l18 lab=EN}
C {devices/lab_pin.sym} 170 30 0 1 {name=l19 lab=TS}
C {devices/lab_pin.sym} 170 0 0 1 {name=l20 lab=VSS}
T {enable: the tail conducts once EN is high} 200 -40 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 150 200 0 0 {name=MT L=4 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 170 170 0 1 {name=l21 lab=TS}
C {devices/lab_pin.sym} 130 200 0 0 {name=l22 lab=NB}
C {devices/lab_pin.sym} 170 230 0 1 {name=l23 lab=VSS}
C {devices/lab_pin.sym} 170 200 0 1 {name=l24 lab=VSS}
T {tail: a quarter of the 4/4 bias unit on NB, ~0.42 uA: the pair's gm (~6 uS) over CC sets the crossover} 200 160 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 600 -400 0 0 {name=MPOFF L=0.5 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 620 -370 0 1 {name=l25 lab=G}
C {devices/lab_pin.sym} 580 -400 0 0 {name=l26 lab=EN}
C {devices/lab_pin.sym} 620 -430 0 1 {name=l27 lab=VDD}
C {devices/lab_pin.sym} 620 -400 0 1 {name=l28 lab=VDD}
T {off: G at VDD while EN is low, so no current reaches Q2} 650 -440 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 900 -400 0 0 {name=MP1 L=4 W=16 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 920 -370 0 1 {name=l29 lab=X3}
C {devices/lab_pin.sym} 880 -400 0 0 {name=l30 lab=G}
C {devices/lab_pin.sym} 920 -430 0 1 {name=l31 lab=S1}
C {devices/lab_pin.sym} 920 -400 0 1 {name=l32 lab=S1}
T {R3's current VTOP / R3, ~3.9 uA, from the 0.58 V left above X3 at 1.7 V, 0.17 V of it on RS1.
lvt, 16/4, its body on its own source (no back bias from RS1): VSG 0.83 V at ss, -40 C leaves
G 0.24 V above the tail at 1.7 V (0.17 V at sf, -40 C, 1.7 V, dev run); I / gm stays well under I RS} 950 -440 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1200 -400 0 0 {name=MP2A L=4 W=16 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 1220 -370 0 1 {name=l33 lab=E3}
C {devices/lab_pin.sym} 1180 -400 0 0 {name=l34 lab=G}
C {devices/lab_pin.sym} 1220 -430 0 1 {name=l35 lab=S2A}
C {devices/lab_pin.sym} 1220 -400 0 1 {name=l36 lab=S2A}
T {copy into E3, first of two units of MP1, on RS2A: I3 8.0 uA at 27 C (vi_law, tt)} 1250 -440 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1500 -400 0 0 {name=MP2B L=4 W=16 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 1520 -370 0 1 {name=l37 lab=E3}
C {devices/lab_pin.sym} 1480 -400 0 0 {name=l38 lab=G}
C {devices/lab_pin.sym} 1520 -430 0 1 {name=l39 lab=S2B}
C {devices/lab_pin.sym} 1520 -400 0 1 {name=l40 lab=S2B}
T {second unit, on RS2B} 1550 -440 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 900 -100 0 0 {name=CC model=cap_mim_m3_1 W=25 L=25 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 900 -130 0 1 {name=l41 lab=G}
C {devices/lab_pin.sym} 900 -70 0 1 {name=l42 lab=Z}
T {Miller capacitor across MP1, 25 x 25 um (~1.3 pF): crossover 320 to 410 kHz, four to five times the
core loop's (~75 kHz), phase margin 81 to 87 deg at slow, tt and fast (vi_stab); 30 x 30 um with RZ at
170 um gave 76 to 80 deg at 230 to 300 kHz} 950 -120 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 900 100 0 0 {name=RZ W=1.41 L=400 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 900 70 0 1 {name=l43 lab=Z}
C {devices/lab_pin.sym} 900 130 0 1 {name=l44 lab=X3}
C {devices/lab_pin.sym} 880 100 0 0 {name=l45 lab=VSS}
T {nulling resistor, ~93 kohm: above 1 / gm of the degenerated MP1 (RS1 + 1 / gm, ~51 kohm), so the
Miller zero lies in the left half-plane near 3 MHz and adds ~7 deg at the crossover} 950 80 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 0 400 0 0 {name=MC1 L=2 W=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 20 370 0 1 {name=l46 lab=CD}
C {devices/lab_pin.sym} -20 400 0 0 {name=l47 lab=A}
C {devices/lab_pin.sym} 20 430 0 1 {name=l48 lab=CT}
C {devices/lab_pin.sym} 20 400 0 1 {name=l49 lab=VSS}
T {comparator on Q1's emitter A: lvt, A is 0.5 to 0.85 V} 50 360 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 300 400 0 0 {name=MC2 L=2 W=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 320 370 0 1 {name=l50 lab=Y}
C {devices/lab_pin.sym} 280 400 0 0 {name=l51 lab=VH}
C {devices/lab_pin.sym} 320 430 0 1 {name=l52 lab=CT}
C {devices/lab_pin.sym} 320 400 0 1 {name=l53 lab=VSS}
T {comparator on VH (0.83 VTOP): Y falls once A lies below VH} 350 360 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 150 600 0 0 {name=MCT L=4 W=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 170 570 0 1 {name=l54 lab=CT}
C {devices/lab_pin.sym} 130 600 0 0 {name=l55 lab=NB}
C {devices/lab_pin.sym} 170 630 0 1 {name=l56 lab=VSS}
C {devices/lab_pin.sym} 170 600 0 1 {name=l57 lab=VSS}
T {comparator tail: one 4/4 bias unit on NB} 200 560 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 0 200 0 0 {name=MC3 L=4 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 20 230 0 1 {name=l58 lab=CD}
C {devices/lab_pin.sym} -20 200 0 0 {name=l59 lab=CD}
C {devices/lab_pin.sym} 20 170 0 1 {name=l60 lab=VDD}
C {devices/lab_pin.sym} 20 200 0 1 {name=l61 lab=VDD}
T {comparator load, diode on A's side} 50 160 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 300 200 0 0 {name=MC4 L=4 W=2.4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 320 230 0 1 {name=l62 lab=Y}
C {devices/lab_pin.sym} 280 200 0 0 {name=l63 lab=CD}
C {devices/lab_pin.sym} 320 170 0 1 {name=l64 lab=VDD}
C {devices/lab_pin.sym} 320 200 0 1 {name=l65 lab=VDD}
T {comparator load, output side, 1.2 times the diode: Y stays high (vi off) until VH beats A by ~7 mV, and while NB carries nothing} 350 160 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 900 200 0 0 {name=MIP L=1 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 920 230 0 1 {name=l66 lab=EN}
C {devices/lab_pin.sym} 880 200 0 0 {name=l67 lab=Y}
C {devices/lab_pin.sym} 920 170 0 1 {name=l68 lab=VDD}
C {devices/lab_pin.sym} 920 200 0 1 {name=l69 lab=VDD}
T {inverter, L = 1 to limit crossbar current while Y moves slowly} 950 160 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 900 400 0 0 {name=MIN L=1 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 920 370 0 1 {name=l70 lab=EN}
C {devices/lab_pin.sym} 880 400 0 0 {name=l71 lab=Y}
C {devices/lab_pin.sym} 920 430 0 1 {name=l72 lab=VSS}
C {devices/lab_pin.sym} 920 400 0 1 {name=l73 lab=VSS}
T {inverter} 950 360 0 0 0.2 0.2 {}
C {devices/capa.sym} 1400 200 0 0 {name=Cw1 m=1 value=10f footprint=1206 device="wire estimate"}
C {devices/lab_pin.sym} 1400 170 0 1 {name=l74 lab=G}
C {devices/lab_pin.sym} 1400 230 0 1 {name=l75 lab=VSS}
T {wire estimate: G from the amplifier to MP1, MP2 and CC, ~80 um} 1400 250 0 0 0.15 0.15 {}
C {devices/capa.sym} 1550 200 0 0 {name=Cw2 m=1 value=3f footprint=1206 device="wire estimate"}
C {devices/lab_pin.sym} 1550 170 0 1 {name=l76 lab=D1}
C {devices/lab_pin.sym} 1550 230 0 1 {name=l77 lab=VSS}
T {wire estimate: D1 between the mirror halves, ~30 um} 1550 250 0 0 0.15 0.15 {}
C {devices/capa.sym} 1700 200 0 0 {name=Cw3 m=1 value=3f footprint=1206 device="wire estimate"}
C {devices/lab_pin.sym} 1700 170 0 1 {name=l78 lab=T}
C {devices/lab_pin.sym} 1700 230 0 1 {name=l79 lab=VSS}
T {wire estimate: tail node, ~20 um} 1700 250 0 0 0.15 0.15 {}
C {devices/capa.sym} 1850 200 0 0 {name=Cw4 m=1 value=2f footprint=1206 device="wire estimate"}
C {devices/lab_pin.sym} 1850 170 0 1 {name=l80 lab=Z}
C {devices/lab_pin.sym} 1850 230 0 1 {name=l81 lab=VSS}
T {wire estimate: CC to RZ, ~20 um} 1850 250 0 0 0.15 0.15 {}
C {devices/capa.sym} 2000 200 0 0 {name=Cw5 m=1 value=5f footprint=1206 device="wire estimate"}
C {devices/lab_pin.sym} 2000 170 0 1 {name=l82 lab=Y}
C {devices/lab_pin.sym} 2000 230 0 1 {name=l83 lab=VSS}
T {wire estimate: Y from the comparator to the inverter, ~50 um} 2000 250 0 0 0.15 0.15 {}
C {devices/capa.sym} 2150 200 0 0 {name=Cw6 m=1 value=3f footprint=1206 device="wire estimate"}
C {devices/lab_pin.sym} 2150 170 0 1 {name=l84 lab=CD}
C {devices/lab_pin.sym} 2150 230 0 1 {name=l85 lab=VSS}
T {wire estimate: CD between the comparator's load halves, ~30 um} 2150 250 0 0 0.15 0.15 {}
C {devices/capa.sym} 2300 200 0 0 {name=Cw7 m=1 value=3f footprint=1206 device="wire estimate"}
C {devices/lab_pin.sym} 2300 170 0 1 {name=l86 lab=CT}
C {devices/lab_pin.sym} 2300 230 0 1 {name=l87 lab=VSS}
T {wire estimate: comparator tail node, ~20 um} 2300 250 0 0 0.15 0.15 {}
C {devices/capa.sym} 2450 200 0 0 {name=Cw8 m=1 value=8f footprint=1206 device="wire estimate"}
C {devices/lab_pin.sym} 2450 170 0 1 {name=l88 lab=EN}
C {devices/lab_pin.sym} 2450 230 0 1 {name=l89 lab=VSS}
T {wire estimate: EN to MEN and MPOFF, ~80 um} 2450 250 0 0 0.15 0.15 {}
T {wire estimates at ~0.1 fF/um of metal2; VTOP, X3, S3, E3, NB, A and VH run between blocks, so theirs are in the top (spice/eistrim.spice), S3's among them} 0 620 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 900 -900 0 0 {name=RS10 W=1.41 L=45.5 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 900 -930 0 1 {name=l90 lab=VDD}
C {devices/lab_pin.sym} 900 -870 0 1 {name=l91 lab=S1_1}
C {devices/lab_pin.sym} 880 -900 0 0 {name=l92 lab=VSS}
C {sky130_fd_pr/res_high_po.sym} 900 -820 0 0 {name=RS11 W=1.41 L=45.5 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 900 -850 0 1 {name=l93 lab=S1_1}
C {devices/lab_pin.sym} 900 -790 0 1 {name=l94 lab=S1_2}
C {devices/lab_pin.sym} 880 -820 0 0 {name=l95 lab=VSS}
C {sky130_fd_pr/res_high_po.sym} 900 -740 0 0 {name=RS12 W=1.41 L=45.5 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 900 -770 0 1 {name=l96 lab=S1_2}
C {devices/lab_pin.sym} 900 -710 0 1 {name=l97 lab=S1_3}
C {devices/lab_pin.sym} 880 -740 0 0 {name=l98 lab=VSS}
C {sky130_fd_pr/res_high_po.sym} 900 -660 0 0 {name=RS13 W=1.41 L=45.5 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 900 -690 0 1 {name=l99 lab=S1_3}
C {devices/lab_pin.sym} 900 -630 0 1 {name=l100 lab=S1}
C {devices/lab_pin.sym} 880 -660 0 0 {name=l101 lab=VSS}
C {sky130_fd_pr/res_high_po.sym} 1200 -900 0 0 {name=RS2A0 W=1.41 L=45.5 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 1200 -930 0 1 {name=l105 lab=VDD}
C {devices/lab_pin.sym} 1200 -870 0 1 {name=l106 lab=S2A_1}
C {devices/lab_pin.sym} 1180 -900 0 0 {name=l107 lab=VSS}
C {sky130_fd_pr/res_high_po.sym} 1200 -820 0 0 {name=RS2A1 W=1.41 L=45.5 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 1200 -850 0 1 {name=l108 lab=S2A_1}
C {devices/lab_pin.sym} 1200 -790 0 1 {name=l109 lab=S2A_2}
C {devices/lab_pin.sym} 1180 -820 0 0 {name=l110 lab=VSS}
C {sky130_fd_pr/res_high_po.sym} 1200 -740 0 0 {name=RS2A2 W=1.41 L=45.5 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 1200 -770 0 1 {name=l111 lab=S2A_2}
C {devices/lab_pin.sym} 1200 -710 0 1 {name=l112 lab=S2A_3}
C {devices/lab_pin.sym} 1180 -740 0 0 {name=l113 lab=VSS}
C {sky130_fd_pr/res_high_po.sym} 1200 -660 0 0 {name=RS2A3 W=1.41 L=45.5 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 1200 -690 0 1 {name=l114 lab=S2A_3}
C {devices/lab_pin.sym} 1200 -630 0 1 {name=l115 lab=S2A}
C {devices/lab_pin.sym} 1180 -660 0 0 {name=l116 lab=VSS}
C {sky130_fd_pr/res_high_po.sym} 1500 -900 0 0 {name=RS2B0 W=1.41 L=45.5 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 1500 -930 0 1 {name=l120 lab=VDD}
C {devices/lab_pin.sym} 1500 -870 0 1 {name=l121 lab=S2B_1}
C {devices/lab_pin.sym} 1480 -900 0 0 {name=l122 lab=VSS}
C {sky130_fd_pr/res_high_po.sym} 1500 -820 0 0 {name=RS2B1 W=1.41 L=45.5 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 1500 -850 0 1 {name=l123 lab=S2B_1}
C {devices/lab_pin.sym} 1500 -790 0 1 {name=l124 lab=S2B_2}
C {devices/lab_pin.sym} 1480 -820 0 0 {name=l125 lab=VSS}
C {sky130_fd_pr/res_high_po.sym} 1500 -740 0 0 {name=RS2B2 W=1.41 L=45.5 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 1500 -770 0 1 {name=l126 lab=S2B_2}
C {devices/lab_pin.sym} 1500 -710 0 1 {name=l127 lab=S2B_3}
C {devices/lab_pin.sym} 1480 -740 0 0 {name=l128 lab=VSS}
C {sky130_fd_pr/res_high_po.sym} 1500 -660 0 0 {name=RS2B3 W=1.41 L=45.5 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 1500 -690 0 1 {name=l129 lab=S2B_3}
C {devices/lab_pin.sym} 1500 -630 0 1 {name=l130 lab=S2B}
C {devices/lab_pin.sym} 1480 -660 0 0 {name=l131 lab=VSS}
T {RS1, RS2A, RS2B: four res_high_po units of R1's size each (~43 kohm) under MP1 and under each copy.
I RS = VTOP x 4 / 26 = 0.17 V, a ratio of one sheet, flat over temperature and corners. A threshold
mismatch dVth moves the copy by about dVth / (I RS + I / gm), and as I / gm grows with T, moves x3 by
about dVth (I / gm) / (I RS + I / gm)^2: x3's sigma over 30 samples 0.0013 (vi_law, tt), where the bare
lvt mirror of the first cut spread x3 over more than 0.02. The units' own mismatch sets a constant copy
error with no temperature law. RS also raises the copies' output resistance 1 + gm RS times, so E3
(0.5 to 0.85 V) need not match X3 (1.12 V). Bodies on VSS, as the core's units.} 1700 -900 0 0 0.2 0.2 {}
C {devices/capa.sym} 2600 200 0 0 {name=Cw9 m=1 value=3f footprint=1206 device="wire estimate"}
C {devices/lab_pin.sym} 2600 170 0 1 {name=l150 lab=S1}
C {devices/lab_pin.sym} 2600 230 0 1 {name=l151 lab=VSS}
C {devices/capa.sym} 2750 200 0 0 {name=Cw10 m=1 value=3f footprint=1206 device="wire estimate"}
C {devices/lab_pin.sym} 2750 170 0 1 {name=l152 lab=S2A}
C {devices/lab_pin.sym} 2750 230 0 1 {name=l153 lab=VSS}
C {devices/capa.sym} 2900 200 0 0 {name=Cw11 m=1 value=3f footprint=1206 device="wire estimate"}
C {devices/lab_pin.sym} 2900 170 0 1 {name=l154 lab=S2B}
C {devices/lab_pin.sym} 2900 230 0 1 {name=l155 lab=VSS}
T {wire estimates: S1, S2A and S2B from the RS units to the sources, ~30 um each; the units' own joins are
short metal1 jumpers beside them, under 1 fF} 2600 250 0 0 0.15 0.15 {}
