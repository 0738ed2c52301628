v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Start-up: a resistor-limited injector from VDD into VTOP, on while the bias copy on SENSE is
below the pull-up current at X. The injector alone must lift VTOP, against the full load of the
core, divider and bias, until the taps differ by several mV at every corner; its most is below
the load at VTOP, so the error amplifier still regulates while it is on.} -160 -500 0 0 0.3 0.3 {}
C {devices/iopin.sym} -140 -360 0 0 {name=p1 lab=VDD}
C {devices/iopin.sym} -140 -340 0 0 {name=p2 lab=VSS}
C {devices/iopin.sym} -140 -320 0 0 {name=p3 lab=SENSE}
C {devices/iopin.sym} -140 -300 0 0 {name=p4 lab=INJ}
C {sky130_fd_pr/pfet_01v8.sym} 0 -200 0 0 {name=MPU L=20 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 -230 0 1 {name=l1 lab=VDD}
C {devices/lab_pin.sym} -20 -200 0 0 {name=l2 lab=VSS}
C {devices/lab_pin.sym} 20 -170 0 1 {name=l3 lab=X}
C {devices/lab_pin.sym} 20 -200 0 1 {name=l4 lab=VDD}
T {weak pull-up, a few 100 nA: the release threshold; the only current left after start} 50 -240 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 0 0 0 {name=MNS L=4 W=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 -30 0 1 {name=l5 lab=X}
C {devices/lab_pin.sym} -20 0 0 0 {name=l6 lab=SENSE}
C {devices/lab_pin.sym} 20 30 0 1 {name=l7 lab=VSS}
C {devices/lab_pin.sym} 20 0 0 1 {name=l8 lab=VSS}
T {bias copy, one unit, 4/4 as the bias diode} 50 -20 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 300 -200 0 0 {name=MPI L=1 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 320 -230 0 1 {name=l9 lab=VDD}
C {devices/lab_pin.sym} 280 -200 0 0 {name=l10 lab=X}
C {devices/lab_pin.sym} 320 -170 0 1 {name=l11 lab=XB}
C {devices/lab_pin.sym} 320 -200 0 1 {name=l12 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 300 0 0 0 {name=MNI L=1 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 320 -30 0 1 {name=l13 lab=XB}
C {devices/lab_pin.sym} 280 0 0 0 {name=l14 lab=X}
C {devices/lab_pin.sym} 320 30 0 1 {name=l15 lab=VSS}
C {devices/lab_pin.sym} 320 0 0 1 {name=l16 lab=VSS}
T {inverter, L = 1 to limit crossbar current while X moves slowly} 350 -20 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 600 -200 0 0 {name=MSW L=0.5 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 620 -230 0 1 {name=l17 lab=VDD}
C {devices/lab_pin.sym} 580 -200 0 0 {name=l18 lab=XB}
C {devices/lab_pin.sym} 620 -170 0 1 {name=l19 lab=NI}
C {devices/lab_pin.sym} 620 -200 0 1 {name=l20 lab=VDD}
T {standard Vth: off leakage well under 1 nA at 125 C with VSG = 0} 650 -240 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 600 0 0 0 {name=RINJ W=0.35 L=117 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 600 -30 0 1 {name=l21 lab=NI}
C {devices/lab_pin.sym} 600 30 0 1 {name=l22 lab=INJ}
C {devices/lab_pin.sym} 580 0 0 0 {name=l23 lab=VSS}
T {110 kohm: 7 uA at VTOP = 1 V, slow 1.7 V; under 9 uA at VTOP = 1.2 V, fast 1.98 V} 630 -20 0 0 0.2 0.2 {}
C {devices/capa.sym} 0 200 0 0 {name=Cw1 m=1 value=5f footprint=1206 device="wire estimate"}
C {devices/lab_pin.sym} 0 170 0 1 {name=l24 lab=X}
C {devices/lab_pin.sym} 0 230 0 1 {name=l25 lab=VSS}
T {wire estimate: X from MPU and MNS to the inverter, ~50 um} 30 190 0 0 0.2 0.2 {}
C {devices/capa.sym} 0 350 0 0 {name=Cw2 m=1 value=3f footprint=1206 device="wire estimate"}
C {devices/lab_pin.sym} 0 320 0 1 {name=l26 lab=XB}
C {devices/lab_pin.sym} 0 380 0 1 {name=l27 lab=VSS}
T {wire estimate: XB from the inverter to MSW, ~30 um} 30 340 0 0 0.2 0.2 {}
C {devices/capa.sym} 600 200 0 0 {name=Cw3 m=1 value=3f footprint=1206 device="wire estimate"}
C {devices/lab_pin.sym} 600 170 0 1 {name=l28 lab=NI}
C {devices/lab_pin.sym} 600 230 0 1 {name=l29 lab=VSS}
T {wire estimate: NI from MSW to RINJ, ~30 um} 630 190 0 0 0.2 0.2 {}
T {wire estimates at ~0.1 fF/um of metal2; SENSE (NB_EA) and INJ (VTOP) run between blocks, so theirs are in the top (spice/eistrim.spice)} 0 420 0 0 0.2 0.2 {}
