Eistrim follower loop by Tian's method, broken between VREF and the follower's inverting input
* The loop is cut with a 0 V source (no DC change): VREF is the driving side with its 20 pF and
* {iload}, FB the follower's input gate. T = (Tv Ti - 1) / (Tv + Ti + 2).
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
iload vref 0 dc {iload}

* the core loop closed (EAOUT on VTOP); the follower's loop cut between vref and fb
xdut vdd 0 rng trim4 trim3 trim2 trim1 trim0 vref fb vtop vtop ina ina eistrim_open
* start Newton near the working point: from zero it can end in a false state (VREF 0.24 V at
* RNG = 1 was seen); the level check below still judges the point it reaches
.nodeset v(vtop)=1.12 v(xdut.x3)=1.12 v(xdut.xvi.en)={vdd} v(xdut.xvi.g)={vdd-0.9} v(xdut.vsel)={0.8+0.2*rng} v(xdut.vfilt)={0.8+0.2*rng} v(vref)={0.8+0.2*rng} v(fb)={0.8+0.2*rng}
* both amplifiers' N1 (and D1, D2) reach ground only through channels off at an all-zero start, where Newton fails
.nodeset v(xdut.xea.n1)={vdd-0.75} v(xdut.xea.d1)=0.6 v(xdut.xea.d2)=0.6 v(xdut.xfol.n1)={vdd-0.7}
vinj fb vref dc 0 ac 1
iinj 0 vref dc 0 ac 0

.control
set num_threads=1
op
let level = 0.8 + 0.2 * rng_v
let vref_op = v(vref)
let lvl_err = abs(vref_op / level - 1)
set level_ok = 0
if lvl_err < 0.05
  set level_ok = 1
end
echo "operating point: VREF $&vref_op V"
ac dec 20 1 1g
alter vinj ac = 0
alter iinj ac = 1
ac dec 20 1 1g
let tv = -ac1.v(vref) / ac1.v(fb)
let ti = (1 + ac2.i(vinj)) / (-ac2.i(vinj))
let t = (tv * ti - 1) / (tv + ti + 2)
let t_db = db(t)
let t_deg = 180 / pi * cph(t)
meas ac m_ugf when t_db = 0 fall = 1
meas ac m_phase find t_deg when t_db = 0 fall = 1
meas ac m_dc find t_db at = 1
let pm_deg = 180 + m_phase
let ugf_khz = m_ugf / 1000
if $level_ok = 1
  print pm_deg
  echo "loop gain at 1 Hz $&m_dc dB, crossover $&ugf_khz kHz"
else
  echo "error: VREF is off its level at the operating point; no figure"
end
.endc
.end
