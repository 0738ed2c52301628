Eistrim headroom of the error amplifier and the follower, code 15, 100 uA load
* Every MOS device under xea and xfol is found by the listing of all devices (an extracted cell
* renumbers them, so none is named here); eistrim/headroom.py reads the listing and prints the
* least VDS - VDSAT.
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
iload vref 0 dc 100u

xdut vdd 0 rng trim4 trim3 trim2 trim1 trim0 vref eistrim
* start Newton near the working point: from zero it can end in a false state (VREF 0.24 V at
* RNG = 1 was seen); the level check below still judges the point it reaches
.nodeset v(xdut.vtop)=1.12 v(xdut.xcore.x3)=1.12 v(xdut.xcore.xvi.en)={vdd} v(xdut.xcore.xvi.g)={vdd-0.9} v(xdut.xcore.vsel)={0.8+0.2*rng} v(xdut.xcore.vfilt)={0.8+0.2*rng} v(vref)={0.8+0.2*rng}
* both amplifiers' N1 (and D1, D2) reach ground only through channels off at an all-zero start, where Newton fails
.nodeset v(xdut.xcore.xea.n1)={vdd-0.75} v(xdut.xcore.xea.d1)=0.6 v(xdut.xcore.xea.d2)=0.6 v(xdut.xcore.xfol.n1)={vdd-0.7}

.control
set num_threads=1
set width=400
op
let vref_op = v(vref)
let level = 0.8 + 0.2 * rng_v
if abs(vref_op / level - 1) < 0.05
  echo "level: VREF $&vref_op V"
  show m : vds vdsat id > devices.txt
else
  echo "error: VREF at the operating point is $&vref_op V, not near $&level V; no figure"
end
.endc
.end
