v {xschem version=3.4.5 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -60 -70 60 -70 {}
L 4 -60 70 60 70 {}
L 4 -60 -70 -60 70 {}
L 4 60 -70 60 70 {}
B 5 77.5 -52.5 82.5 -47.5 {name=VDD dir=inout}
L 7 80 -50 60 -50 {}
T {VDD} 55 -54 0 1 0.2 0.2 {}
B 5 77.5 -32.5 82.5 -27.5 {name=VSS dir=inout}
L 7 80 -30 60 -30 {}
T {VSS} 55 -34 0 1 0.2 0.2 {}
B 5 77.5 -12.5 82.5 -7.5 {name=INP dir=inout}
L 7 80 -10 60 -10 {}
T {INP} 55 -14 0 1 0.2 0.2 {}
B 5 77.5 7.5 82.5 12.5 {name=INN dir=inout}
L 7 80 10 60 10 {}
T {INN} 55 6 0 1 0.2 0.2 {}
B 5 77.5 27.5 82.5 32.5 {name=OUT dir=inout}
L 7 80 30 60 30 {}
T {OUT} 55 26 0 1 0.2 0.2 {}
B 5 77.5 47.5 82.5 52.5 {name=NB dir=inout}
L 7 80 50 60 50 {}
T {NB} 55 46 0 1 0.2 0.2 {}
T {@symname} 0 -90 0 0 0.25 0.25 {hcenter=true}
T {@name} 0 75 0 0 0.2 0.2 {hcenter=true}
