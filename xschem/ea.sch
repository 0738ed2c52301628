v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Error amplifier: lvt pair in weak inversion, lvt mirror, lvt output device into VTOP.
Compensated by gate capacitance from N1 to VDD, so supply ripple does not reach VTOP through a Miller path.} -160 -460 0 0 0.3 0.3 {}
C {devices/iopin.sym} -140 -360 0 0 {name=p1 lab=INP}
C {devices/iopin.sym} -140 -340 0 0 {name=p2 lab=INN}
C {devices/iopin.sym} -140 -320 0 0 {name=p3 lab=OUT}
C {devices/iopin.sym} -140 -300 0 0 {name=p4 lab=VDD}
C {devices/iopin.sym} -140 -280 0 0 {name=p5 lab=VSS}
C {devices/iopin.sym} -140 -260 0 0 {name=p6 lab=NB}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 0 -200 0 0 {name=M4 L=17 W=42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 20 -230 0 1 {name=l1 lab=VDD}
C {devices/lab_pin.sym} -20 -200 0 0 {name=l2 lab=N2}
C {devices/lab_pin.sym} 20 -170 0 1 {name=l3 lab=N1}
C {devices/lab_pin.sym} 20 -200 0 1 {name=l4 lab=VDD}
T {mirror 714 um2: its Vth sigma (10.9 mV um, 0.41 mV) is cut by gm_p/gm_n ~ 0.4; not larger, since its gate capacitance sets a pole near the crossover (1000 um2 left 7 deg of margin, 490 um2 gave 0.36 mV of offset sigma)} 50 -240 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 400 -200 0 0 {name=M3 L=17 W=42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 420 -230 0 1 {name=l5 lab=VDD}
C {devices/lab_pin.sym} 380 -200 0 0 {name=l6 lab=N2}
C {devices/lab_pin.sym} 420 -170 0 1 {name=l7 lab=N2}
C {devices/lab_pin.sym} 420 -200 0 1 {name=l8 lab=VDD}
T {diode on the INN side, so N1 falls as INP rises} 450 -240 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 0 0 0 0 {name=M1 L=15 W=60 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 20 -30 0 1 {name=l9 lab=N1}
C {devices/lab_pin.sym} -20 0 0 0 {name=l10 lab=INP}
C {devices/lab_pin.sym} 20 30 0 1 {name=l11 lab=TAIL}
C {devices/lab_pin.sym} 20 0 0 1 {name=l12 lab=VSS}
T {pair 900 um2 each: 0.26 mV offset sigma; weak inversion at 2 uA} 50 -40 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 400 0 0 0 {name=M2 L=15 W=60 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 420 -30 0 1 {name=l13 lab=N2}
C {devices/lab_pin.sym} 380 0 0 0 {name=l14 lab=INN}
C {devices/lab_pin.sym} 420 30 0 1 {name=l15 lab=TAIL}
C {devices/lab_pin.sym} 420 0 0 1 {name=l16 lab=VSS}
T {lvt: CM down to 0.55 V at fast, 125 C} 450 -40 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 200 0 0 {name=M5A L=4 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 170 0 1 {name=l17 lab=TAIL}
C {devices/lab_pin.sym} -20 200 0 0 {name=l18 lab=NB}
C {devices/lab_pin.sym} 20 230 0 1 {name=l19 lab=VSS}
C {devices/lab_pin.sym} 20 200 0 1 {name=l20 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 400 200 0 0 {name=M5B L=4 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 420 170 0 1 {name=l21 lab=TAIL}
C {devices/lab_pin.sym} 380 200 0 0 {name=l22 lab=NB}
C {devices/lab_pin.sym} 420 230 0 1 {name=l23 lab=VSS}
C {devices/lab_pin.sym} 420 200 0 1 {name=l24 lab=VSS}
T {tail 2 x the bias unit, 4 uA} 450 160 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 800 -200 0 0 {name=M6 L=2 W=40 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 820 -230 0 1 {name=l25 lab=VDD}
C {devices/lab_pin.sym} 780 -200 0 0 {name=l26 lab=N1}
C {devices/lab_pin.sym} 820 -170 0 1 {name=l27 lab=OUT}
C {devices/lab_pin.sym} 820 -200 0 1 {name=l28 lab=VDD}
T {output ~17 uA into the core, divider and bias; lvt keeps VSD low at 1.7 V; L = 2 for rds, so VDD reaches VTOP only weakly} 850 -240 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 800 0 0 0 {name=MC1 L=20 W=60 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 820 -30 0 1 {name=l29 lab=VDD}
C {devices/lab_pin.sym} 780 0 0 0 {name=l30 lab=N1}
C {devices/lab_pin.sym} 820 30 0 1 {name=l31 lab=VDD}
C {devices/lab_pin.sym} 820 0 0 1 {name=l32 lab=VDD}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1000 0 0 0 {name=MC2 L=20 W=60 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 1020 -30 0 1 {name=l33 lab=VDD}
C {devices/lab_pin.sym} 980 0 0 0 {name=l34 lab=N1}
C {devices/lab_pin.sym} 1020 30 0 1 {name=l35 lab=VDD}
C {devices/lab_pin.sym} 1020 0 0 1 {name=l36 lab=VDD}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 800 200 0 0 {name=MC3 L=20 W=60 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 820 170 0 1 {name=l37 lab=VDD}
C {devices/lab_pin.sym} 780 200 0 0 {name=l38 lab=N1}
C {devices/lab_pin.sym} 820 230 0 1 {name=l39 lab=VDD}
C {devices/lab_pin.sym} 820 200 0 1 {name=l40 lab=VDD}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1000 200 0 0 {name=MC4 L=20 W=60 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 1020 170 0 1 {name=l41 lab=VDD}
C {devices/lab_pin.sym} 980 200 0 0 {name=l42 lab=N1}
C {devices/lab_pin.sym} 1020 230 0 1 {name=l43 lab=VDD}
C {devices/lab_pin.sym} 1020 200 0 1 {name=l44 lab=VDD}
T {~39 pF of lvt gate from N1 to VDD, inverted since VSG(N1) follows M6 at 0.5 to 0.8 V: the dominant pole, crossover ~100 kHz, well under the mirror pole} 1050 -40 0 0 0.2 0.2 {}
C {devices/capa.sym} 1200 -200 0 0 {name=Cw1 m=1 value=100f footprint=1206 device="wire estimate"}
C {devices/lab_pin.sym} 1200 -230 0 1 {name=l45 lab=OUT}
C {devices/lab_pin.sym} 1200 -170 0 1 {name=l46 lab=VSS}
T {wire estimate: OUT runs across the core to both branches} 1230 -210 0 0 0.2 0.2 {}
