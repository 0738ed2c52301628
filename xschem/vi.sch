v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {vi: the curvature lever's flat current. A one-stage amplifier holds X3, the top of R3 (26 res_high_po
units of R1's size in the core, to VSS), at VTOP through MP1, and MP2 copies that current twice into Q3's
emitter E3: I3 = 2 VTOP / R3, whose temperature law is R3's sheet's alone. No MOS threshold and no VEB
sets it. With the core far below its working current the lever's current would hold Q2's emitter up
and the taps apart the wrong way: below about 0.85 V of VTOP at -40 C the core with the lever on has
a second resting state. So vi waits until the core conducts: a comparator releases it (EN) once Q1's
emitter A lies below VH, 0.83 of VTOP from the range divider, that is once R4 drops a sixth of VTOP.} -160 -760 0 0 0.3 0.3 {}
C {devices/iopin.sym} -140 -560 0 0 {name=p1 lab=VDD}
C {devices/iopin.sym} -140 -540 0 0 {name=p2 lab=VSS}
C {devices/ipin.sym} -140 -520 0 0 {name=p3 lab=VTOP}
C {devices/ipin.sym} -140 -500 0 0 {name=p4 lab=NB}
C {devices/iopin.sym} -140 -480 0 0 {name=p5 lab=X3}
C {devices/opin.sym} -140 -460 0 0 {name=p6 lab=E3}
C {devices/ipin.sym} -140 -440 0 0 {name=p7 lab=A}
C {devices/ipin.sym} -140 -420 0 0 {name=p8 lab=VH}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 0 -400 0 0 {name=MP3 L=4 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 20 -370 0 1 {name=l1 lab=D1}
C {devices/lab_pin.sym} -20 -400 0 0 {name=l2 lab=D1}
C {devices/lab_pin.sym} 20 -430 0 1 {name=l3 lab=VDD}
C {devices/lab_pin.sym} 20 -400 0 1 {name=l4 lab=VDD}
T {mirror load, diode side: lvt keeps D1 high above X3} 50 -440 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 300 -400 0 0 {name=MP4 L=4 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 320 -370 0 1 {name=l5 lab=G}
C {devices/lab_pin.sym} 280 -400 0 0 {name=l6 lab=D1}
C {devices/lab_pin.sym} 320 -430 0 1 {name=l7 lab=VDD}
C {devices/lab_pin.sym} 320 -400 0 1 {name=l8 lab=VDD}
T {mirror load, output side} 350 -440 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 0 -200 0 0 {name=MN1 L=2 W=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 20 -230 0 1 {name=l9 lab=D1}
C {devices/lab_pin.sym} -20 -200 0 0 {name=l10 lab=X3}
C {devices/lab_pin.sym} 20 -170 0 1 {name=l11 lab=T}
C {devices/lab_pin.sym} 20 -200 0 1 {name=l12 lab=VSS}
T {non-inverting input on X3: X3 up, G up, MP1 less (negative feedback); lvt for headroom under VTOP ~1.1 V} 50 -240 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 300 -200 0 0 {name=MN2 L=2 W=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 320 -230 0 1 {name=l13 lab=G}
C {devices/lab_pin.sym} 280 -200 0 0 {name=l14 lab=VTOP}
C {devices/lab_pin.sym} 320 -170 0 1 {name=l15 lab=T}
C {devices/lab_pin.sym} 320 -200 0 1 {name=l16 lab=VSS}
T {inverting input on VTOP; weak inversion} 350 -240 0 0 0.2 0.2 {}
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
T {tail: a quarter of the 4/4 bias unit on NB, low gm for a small Miller capacitor} 200 160 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 600 -400 0 0 {name=MPOFF L=0.5 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 620 -370 0 1 {name=l25 lab=G}
C {devices/lab_pin.sym} 580 -400 0 0 {name=l26 lab=EN}
C {devices/lab_pin.sym} 620 -430 0 1 {name=l27 lab=VDD}
C {devices/lab_pin.sym} 620 -400 0 1 {name=l28 lab=VDD}
T {off: G at VDD while EN is low, so no current reaches Q2} 650 -440 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 900 -400 0 0 {name=MP1 L=8 W=16 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 920 -370 0 1 {name=l29 lab=X3}
C {devices/lab_pin.sym} 880 -400 0 0 {name=l30 lab=G}
C {devices/lab_pin.sym} 920 -430 0 1 {name=l31 lab=VDD}
C {devices/lab_pin.sym} 920 -400 0 1 {name=l32 lab=VDD}
T {R3's current, ~4 uA, from the 0.6 V left above X3 at 1.7 V (VDSAT 0.25 V); L 8, not 4: MP1 and MP2 sit at VSD 0.6 and 1.0 V, so their output conductance sets how the copy moves with the supply (0.64 %/V at L 4, a third of that at L 8)} 950 -440 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1200 -400 0 0 {name=MP2A L=8 W=16 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 1220 -370 0 1 {name=l33 lab=E3}
C {devices/lab_pin.sym} 1180 -400 0 0 {name=l34 lab=G}
C {devices/lab_pin.sym} 1220 -430 0 1 {name=l35 lab=VDD}
C {devices/lab_pin.sym} 1220 -400 0 1 {name=l36 lab=VDD}
T {copy into E3, first of two units: I3 ~8 uA} 1250 -440 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1500 -400 0 0 {name=MP2B L=8 W=16 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 1520 -370 0 1 {name=l37 lab=E3}
C {devices/lab_pin.sym} 1480 -400 0 0 {name=l38 lab=G}
C {devices/lab_pin.sym} 1520 -430 0 1 {name=l39 lab=VDD}
C {devices/lab_pin.sym} 1520 -400 0 1 {name=l40 lab=VDD}
T {second unit} 1550 -440 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 900 -100 0 0 {name=CC model=cap_mim_m3_1 W=30 L=30 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 900 -130 0 1 {name=l41 lab=G}
C {devices/lab_pin.sym} 900 -70 0 1 {name=l42 lab=Z}
T {Miller capacitor across MP1: the amplifier's gm over CC sets the crossover} 950 -120 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 900 100 0 0 {name=RZ W=1.41 L=170 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 900 70 0 1 {name=l43 lab=Z}
C {devices/lab_pin.sym} 900 130 0 1 {name=l44 lab=X3}
C {devices/lab_pin.sym} 880 100 0 0 {name=l45 lab=VSS}
T {nulling resistor, about 1 / gm of MP1: moves the Miller zero out of the right half-plane} 950 80 0 0 0.2 0.2 {}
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
T {wire estimates at ~0.1 fF/um of metal2; VTOP, X3, E3, NB, A and VH run between blocks, so theirs are in the top (spice/eistrim.spice)} 0 620 0 0 0.2 0.2 {}
