v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Unity-gain follower into the ADC reference load (20 pF, 0 to 100 uA sourced). Two stages:
nfet_01v8_lvt pair with a pfet_01v8_lvt mirror, then a pfet_01v8_lvt common source with a class-A
NMOS sink. Miller capacitor with a nulling resistor from N1 to OUT. Supply ripple: above the
dominant pole the first stage must carry the Miller current, so the rejection at 10 kHz is about the
loop gain there (GBW / 10 kHz); the crossover sits near 2.7 MHz for 49 dB at 10 kHz.
INN is a pin of its own so that a bench can open the loop (Tian); the top ties it to OUT.} -160 -660 0 0 0.3 0.3 {}
C {devices/iopin.sym} -140 -400 0 0 {name=p1 lab=VDD}
C {devices/iopin.sym} -140 -380 0 0 {name=p2 lab=VSS}
C {devices/iopin.sym} -140 -360 0 0 {name=p3 lab=INP}
C {devices/iopin.sym} -140 -340 0 0 {name=p4 lab=INN}
C {devices/iopin.sym} -140 -320 0 0 {name=p5 lab=OUT}
C {devices/iopin.sym} -140 -300 0 0 {name=p6 lab=NB}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 0 -200 0 0 {name=M4 L=6 W=28.8 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 20 -230 0 1 {name=l1 lab=VDD}
C {devices/lab_pin.sym} -20 -200 0 0 {name=l2 lab=N2}
C {devices/lab_pin.sym} 20 -170 0 1 {name=l3 lab=N1}
C {devices/lab_pin.sym} 20 -200 0 1 {name=l4 lab=VDD}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 400 -200 0 0 {name=M3 L=6 W=28.8 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 420 -230 0 1 {name=l5 lab=VDD}
C {devices/lab_pin.sym} 380 -200 0 0 {name=l6 lab=N2}
C {devices/lab_pin.sym} 420 -170 0 1 {name=l7 lab=N2}
C {devices/lab_pin.sym} 420 -200 0 1 {name=l8 lab=VDD}
T {mirror, 2.5 uA each, W/L 4.8: L = 6 for rds, so the first stage's gain holds the load step at fast, 125 C (L = 4 gave 1.3 mV); 173 um2 for offset, its pole with ~1.8 pF of gate stays well above the crossover; lvt leaves the pair 0.3 V of VDS at ss, -40 C, 1.7 V, 1.0 V in} 450 -250 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 0 0 0 0 {name=M1 L=8 W=40 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 20 -30 0 1 {name=l9 lab=N1}
C {devices/lab_pin.sym} -20 0 0 0 {name=l10 lab=INP}
C {devices/lab_pin.sym} 20 30 0 1 {name=l11 lab=TAIL}
C {devices/lab_pin.sym} 20 0 0 1 {name=l12 lab=VSS}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 400 0 0 0 {name=M2 L=8 W=40 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 420 -30 0 1 {name=l13 lab=N2}
C {devices/lab_pin.sym} 380 0 0 0 {name=l14 lab=INN}
C {devices/lab_pin.sym} 420 30 0 1 {name=l15 lab=TAIL}
C {devices/lab_pin.sym} 420 0 0 1 {name=l16 lab=VSS}
T {pair, 2.5 uA each, weak inversion (gm/ID ~ 25): gm ~ 62 uS sets the crossover with CC (2.54 uA a side in the headroom bench's op at tt, commit 1137369); 320 um2 each for offset sigma under 0.5 mV; L = 8 for the first stage's gain (load step under 0.5 mV); lvt so the tail keeps 0.3 V at 0.8 V in} 450 -50 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 200 0 0 {name=M5A L=4 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 170 0 1 {name=l17 lab=TAIL}
C {devices/lab_pin.sym} -20 200 0 0 {name=l18 lab=NB}
C {devices/lab_pin.sym} 20 230 0 1 {name=l19 lab=VSS}
C {devices/lab_pin.sym} 20 200 0 1 {name=l20 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 200 200 0 0 {name=M5B L=4 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 220 170 0 1 {name=l21 lab=TAIL}
C {devices/lab_pin.sym} 180 200 0 0 {name=l22 lab=NB}
C {devices/lab_pin.sym} 220 230 0 1 {name=l23 lab=VSS}
C {devices/lab_pin.sym} 220 200 0 1 {name=l24 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 400 200 0 0 {name=M5C L=4 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 420 170 0 1 {name=l25 lab=TAIL}
C {devices/lab_pin.sym} 380 200 0 0 {name=l26 lab=NB}
C {devices/lab_pin.sym} 420 230 0 1 {name=l27 lab=VSS}
C {devices/lab_pin.sym} 420 200 0 1 {name=l28 lab=VSS}
T {tail: three copies of the follower's bias unit (W/L 2/4, NB_FOL), 5.1 uA (1.70 uA each in the headroom bench's op at tt, commit 1137369)} 450 160 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 800 -200 0 0 {name=M6 L=1 W=50 nf=1 mult=4 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 820 -230 0 1 {name=l29 lab=VDD}
C {devices/lab_pin.sym} 780 -200 0 0 {name=l30 lab=N1}
C {devices/lab_pin.sym} 820 -170 0 1 {name=l31 lab=OUT}
C {devices/lab_pin.sym} 820 -200 0 1 {name=l32 lab=VDD}
T {output, 4 x 50/1: 100 uA quiescent, 200 uA at full load; the width keeps it near weak inversion, so VSG moves little over the load step, and gm above 1 mS puts the output pole with 20 pF near 8 MHz; L = 1 for rds} 850 -250 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 800 0 0 0 {name=M7 L=4 W=100 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 820 -30 0 1 {name=l33 lab=OUT}
C {devices/lab_pin.sym} 780 0 0 0 {name=l34 lab=NB}
C {devices/lab_pin.sym} 820 30 0 1 {name=l35 lab=VSS}
C {devices/lab_pin.sym} 820 0 0 1 {name=l36 lab=VSS}
T {class-A sink, 50 bias units' width, 104 uA in the headroom bench's op at tt (commit 1137369): W 100 and the bias unit fall in different model bins, so it carries about 62 units' current; sets M6's current at no load; a full load only doubles it, so VSG(M6) moves less (62 uA gave 1.33 mV of load step at fast); VDS 0.8 V or more at OUT} 850 -20 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1100 -200 0 0 {name=CC model=cap_mim_m3_1 W=39 L=39 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 1100 -230 0 1 {name=l37 lab=N1}
C {devices/lab_pin.sym} 1100 -170 0 1 {name=l38 lab=NZ}
T {Miller capacitor, 39 x 39 um of MIM (~3.1 pF): crossover gm1 / (2 pi CC) ~ 2.7 MHz, PM ~68 deg at no load (tt)} 1130 -220 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 1100 0 0 0 {name=RZ W=1 L=25 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 1100 -30 0 1 {name=l39 lab=NZ}
C {devices/lab_pin.sym} 1100 30 0 1 {name=l40 lab=OUT}
C {devices/lab_pin.sym} 1080 0 0 0 {name=l41 lab=VSS}
T {nulling resistor ~8 kohm (about (1 + CL/CC)/gm6): its zero moves to the left half-plane near the output pole} 1130 -20 0 0 0.2 0.2 {}
C {devices/capa.sym} 1400 -200 0 0 {name=Cw1 m=1 value=100f footprint=1206 device="wire estimate"}
C {devices/lab_pin.sym} 1400 -230 0 1 {name=l42 lab=OUT}
C {devices/lab_pin.sym} 1400 -170 0 1 {name=l43 lab=VSS}
T {wire estimate: OUT leaves the macro toward the column ADCs} 1430 -210 0 0 0.2 0.2 {}
C {devices/capa.sym} 1400 0 0 0 {name=Cw2 m=1 value=20f footprint=1206 device="wire estimate"}
C {devices/lab_pin.sym} 1400 -30 0 1 {name=l44 lab=N1}
C {devices/lab_pin.sym} 1400 30 0 1 {name=l45 lab=VSS}
T {wire estimate: N1 from the first stage to M6 and CC} 1430 -10 0 0 0.2 0.2 {}
