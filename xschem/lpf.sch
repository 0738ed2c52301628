v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Low-pass filter between the range divider and the follower: 1 Mohm of res_high_po and ~40 pF
of lvt gate, a pole near 4 kHz. It cuts VTOP ripple at 10 kHz by 8.6 dB and the error amplifier's
white noise; tau ~40 us settles to 0.1 % in ~280 us. OUT drives only the follower's gate.} -160 -560 0 0 0.3 0.3 {}
C {devices/iopin.sym} -140 -400 0 0 {name=p1 lab=IN}
C {devices/iopin.sym} -140 -380 0 0 {name=p2 lab=OUT}
C {devices/iopin.sym} -140 -360 0 0 {name=p3 lab=VSS}
T {ten equal 100 kohm units, W 0.5 L 152.5: 528 ohm head + 99.5 kohm body each; the string's noise is kT/C, 10 uVrms into 40 pF} 0 -300 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 0 -200 0 0 {name=RF1 W=0.5 L=152.5 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 0 -230 0 1 {name=l1 lab=IN}
C {devices/lab_pin.sym} 0 -170 0 1 {name=l2 lab=F1}
C {devices/lab_pin.sym} -20 -200 0 0 {name=l3 lab=VSS}
C {sky130_fd_pr/res_high_po.sym} 100 -200 0 0 {name=RF2 W=0.5 L=152.5 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 100 -230 0 1 {name=l4 lab=F1}
C {devices/lab_pin.sym} 100 -170 0 1 {name=l5 lab=F2}
C {devices/lab_pin.sym} 80 -200 0 0 {name=l6 lab=VSS}
C {sky130_fd_pr/res_high_po.sym} 200 -200 0 0 {name=RF3 W=0.5 L=152.5 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 200 -230 0 1 {name=l7 lab=F2}
C {devices/lab_pin.sym} 200 -170 0 1 {name=l8 lab=F3}
C {devices/lab_pin.sym} 180 -200 0 0 {name=l9 lab=VSS}
C {sky130_fd_pr/res_high_po.sym} 300 -200 0 0 {name=RF4 W=0.5 L=152.5 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 300 -230 0 1 {name=l10 lab=F3}
C {devices/lab_pin.sym} 300 -170 0 1 {name=l11 lab=F4}
C {devices/lab_pin.sym} 280 -200 0 0 {name=l12 lab=VSS}
C {sky130_fd_pr/res_high_po.sym} 400 -200 0 0 {name=RF5 W=0.5 L=152.5 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 400 -230 0 1 {name=l13 lab=F4}
C {devices/lab_pin.sym} 400 -170 0 1 {name=l14 lab=F5}
C {devices/lab_pin.sym} 380 -200 0 0 {name=l15 lab=VSS}
C {sky130_fd_pr/res_high_po.sym} 500 -200 0 0 {name=RF6 W=0.5 L=152.5 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 500 -230 0 1 {name=l16 lab=F5}
C {devices/lab_pin.sym} 500 -170 0 1 {name=l17 lab=F6}
C {devices/lab_pin.sym} 480 -200 0 0 {name=l18 lab=VSS}
C {sky130_fd_pr/res_high_po.sym} 600 -200 0 0 {name=RF7 W=0.5 L=152.5 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 600 -230 0 1 {name=l19 lab=F6}
C {devices/lab_pin.sym} 600 -170 0 1 {name=l20 lab=F7}
C {devices/lab_pin.sym} 580 -200 0 0 {name=l21 lab=VSS}
C {sky130_fd_pr/res_high_po.sym} 700 -200 0 0 {name=RF8 W=0.5 L=152.5 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 700 -230 0 1 {name=l22 lab=F7}
C {devices/lab_pin.sym} 700 -170 0 1 {name=l23 lab=F8}
C {devices/lab_pin.sym} 680 -200 0 0 {name=l24 lab=VSS}
C {sky130_fd_pr/res_high_po.sym} 800 -200 0 0 {name=RF9 W=0.5 L=152.5 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 800 -230 0 1 {name=l25 lab=F8}
C {devices/lab_pin.sym} 800 -170 0 1 {name=l26 lab=F9}
C {devices/lab_pin.sym} 780 -200 0 0 {name=l27 lab=VSS}
C {sky130_fd_pr/res_high_po.sym} 900 -200 0 0 {name=RF10 W=0.5 L=152.5 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 900 -230 0 1 {name=l28 lab=F9}
C {devices/lab_pin.sym} 900 -170 0 1 {name=l29 lab=OUT}
C {devices/lab_pin.sym} 880 -200 0 0 {name=l30 lab=VSS}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1100 0 0 0 {name=MC1 L=20 W=240 nf=12 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 1120 -30 0 1 {name=l31 lab=VSS}
C {devices/lab_pin.sym} 1080 0 0 0 {name=l32 lab=OUT}
C {devices/lab_pin.sym} 1120 30 0 1 {name=l33 lab=VSS}
C {devices/lab_pin.sym} 1120 0 0 1 {name=l34 lab=VSS}
T {MOS capacitor, 4800 um2 of lvt gate (~8.3 fF/um2 inverted): ~40 pF. lvt stays inverted at 0.8 V gate even at ss, -40 C (VTH ~0.55 V); source, drain and body on VSS} 1170 -40 0 0 0.2 0.2 {}
