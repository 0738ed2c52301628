v {xschem version=3.4.5 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -60 -360 60 -360 {}
L 4 -60 360 60 360 {}
L 4 -60 -360 -60 360 {}
L 4 60 -360 60 360 {}
B 5 77.5 -342.5 82.5 -337.5 {name=VDD dir=inout}
L 7 80 -340 60 -340 {}
T {VDD} 55 -344 0 1 0.2 0.2 {}
B 5 77.5 -322.5 82.5 -317.5 {name=VSS dir=inout}
L 7 80 -320 60 -320 {}
T {VSS} 55 -324 0 1 0.2 0.2 {}
B 5 -82.5 -342.5 -77.5 -337.5 {name=SEL0 dir=in}
L 7 -80 -340 -60 -340 {}
T {SEL0} -55 -344 0 0 0.2 0.2 {}
B 5 -82.5 -322.5 -77.5 -317.5 {name=SEL1 dir=in}
L 7 -80 -320 -60 -320 {}
T {SEL1} -55 -324 0 0 0.2 0.2 {}
B 5 -82.5 -302.5 -77.5 -297.5 {name=SEL2 dir=in}
L 7 -80 -300 -60 -300 {}
T {SEL2} -55 -304 0 0 0.2 0.2 {}
B 5 -82.5 -282.5 -77.5 -277.5 {name=SEL3 dir=in}
L 7 -80 -280 -60 -280 {}
T {SEL3} -55 -284 0 0 0.2 0.2 {}
B 5 -82.5 -262.5 -77.5 -257.5 {name=SEL4 dir=in}
L 7 -80 -260 -60 -260 {}
T {SEL4} -55 -264 0 0 0.2 0.2 {}
B 5 -82.5 -242.5 -77.5 -237.5 {name=SEL5 dir=in}
L 7 -80 -240 -60 -240 {}
T {SEL5} -55 -244 0 0 0.2 0.2 {}
B 5 -82.5 -222.5 -77.5 -217.5 {name=SEL6 dir=in}
L 7 -80 -220 -60 -220 {}
T {SEL6} -55 -224 0 0 0.2 0.2 {}
B 5 -82.5 -202.5 -77.5 -197.5 {name=SEL7 dir=in}
L 7 -80 -200 -60 -200 {}
T {SEL7} -55 -204 0 0 0.2 0.2 {}
B 5 -82.5 -182.5 -77.5 -177.5 {name=SEL8 dir=in}
L 7 -80 -180 -60 -180 {}
T {SEL8} -55 -184 0 0 0.2 0.2 {}
B 5 -82.5 -162.5 -77.5 -157.5 {name=SEL9 dir=in}
L 7 -80 -160 -60 -160 {}
T {SEL9} -55 -164 0 0 0.2 0.2 {}
B 5 -82.5 -142.5 -77.5 -137.5 {name=SEL10 dir=in}
L 7 -80 -140 -60 -140 {}
T {SEL10} -55 -144 0 0 0.2 0.2 {}
B 5 -82.5 -122.5 -77.5 -117.5 {name=SEL11 dir=in}
L 7 -80 -120 -60 -120 {}
T {SEL11} -55 -124 0 0 0.2 0.2 {}
B 5 -82.5 -102.5 -77.5 -97.5 {name=SEL12 dir=in}
L 7 -80 -100 -60 -100 {}
T {SEL12} -55 -104 0 0 0.2 0.2 {}
B 5 -82.5 -82.5 -77.5 -77.5 {name=SEL13 dir=in}
L 7 -80 -80 -60 -80 {}
T {SEL13} -55 -84 0 0 0.2 0.2 {}
B 5 -82.5 -62.5 -77.5 -57.5 {name=SEL14 dir=in}
L 7 -80 -60 -60 -60 {}
T {SEL14} -55 -64 0 0 0.2 0.2 {}
B 5 -82.5 -42.5 -77.5 -37.5 {name=SEL15 dir=in}
L 7 -80 -40 -60 -40 {}
T {SEL15} -55 -44 0 0 0.2 0.2 {}
B 5 -82.5 -22.5 -77.5 -17.5 {name=SEL16 dir=in}
L 7 -80 -20 -60 -20 {}
T {SEL16} -55 -24 0 0 0.2 0.2 {}
B 5 -82.5 -2.5 -77.5 2.5 {name=SEL17 dir=in}
L 7 -80 0 -60 0 {}
T {SEL17} -55 -4 0 0 0.2 0.2 {}
B 5 -82.5 17.5 -77.5 22.5 {name=SEL18 dir=in}
L 7 -80 20 -60 20 {}
T {SEL18} -55 16 0 0 0.2 0.2 {}
B 5 -82.5 37.5 -77.5 42.5 {name=SEL19 dir=in}
L 7 -80 40 -60 40 {}
T {SEL19} -55 36 0 0 0.2 0.2 {}
B 5 -82.5 57.5 -77.5 62.5 {name=SEL20 dir=in}
L 7 -80 60 -60 60 {}
T {SEL20} -55 56 0 0 0.2 0.2 {}
B 5 -82.5 77.5 -77.5 82.5 {name=SEL21 dir=in}
L 7 -80 80 -60 80 {}
T {SEL21} -55 76 0 0 0.2 0.2 {}
B 5 -82.5 97.5 -77.5 102.5 {name=SEL22 dir=in}
L 7 -80 100 -60 100 {}
T {SEL22} -55 96 0 0 0.2 0.2 {}
B 5 -82.5 117.5 -77.5 122.5 {name=SEL23 dir=in}
L 7 -80 120 -60 120 {}
T {SEL23} -55 116 0 0 0.2 0.2 {}
B 5 -82.5 137.5 -77.5 142.5 {name=SEL24 dir=in}
L 7 -80 140 -60 140 {}
T {SEL24} -55 136 0 0 0.2 0.2 {}
B 5 -82.5 157.5 -77.5 162.5 {name=SEL25 dir=in}
L 7 -80 160 -60 160 {}
T {SEL25} -55 156 0 0 0.2 0.2 {}
B 5 -82.5 177.5 -77.5 182.5 {name=SEL26 dir=in}
L 7 -80 180 -60 180 {}
T {SEL26} -55 176 0 0 0.2 0.2 {}
B 5 -82.5 197.5 -77.5 202.5 {name=SEL27 dir=in}
L 7 -80 200 -60 200 {}
T {SEL27} -55 196 0 0 0.2 0.2 {}
B 5 -82.5 217.5 -77.5 222.5 {name=SEL28 dir=in}
L 7 -80 220 -60 220 {}
T {SEL28} -55 216 0 0 0.2 0.2 {}
B 5 -82.5 237.5 -77.5 242.5 {name=SEL29 dir=in}
L 7 -80 240 -60 240 {}
T {SEL29} -55 236 0 0 0.2 0.2 {}
B 5 -82.5 257.5 -77.5 262.5 {name=SEL30 dir=in}
L 7 -80 260 -60 260 {}
T {SEL30} -55 256 0 0 0.2 0.2 {}
B 5 -82.5 277.5 -77.5 282.5 {name=SEL31 dir=in}
L 7 -80 280 -60 280 {}
T {SEL31} -55 276 0 0 0.2 0.2 {}
B 5 77.5 -302.5 82.5 -297.5 {name=TA0 dir=inout}
L 7 80 -300 60 -300 {}
T {TA0} 55 -304 0 1 0.2 0.2 {}
B 5 77.5 -282.5 82.5 -277.5 {name=TA1 dir=inout}
L 7 80 -280 60 -280 {}
T {TA1} 55 -284 0 1 0.2 0.2 {}
B 5 77.5 -262.5 82.5 -257.5 {name=TA2 dir=inout}
L 7 80 -260 60 -260 {}
T {TA2} 55 -264 0 1 0.2 0.2 {}
B 5 77.5 -242.5 82.5 -237.5 {name=TA3 dir=inout}
L 7 80 -240 60 -240 {}
T {TA3} 55 -244 0 1 0.2 0.2 {}
B 5 77.5 -222.5 82.5 -217.5 {name=TA4 dir=inout}
L 7 80 -220 60 -220 {}
T {TA4} 55 -224 0 1 0.2 0.2 {}
B 5 77.5 -202.5 82.5 -197.5 {name=TA5 dir=inout}
L 7 80 -200 60 -200 {}
T {TA5} 55 -204 0 1 0.2 0.2 {}
B 5 77.5 -182.5 82.5 -177.5 {name=TA6 dir=inout}
L 7 80 -180 60 -180 {}
T {TA6} 55 -184 0 1 0.2 0.2 {}
B 5 77.5 -162.5 82.5 -157.5 {name=TA7 dir=inout}
L 7 80 -160 60 -160 {}
T {TA7} 55 -164 0 1 0.2 0.2 {}
B 5 77.5 -142.5 82.5 -137.5 {name=TA8 dir=inout}
L 7 80 -140 60 -140 {}
T {TA8} 55 -144 0 1 0.2 0.2 {}
B 5 77.5 -122.5 82.5 -117.5 {name=TA9 dir=inout}
L 7 80 -120 60 -120 {}
T {TA9} 55 -124 0 1 0.2 0.2 {}
B 5 77.5 -102.5 82.5 -97.5 {name=TA10 dir=inout}
L 7 80 -100 60 -100 {}
T {TA10} 55 -104 0 1 0.2 0.2 {}
B 5 77.5 -82.5 82.5 -77.5 {name=TA11 dir=inout}
L 7 80 -80 60 -80 {}
T {TA11} 55 -84 0 1 0.2 0.2 {}
B 5 77.5 -62.5 82.5 -57.5 {name=TA12 dir=inout}
L 7 80 -60 60 -60 {}
T {TA12} 55 -64 0 1 0.2 0.2 {}
B 5 77.5 -42.5 82.5 -37.5 {name=TA13 dir=inout}
L 7 80 -40 60 -40 {}
T {TA13} 55 -44 0 1 0.2 0.2 {}
B 5 77.5 -22.5 82.5 -17.5 {name=TA14 dir=inout}
L 7 80 -20 60 -20 {}
T {TA14} 55 -24 0 1 0.2 0.2 {}
B 5 77.5 -2.5 82.5 2.5 {name=TA15 dir=inout}
L 7 80 0 60 0 {}
T {TA15} 55 -4 0 1 0.2 0.2 {}
B 5 77.5 17.5 82.5 22.5 {name=TA16 dir=inout}
L 7 80 20 60 20 {}
T {TA16} 55 16 0 1 0.2 0.2 {}
B 5 77.5 37.5 82.5 42.5 {name=TA17 dir=inout}
L 7 80 40 60 40 {}
T {TA17} 55 36 0 1 0.2 0.2 {}
B 5 77.5 57.5 82.5 62.5 {name=TA18 dir=inout}
L 7 80 60 60 60 {}
T {TA18} 55 56 0 1 0.2 0.2 {}
B 5 77.5 77.5 82.5 82.5 {name=TA19 dir=inout}
L 7 80 80 60 80 {}
T {TA19} 55 76 0 1 0.2 0.2 {}
B 5 77.5 97.5 82.5 102.5 {name=TA20 dir=inout}
L 7 80 100 60 100 {}
T {TA20} 55 96 0 1 0.2 0.2 {}
B 5 77.5 117.5 82.5 122.5 {name=TA21 dir=inout}
L 7 80 120 60 120 {}
T {TA21} 55 116 0 1 0.2 0.2 {}
B 5 77.5 137.5 82.5 142.5 {name=TA22 dir=inout}
L 7 80 140 60 140 {}
T {TA22} 55 136 0 1 0.2 0.2 {}
B 5 77.5 157.5 82.5 162.5 {name=TA23 dir=inout}
L 7 80 160 60 160 {}
T {TA23} 55 156 0 1 0.2 0.2 {}
B 5 77.5 177.5 82.5 182.5 {name=TA24 dir=inout}
L 7 80 180 60 180 {}
T {TA24} 55 176 0 1 0.2 0.2 {}
B 5 77.5 197.5 82.5 202.5 {name=TA25 dir=inout}
L 7 80 200 60 200 {}
T {TA25} 55 196 0 1 0.2 0.2 {}
B 5 77.5 217.5 82.5 222.5 {name=TA26 dir=inout}
L 7 80 220 60 220 {}
T {TA26} 55 216 0 1 0.2 0.2 {}
B 5 77.5 237.5 82.5 242.5 {name=TA27 dir=inout}
L 7 80 240 60 240 {}
T {TA27} 55 236 0 1 0.2 0.2 {}
B 5 77.5 257.5 82.5 262.5 {name=TA28 dir=inout}
L 7 80 260 60 260 {}
T {TA28} 55 256 0 1 0.2 0.2 {}
B 5 77.5 277.5 82.5 282.5 {name=TA29 dir=inout}
L 7 80 280 60 280 {}
T {TA29} 55 276 0 1 0.2 0.2 {}
B 5 77.5 297.5 82.5 302.5 {name=TA30 dir=inout}
L 7 80 300 60 300 {}
T {TA30} 55 296 0 1 0.2 0.2 {}
B 5 77.5 317.5 82.5 322.5 {name=TA31 dir=inout}
L 7 80 320 60 320 {}
T {TA31} 55 316 0 1 0.2 0.2 {}
B 5 77.5 337.5 82.5 342.5 {name=OUT dir=out}
L 7 80 340 60 340 {}
T {OUT} 55 336 0 1 0.2 0.2 {}
T {@symname} 0 -380 0 0 0.25 0.25 {hcenter=true}
T {@name} 0 365 0 0 0.2 0.2 {hcenter=true}
T {generated by scripts/xschem_symbol.py from the schematic's pins (make symbols)} -60 390 0 0 0.1 0.1 {}
