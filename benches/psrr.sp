Eistrim supply rejection at 10 kHz, whole circuit, trim code 15
* Ripple on the supply source (1 ohm), read at VREF and at the core's top VTOP (DR-1). As in use,
* a pin tied high sits on the rippled supply and one tied low on ground, each through 1 kohm.
.include ../spice/eistrim.spice
.param iload=100u
.csparam rng_v = {rng}

* supply through 1 ohm, the ripple on its source
vsupply supply 0 dc {vdd} ac 1
rsupply supply vdd 1

* static pins through 1 kohm: code 15 (01111), and RNG high or low
rtrim4 0 trim4 1k
rtrim3 vdd trim3 1k
rtrim2 vdd trim2 1k
rtrim1 vdd trim1 1k
rtrim0 vdd trim0 1k
* RNG: 1 kohm to VDD (rng = 1) or to ground (rng = 0); 1 Tohm stands for the tie not made
rrnghi vdd rng {rng*1k + (1 - rng)*1e12}
rrnglo rng 0 {(1 - rng)*1k + rng*1e12}

* ADC reference load: 20 pF and 0 or 100 uA (100 uA unless the run sets it)
cload vref 0 20p
iload vref 0 dc {iload}

xdut vdd 0 rng trim4 trim3 trim2 trim1 trim0 vref eistrim
* start Newton near the working point: from zero it can end in a false state (VREF 0.24 V at
* RNG = 1 was seen); the level check below still judges the point it reaches
.nodeset v(xdut.vtop)=1.12 v(xdut.xcore.x3)=1.12 v(xdut.xcore.xvi.en)={vdd} v(xdut.xcore.xvi.g)={vdd-0.9} v(xdut.xcore.vsel)={0.8+0.2*rng} v(xdut.xcore.vfilt)={0.8+0.2*rng} v(vref)={0.8+0.2*rng}
* both amplifiers' N1 (and D1, D2) reach ground only through channels off at an all-zero start, where Newton fails
.nodeset v(xdut.xcore.xea.n1)={vdd-0.75} v(xdut.xcore.xea.d1)=0.6 v(xdut.xcore.xea.d2)=0.6 v(xdut.xcore.xfol.n1)={vdd-0.7}

.control
set num_threads=1
save vdd vref xdut.vtop rng trim3
op
let level = 0.8 + 0.2 * rng_v
let vref_op = v(vref)
let lvl_err = abs(vref_op / level - 1)
set level_ok = 0
if lvl_err < 0.05
  set level_ok = 1
end
let rng_pin = v(rng)
let trim3_pin = v(trim3)
echo "operating point: VREF $&vref_op V, RNG $&rng_pin V, TRIM3 $&trim3_pin V"
ac dec 20 100 1meg
wrdata psrr_ac.txt vdb(vdd) vdb(vref) vdb(xdut.vtop)
meas ac m_vdd find vdb(vdd) at=10k
meas ac m_vref find vdb(vref) at=10k
meas ac m_vtop find vdb(xdut.vtop) at=10k
let psrr_db = m_vdd - m_vref
let vtop_psrr_db = m_vdd - m_vtop
if $level_ok = 1
  print psrr_db vtop_psrr_db
else
  echo "error: VREF is off its level at the operating point; no figure"
end
.endc
.end
