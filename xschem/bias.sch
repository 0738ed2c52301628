v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Bias from VTOP through res_high_po into an NMOS diode. It has no loop of its own, so the
error amplifier gets its tail as soon as the injector lifts VTOP. NB_FOL is a separate diode,
so the follower's kickback does not reach the error amplifier's tail.} -160 -460 0 0 0.3 0.3 {}
C {devices/iopin.sym} -140 -360 0 0 {name=p1 lab=VDD}
C {devices/iopin.sym} -140 -340 0 0 {name=p2 lab=VSS}
C {devices/iopin.sym} -140 -320 0 0 {name=p3 lab=VTOP}
C {devices/iopin.sym} -140 -300 0 0 {name=p4 lab=NB_EA}
C {devices/iopin.sym} -140 -280 0 0 {name=p5 lab=NB_FOL}
C {sky130_fd_pr/res_high_po.sym} 0 -200 0 0 {name=RB W=0.35 L=273 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 0 -230 0 1 {name=l1 lab=VTOP}
C {devices/lab_pin.sym} 0 -170 0 1 {name=l2 lab=NB_EA}
C {devices/lab_pin.sym} -20 -200 0 0 {name=l3 lab=VSS}
T {~273 kohm: (VTOP 1.115 V - VGS 0.656 V) / 1.68 uA at tt, the unit current of the 4/4 diode at the V_t of the core with its curvature lever} 30 -220 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 0 0 0 {name=MD1 L=4 W=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 -30 0 1 {name=l4 lab=NB_EA}
C {devices/lab_pin.sym} -20 0 0 0 {name=l5 lab=NB_EA}
C {devices/lab_pin.sym} 20 30 0 1 {name=l6 lab=VSS}
C {devices/lab_pin.sym} 20 0 0 1 {name=l7 lab=VSS}
T {bias unit 4/4: L = 4 for mirror accuracy; W/L 1 keeps the copies' VDSAT near 156 mV at fs, 125 C, 1.7 V (2/4: 210 mV, the ea tail 44 mV short)} 50 -20 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 300 0 0 0 {name=MF1 L=4 W=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 320 -30 0 1 {name=l8 lab=PG}
C {devices/lab_pin.sym} 280 0 0 0 {name=l9 lab=NB_EA}
C {devices/lab_pin.sym} 320 30 0 1 {name=l10 lab=VSS}
C {devices/lab_pin.sym} 320 0 0 1 {name=l11 lab=VSS}
T {one unit into PG} 350 -20 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 300 -200 0 0 {name=MPD L=4 W=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 320 -230 0 1 {name=l12 lab=VDD}
C {devices/lab_pin.sym} 280 -200 0 0 {name=l13 lab=PG}
C {devices/lab_pin.sym} 320 -170 0 1 {name=l14 lab=PG}
C {devices/lab_pin.sym} 320 -200 0 1 {name=l15 lab=VDD}
T {lvt: VSG under 0.8 V at ss, -40 C} 350 -240 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 600 -200 0 0 {name=MPM L=4 W=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 620 -230 0 1 {name=l16 lab=VDD}
C {devices/lab_pin.sym} 580 -200 0 0 {name=l17 lab=PG}
C {devices/lab_pin.sym} 620 -170 0 1 {name=l18 lab=NB_FOL}
C {devices/lab_pin.sym} 620 -200 0 1 {name=l19 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 600 0 0 0 {name=MD2 L=4 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 620 -30 0 1 {name=l20 lab=NB_FOL}
C {devices/lab_pin.sym} 580 0 0 0 {name=l21 lab=NB_FOL}
C {devices/lab_pin.sym} 620 30 0 1 {name=l22 lab=VSS}
C {devices/lab_pin.sym} 620 0 0 1 {name=l23 lab=VSS}
T {follower's own bias unit} 650 -20 0 0 0.2 0.2 {}
C {devices/capa.sym} 600 350 0 0 {name=Cw4 m=1 value=5f footprint=1206 device="wire estimate"}
C {devices/lab_pin.sym} 600 320 0 1 {name=l30 lab=PG}
C {devices/lab_pin.sym} 600 380 0 1 {name=l31 lab=VSS}
T {wire estimate: PG between MF1 and the pfet mirror, ~50 um} 630 340 0 0 0.2 0.2 {}
T {wire estimates at ~0.1 fF/um of metal2; NB_EA, NB_FOL and VTOP run between blocks, so theirs are in the top (spice/eistrim.spice)} 0 420 0 0 0.2 0.2 {}
