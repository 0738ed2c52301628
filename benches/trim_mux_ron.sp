trim_mux: Ron at the top tap and OUT error from off-switch leakage, decoder as transistors
.include ../build/trim_dec/trim_dec.spice
.include ../build/xschem/trim_mux.spice

* level: bottom of the tap string, b4..b0: trim code
.param level=0.75 b4=0 b3=0 b2=0 b1=0 b0=0
.param rbottom=13k rtop=90k rstring={32*53}
.param vhigh={level + 5u*(rbottom + rstring + rtop)}

* supply
vsupply supply 0 {vdd}
rsupply supply vdd 2
vground vss 0 0

* trim pins, static, through 1 kohm
vtrim4 t4 0 {b4*vdd}
vtrim3 t3 0 {b3*vdd}
vtrim2 t2 0 {b2*vdd}
vtrim1 t1 0 {b1*vdd}
vtrim0 t0 0 {b0*vdd}
rtrim4 t4 trim4 1k
rtrim3 t3 trim3 1k
rtrim2 t2 trim2 1k
rtrim1 t1 trim1 1k
rtrim0 t0 trim0 1k

xdecoder vdd vss trim4 trim3 trim2 trim1 trim0
+ sel0 sel1 sel2 sel3 sel4 sel5 sel6 sel7 sel8 sel9 sel10 sel11 sel12 sel13 sel14 sel15
+ sel16 sel17 sel18 sel19 sel20 sel21 sel22 sel23 sel24 sel25 sel26 sel27 sel28 sel29 sel30 sel31
+ trim_dec

xmux vdd vss
+ sel0 sel1 sel2 sel3 sel4 sel5 sel6 sel7 sel8 sel9 sel10 sel11 sel12 sel13 sel14 sel15
+ sel16 sel17 sel18 sel19 sel20 sel21 sel22 sel23 sel24 sel25 sel26 sel27 sel28 sel29 sel30 sel31
+ ta0 ta1 ta2 ta3 ta4 ta5 ta6 ta7 ta8 ta9 ta10 ta11 ta12 ta13 ta14 ta15
+ ta16 ta17 ta18 ta19 ta20 ta21 ta22 ta23 ta24 ta25 ta26 ta27 ta28 ta29 ta30 ta31 out
+ trim_mux

* tap source like the core's R4A: 5 uA, about 13 kohm Thevenin
vlevel lev 0 {level}
vhigh high 0 {vhigh}
xrbottom lev ta0 vss sky130_fd_pr__res_high_po W=1 L=38.8 mult=1 m=1
xrtop ta31 high vss sky130_fd_pr__res_high_po W=1 L=276 mult=1 m=1
xr0 ta1 ta0 sky130_fd_pr__res_generic_po W=1 L=1.1 m=1
xr1 ta2 ta1 sky130_fd_pr__res_generic_po W=1 L=1.1 m=1
xr2 ta3 ta2 sky130_fd_pr__res_generic_po W=1 L=1.1 m=1
xr3 ta4 ta3 sky130_fd_pr__res_generic_po W=1 L=1.1 m=1
xr4 ta5 ta4 sky130_fd_pr__res_generic_po W=1 L=1.1 m=1
xr5 ta6 ta5 sky130_fd_pr__res_generic_po W=1 L=1.1 m=1
xr6 ta7 ta6 sky130_fd_pr__res_generic_po W=1 L=1.1 m=1
xr7 ta8 ta7 sky130_fd_pr__res_generic_po W=1 L=1.1 m=1
xr8 ta9 ta8 sky130_fd_pr__res_generic_po W=1 L=1.1 m=1
xr9 ta10 ta9 sky130_fd_pr__res_generic_po W=1 L=1.1 m=1
xr10 ta11 ta10 sky130_fd_pr__res_generic_po W=1 L=1.1 m=1
xr11 ta12 ta11 sky130_fd_pr__res_generic_po W=1 L=1.1 m=1
xr12 ta13 ta12 sky130_fd_pr__res_generic_po W=1 L=1.1 m=1
xr13 ta14 ta13 sky130_fd_pr__res_generic_po W=1 L=1.1 m=1
xr14 ta15 ta14 sky130_fd_pr__res_generic_po W=1 L=1.1 m=1
xr15 ta16 ta15 sky130_fd_pr__res_generic_po W=1 L=1.1 m=1
xr16 ta17 ta16 sky130_fd_pr__res_generic_po W=1 L=1.1 m=1
xr17 ta18 ta17 sky130_fd_pr__res_generic_po W=1 L=1.1 m=1
xr18 ta19 ta18 sky130_fd_pr__res_generic_po W=1 L=1.1 m=1
xr19 ta20 ta19 sky130_fd_pr__res_generic_po W=1 L=1.1 m=1
xr20 ta21 ta20 sky130_fd_pr__res_generic_po W=1 L=1.1 m=1
xr21 ta22 ta21 sky130_fd_pr__res_generic_po W=1 L=1.1 m=1
xr22 ta23 ta22 sky130_fd_pr__res_generic_po W=1 L=1.1 m=1
xr23 ta24 ta23 sky130_fd_pr__res_generic_po W=1 L=1.1 m=1
xr24 ta25 ta24 sky130_fd_pr__res_generic_po W=1 L=1.1 m=1
xr25 ta26 ta25 sky130_fd_pr__res_generic_po W=1 L=1.1 m=1
xr26 ta27 ta26 sky130_fd_pr__res_generic_po W=1 L=1.1 m=1
xr27 ta28 ta27 sky130_fd_pr__res_generic_po W=1 L=1.1 m=1
xr28 ta29 ta28 sky130_fd_pr__res_generic_po W=1 L=1.1 m=1
xr29 ta30 ta29 sky130_fd_pr__res_generic_po W=1 L=1.1 m=1
xr30 ta31 ta30 sky130_fd_pr__res_generic_po W=1 L=1.1 m=1

* next stage: the error amplifier's INP device, 900 um2, with a 2.5 uA tail
xload vdd out tail vss sky130_fd_pr__nfet_01v8_lvt L=20 W=45 nf=1 ad=13.05 as=13.05 pd=90.58 ps=90.58
+ nrd=0.0064 nrs=0.0064 sa=0 sb=0 sd=0 mult=1 m=1
itail tail vss 2.5u

* Ron test current, zero except in its sweep
itest vss out 0

.control
set num_threads=1
option reltol=1e-6 vntol=1e-12 abstol=1e-16 gmin=1e-15

* Ron: code 31, the top tap moved to 0.93 V
alterparam level=0.855
alterparam b4=1
alterparam b3=1
alterparam b2=1
alterparam b1=1
alterparam b0=1
reset
dc itest -20n 20n 40n
let drop = (v(out) - v(ta31))
let ron_kohm = (drop[1] - drop[0]) / 40n / 1k
let vtap_top = v(ta31)[0]
print vtap_top
print ron_kohm

* leakage: code 31 and code 0, every other tap on one side
alterparam level=0.75
reset
op
let leak31_uv = (v(out) - v(ta31)) * 1e6
let sel_on = v(sel31)
print sel_on
print leak31_uv
* each op makes a new plot: keep this one's name for the comparison below
set p31 = $curplot

alterparam b4=0
alterparam b3=0
alterparam b2=0
alterparam b1=0
alterparam b0=0
reset
op
let leak0_uv = (v(out) - v(ta0)) * 1e6
let sel_on = v(sel0)
print sel_on
print leak0_uv

let leak_uv = abs(leak0_uv)
let leak_top = abs({$p31}.leak31_uv)
if leak_top > leak_uv
  let leak_uv = leak_top
end
print leak_uv
.endc
.end
