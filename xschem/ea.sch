v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Error amplifier: lvt pair in weak inversion, cascoded into an lvt mirror, lvt output device into VTOP.
Two-stage Miller amplifier with the capacitor returned at the cascodes' sources (cascode Miller), so supply ripple does not reach VTOP through it.} -160 -660 0 0 0.3 0.3 {}
C {devices/iopin.sym} -140 -560 0 0 {name=p1 lab=INP}
C {devices/iopin.sym} -140 -540 0 0 {name=p2 lab=INN}
C {devices/iopin.sym} -140 -520 0 0 {name=p3 lab=OUT}
C {devices/iopin.sym} -140 -500 0 0 {name=p4 lab=VDD}
C {devices/iopin.sym} -140 -480 0 0 {name=p5 lab=VSS}
C {devices/iopin.sym} -140 -460 0 0 {name=p6 lab=NB}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 0 -400 0 0 {name=M4A L=17 W=21 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 20 -370 0 1 {name=l1 lab=N1}
C {devices/lab_pin.sym} -20 -400 0 0 {name=l2 lab=N2}
C {devices/lab_pin.sym} 20 -430 0 1 {name=l3 lab=VDD}
C {devices/lab_pin.sym} 20 -400 0 1 {name=l4 lab=VDD}
T {mirror 42/17 um a side (714 um2) as two units, a cross-coupled quad with M3: its Vth sigma (10.9 mV um, 0.41 mV) is cut by gm_p/gm_n ~ 0.4} 50 -440 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 200 -400 0 0 {name=M4B L=17 W=21 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 220 -370 0 1 {name=l5 lab=N1}
C {devices/lab_pin.sym} 180 -400 0 0 {name=l6 lab=N2}
C {devices/lab_pin.sym} 220 -430 0 1 {name=l7 lab=VDD}
C {devices/lab_pin.sym} 220 -400 0 1 {name=l8 lab=VDD}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 400 -400 0 0 {name=M3A L=17 W=21 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 420 -370 0 1 {name=l9 lab=N2}
C {devices/lab_pin.sym} 380 -400 0 0 {name=l10 lab=N2}
C {devices/lab_pin.sym} 420 -430 0 1 {name=l11 lab=VDD}
C {devices/lab_pin.sym} 420 -400 0 1 {name=l12 lab=VDD}
T {diode on the INN side, so N1 falls as INP rises} 450 -440 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 600 -400 0 0 {name=M3B L=17 W=21 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 620 -370 0 1 {name=l13 lab=N2}
C {devices/lab_pin.sym} 580 -400 0 0 {name=l14 lab=N2}
C {devices/lab_pin.sym} 620 -430 0 1 {name=l15 lab=VDD}
C {devices/lab_pin.sym} 620 -400 0 1 {name=l16 lab=VDD}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 0 -200 0 0 {name=MK1 L=1 W=10 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 20 -230 0 1 {name=l17 lab=N1}
C {devices/lab_pin.sym} -20 -200 0 0 {name=l18 lab=VC}
C {devices/lab_pin.sym} 20 -170 0 1 {name=l19 lab=D1}
C {devices/lab_pin.sym} 20 -200 0 1 {name=l20 lab=VSS}
T {cascodes: the Miller current returns at D1, a low-impedance node, so N1 is left to follow VDD through the mirror and the supply stays off VTOP} 50 -240 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 400 -200 0 0 {name=MK2 L=1 W=10 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 420 -230 0 1 {name=l21 lab=N2}
C {devices/lab_pin.sym} 380 -200 0 0 {name=l22 lab=VC}
C {devices/lab_pin.sym} 420 -170 0 1 {name=l23 lab=D2}
C {devices/lab_pin.sym} 420 -200 0 1 {name=l24 lab=VSS}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 0 0 0 0 {name=M1A L=5 W=90 nf=6 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 20 -30 0 1 {name=l25 lab=D1}
C {devices/lab_pin.sym} -20 0 0 0 {name=l26 lab=INP}
C {devices/lab_pin.sym} 20 30 0 1 {name=l27 lab=TAIL}
C {devices/lab_pin.sym} 20 0 0 1 {name=l28 lab=VSS}
T {pair 180/5 um a side (900 um2) as two 6-finger units, a cross-coupled quad: 0.26 mV offset sigma; W/L 36 for deep weak inversion, so VGS is low and the tail keeps its VDSAT at fast, 125 C (W/L 4 left it 4 mV short)} 50 -40 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 200 0 0 0 {name=M1B L=5 W=90 nf=6 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 220 -30 0 1 {name=l29 lab=D1}
C {devices/lab_pin.sym} 180 0 0 0 {name=l30 lab=INP}
C {devices/lab_pin.sym} 220 30 0 1 {name=l31 lab=TAIL}
C {devices/lab_pin.sym} 220 0 0 1 {name=l32 lab=VSS}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 400 0 0 0 {name=M2A L=5 W=90 nf=6 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 420 -30 0 1 {name=l33 lab=D2}
C {devices/lab_pin.sym} 380 0 0 0 {name=l34 lab=INN}
C {devices/lab_pin.sym} 420 30 0 1 {name=l35 lab=TAIL}
C {devices/lab_pin.sym} 420 0 0 1 {name=l36 lab=VSS}
T {lvt: CM down to 0.6 V at fast, 125 C} 450 -40 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 600 0 0 0 {name=M2B L=5 W=90 nf=6 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 620 -30 0 1 {name=l37 lab=D2}
C {devices/lab_pin.sym} 580 0 0 0 {name=l38 lab=INN}
C {devices/lab_pin.sym} 620 30 0 1 {name=l39 lab=TAIL}
C {devices/lab_pin.sym} 620 0 0 1 {name=l40 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 0 200 0 0 {name=M5A L=4 W=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 170 0 1 {name=l41 lab=TAIL}
C {devices/lab_pin.sym} -20 200 0 0 {name=l42 lab=NB}
C {devices/lab_pin.sym} 20 230 0 1 {name=l43 lab=VSS}
C {devices/lab_pin.sym} 20 200 0 1 {name=l44 lab=VSS}
T {tail 2 x the bias unit (3.3 uA at tt) in the bias diode's geometry 4/4: W/L 1 keeps VDSAT near 156 mV at fs, 125 C, 1.7 V, where TAIL sits at 0.25 V (2/4 left 44 mV)} 50 160 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 200 200 0 0 {name=M5B L=4 W=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 220 170 0 1 {name=l45 lab=TAIL}
C {devices/lab_pin.sym} 180 200 0 0 {name=l46 lab=NB}
C {devices/lab_pin.sym} 220 230 0 1 {name=l47 lab=VSS}
C {devices/lab_pin.sym} 220 200 0 1 {name=l48 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 800 200 0 0 {name=MB L=4 W=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 820 170 0 1 {name=l49 lab=PB}
C {devices/lab_pin.sym} 780 200 0 0 {name=l50 lab=NB}
C {devices/lab_pin.sym} 820 230 0 1 {name=l51 lab=VSS}
C {devices/lab_pin.sym} 820 200 0 1 {name=l52 lab=VSS}
T {one bias unit (4/4) for the cascode gate} 850 160 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 800 -400 0 0 {name=MPB L=4 W=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 820 -370 0 1 {name=l53 lab=PB}
C {devices/lab_pin.sym} 780 -400 0 0 {name=l54 lab=PB}
C {devices/lab_pin.sym} 820 -430 0 1 {name=l55 lab=VDD}
C {devices/lab_pin.sym} 820 -400 0 1 {name=l56 lab=VDD}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1000 -400 0 0 {name=MPC L=4 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 1020 -370 0 1 {name=l57 lab=VC}
C {devices/lab_pin.sym} 980 -400 0 0 {name=l58 lab=PB}
C {devices/lab_pin.sym} 1020 -430 0 1 {name=l59 lab=VDD}
C {devices/lab_pin.sym} 1020 -400 0 1 {name=l60 lab=VDD}
T {a quarter unit into VC} 1050 -440 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1000 -200 0 0 {name=MKD L=1 W=10 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 1020 -230 0 1 {name=l61 lab=VC}
C {devices/lab_pin.sym} 980 -200 0 0 {name=l62 lab=VC}
C {devices/lab_pin.sym} 1020 -170 0 1 {name=l63 lab=Q}
C {devices/lab_pin.sym} 1020 -200 0 1 {name=l64 lab=VSS}
T {VC = VGS(MQ) + VGS(MKD), MQ 2/4 at a quarter unit: D1 sits 0.23 to 0.26 V over TAIL and the cascodes keep 0.2 V or more at slow, cold, 1.7 V} 1050 -240 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1000 0 0 0 {name=MQ L=4 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1020 -30 0 1 {name=l65 lab=Q}
C {devices/lab_pin.sym} 980 0 0 0 {name=l66 lab=Q}
C {devices/lab_pin.sym} 1020 30 0 1 {name=l67 lab=VSS}
C {devices/lab_pin.sym} 1020 0 0 1 {name=l68 lab=VSS}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1400 -400 0 0 {name=M6 L=2 W=40 nf=4 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 1420 -370 0 1 {name=l69 lab=OUT}
C {devices/lab_pin.sym} 1380 -400 0 0 {name=l70 lab=N1}
C {devices/lab_pin.sym} 1420 -430 0 1 {name=l71 lab=VDD}
C {devices/lab_pin.sym} 1420 -400 0 1 {name=l72 lab=VDD}
T {output ~17 uA into the core, divider and bias; lvt keeps VSD low at 1.7 V; L = 2 for rds, so VDD reaches VTOP only weakly} 1450 -440 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1400 -150 0 0 {name=CC1 model=cap_mim_m3_1 W=25 L=25 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 1400 -180 0 1 {name=l73 lab=OUT}
C {devices/lab_pin.sym} 1400 -120 0 1 {name=l74 lab=D1}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1550 -150 0 0 {name=CC2 model=cap_mim_m3_1 W=25 L=25 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 1550 -180 0 1 {name=l75 lab=OUT}
C {devices/lab_pin.sym} 1550 -120 0 1 {name=l76 lab=D1}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1700 -150 0 0 {name=CC3 model=cap_mim_m3_1 W=25 L=25 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 1700 -180 0 1 {name=l77 lab=OUT}
C {devices/lab_pin.sym} 1700 -120 0 1 {name=l78 lab=D1}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1850 -150 0 0 {name=CC4 model=cap_mim_m3_1 W=25 L=25 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 1850 -180 0 1 {name=l79 lab=OUT}
C {devices/lab_pin.sym} 1850 -120 0 1 {name=l80 lab=D1}
T {cascode Miller capacitor, 4 x 25 x 25 um of MIM (~5.1 pF): crossover ~110 kHz, PM 58 to 72 deg over the corners; the MIM's top plate on OUT} 1400 -260 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 0 400 0 0 {name=MDP1 L=5 W=30 nf=2 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 20 370 0 1 {name=l81 lab=TAIL}
C {devices/lab_pin.sym} -20 400 0 0 {name=l82 lab=VSS}
C {devices/lab_pin.sym} 20 430 0 1 {name=l83 lab=TAIL}
C {devices/lab_pin.sym} 20 400 0 1 {name=l84 lab=VSS}
T {pair dummies: the two end fingers of each pair unit in the layout, off, both sides on TAIL} 50 360 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 200 400 0 0 {name=MDP2 L=5 W=30 nf=2 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 220 370 0 1 {name=l85 lab=TAIL}
C {devices/lab_pin.sym} 180 400 0 0 {name=l86 lab=VSS}
C {devices/lab_pin.sym} 220 430 0 1 {name=l87 lab=TAIL}
C {devices/lab_pin.sym} 220 400 0 1 {name=l88 lab=VSS}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 400 400 0 0 {name=MDP3 L=5 W=30 nf=2 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 420 370 0 1 {name=l89 lab=TAIL}
C {devices/lab_pin.sym} 380 400 0 0 {name=l90 lab=VSS}
C {devices/lab_pin.sym} 420 430 0 1 {name=l91 lab=TAIL}
C {devices/lab_pin.sym} 420 400 0 1 {name=l92 lab=VSS}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 600 400 0 0 {name=MDP4 L=5 W=30 nf=2 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 620 370 0 1 {name=l93 lab=TAIL}
C {devices/lab_pin.sym} 580 400 0 0 {name=l94 lab=VSS}
C {devices/lab_pin.sym} 620 430 0 1 {name=l95 lab=TAIL}
C {devices/lab_pin.sym} 620 400 0 1 {name=l96 lab=VSS}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 0 -600 0 0 {name=MDM1 L=17 W=21 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 20 -570 0 1 {name=l97 lab=N1}
C {devices/lab_pin.sym} -20 -600 0 0 {name=l98 lab=VDD}
C {devices/lab_pin.sym} 20 -630 0 1 {name=l99 lab=N1}
C {devices/lab_pin.sym} 20 -600 0 1 {name=l100 lab=VDD}
T {mirror dummies: the drain-side end finger of each mirror unit, off; the source-side one is all VDD and not listed} 50 -640 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 200 -600 0 0 {name=MDM2 L=17 W=21 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 220 -570 0 1 {name=l101 lab=N1}
C {devices/lab_pin.sym} 180 -600 0 0 {name=l102 lab=VDD}
C {devices/lab_pin.sym} 220 -630 0 1 {name=l103 lab=N1}
C {devices/lab_pin.sym} 220 -600 0 1 {name=l104 lab=VDD}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 400 -600 0 0 {name=MDM3 L=17 W=21 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 420 -570 0 1 {name=l105 lab=N2}
C {devices/lab_pin.sym} 380 -600 0 0 {name=l106 lab=VDD}
C {devices/lab_pin.sym} 420 -630 0 1 {name=l107 lab=N2}
C {devices/lab_pin.sym} 420 -600 0 1 {name=l108 lab=VDD}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 600 -600 0 0 {name=MDM4 L=17 W=21 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 620 -570 0 1 {name=l109 lab=N2}
C {devices/lab_pin.sym} 580 -600 0 0 {name=l110 lab=VDD}
C {devices/lab_pin.sym} 620 -630 0 1 {name=l111 lab=N2}
C {devices/lab_pin.sym} 620 -600 0 1 {name=l112 lab=VDD}
