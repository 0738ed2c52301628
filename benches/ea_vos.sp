Eistrim error amplifier input offset in the closed core loop, whole circuit, trim code 15
* The loop balances the ea, so its input offset (pair and mirror mismatch, and the small systematic
* part) is the difference of its inputs: INP on the selected A-side tap, INN on TB.
.include ../spice/eistrim.spice
.param rng=0

vsupply supply 0 dc {vdd}
rsupply supply vdd 1

vrng rng_drive 0 dc {rng*vdd}
rrng rng_drive rng 1k
vtrim4 t4 0 dc 0
vtrim3 t3 0 dc {vdd}
vtrim2 t2 0 dc {vdd}
vtrim1 t1 0 dc {vdd}
vtrim0 t0 0 dc {vdd}
rtrim4 t4 trim4 1k
rtrim3 t3 trim3 1k
rtrim2 t2 trim2 1k
rtrim1 t1 trim1 1k
rtrim0 t0 trim0 1k

cload vref 0 20p
iload vref 0 dc 100u

xdut vdd 0 rng trim4 trim3 trim2 trim1 trim0 vref eistrim
* start Newton near the working point: from zero it can end in a false state (VREF 0.24 V at
* RNG = 1 was seen); the level check below still judges the point it reaches
.nodeset v(xdut.vtop)=1.12 v(xdut.xcore.x3)=1.12 v(xdut.xcore.xvi.en)={vdd} v(xdut.xcore.xvi.g)={vdd-0.9} v(xdut.xcore.vsel)={0.8+0.2*rng} v(xdut.xcore.vfilt)={0.8+0.2*rng} v(vref)={0.8+0.2*rng}
* both amplifiers' N1 (and D1, D2) reach ground only through channels off at an all-zero start, where Newton fails
.nodeset v(xdut.xcore.xea.n1)={vdd-0.75} v(xdut.xcore.xea.d1)=0.6 v(xdut.xcore.xea.d2)=0.6 v(xdut.xcore.xfol.n1)={vdd-0.7}

.control
set num_threads=1
op
let vref_op = v(vref)
let vos_mv = (v(xdut.ina) - v(xdut.xcore.tb)) * 1000
if abs(vref_op / 0.8 - 1) < 0.05
  print vos_mv
else
  echo "error: VREF at the operating point is $&vref_op V, not near 0.8 V; no figure"
end
.endc
.end
