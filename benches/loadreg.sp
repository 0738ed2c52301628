Eistrim load regulation, VREF at 0 and at 100 uA of load, whole circuit, trim code 15
.include ../spice/eistrim.spice
.csparam rng_v = {rng}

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
iload vref 0 dc 0

xdut vdd 0 rng trim4 trim3 trim2 trim1 trim0 vref eistrim
* start Newton near the working point: from zero it can end in a false state (VREF 0.24 V at
* RNG = 1 was seen); the level check below still judges the point it reaches
.nodeset v(xdut.vtop)=1.12 v(xdut.xcore.x3)=1.12 v(xdut.xcore.xvi.en)={vdd} v(xdut.xcore.xvi.g)={vdd-0.9} v(xdut.xcore.vsel)={0.8+0.2*rng} v(xdut.xcore.vfilt)={0.8+0.2*rng} v(vref)={0.8+0.2*rng}
* both amplifiers' N1 (and D1, D2) reach ground only through channels off at an all-zero start, where Newton fails
.nodeset v(xdut.xcore.xea.n1)={vdd-0.75} v(xdut.xcore.xea.d1)=0.6 v(xdut.xcore.xea.d2)=0.6 v(xdut.xcore.xfol.n1)={vdd-0.7}

.control
set num_threads=1
save vref
op
let v_unloaded = v(vref)
alter iload dc = 100u
op
let v_loaded = v(vref)
let level = 0.8 + 0.2 * rng_v
let v_unloaded = op1.v_unloaded
let dv_mv = abs(v_loaded - v_unloaded) * 1000
if abs(v_unloaded / level - 1) < 0.05 & abs(v_loaded / level - 1) < 0.05
  print dv_mv
else
  echo "error: VREF is $&v_unloaded V unloaded and $&v_loaded V loaded, off its level; no figure"
end
.endc
.end
