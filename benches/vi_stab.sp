Eistrim vi: its own loop (S3 -> MN1 -> G -> MP1 -> X3) by Tian's method, cut between X3 and S3
* vi holds X3, the top of R3 in the core, at VTOP. MN1's gate takes X3 through its own sense wire
* (S3, Kelvin at R3's top), so the loop is cut at one wire with a 0 V source: X3 is the driving
* side (MP1's drain, R3, the nulling resistor RZ), S3 the gate. Run 1 injects voltage, run 2
* current into X3; T = (Tv Ti - 1) / (Tv + Ti + 2) with Tv = -v(X3)/v(S3), Ti = i_driver / i_load.
* The blocks around vi as in the top (spice/eistrim.spice), with VTOP held: the core with Q3, R_NL
* and R3, the trim switches, the bias (vi's tail on NB_EA) and the range divider (VH).
.param vtop_v=1.1155
.csparam vtop_c = {vtop_v}
.csparam vdd_c = {vdd}

vsupply supply 0 dc {vdd}
rsupply supply vdd 1

* VTOP held at V_t, the trimmed level of zero slope (scripts/rng_div.py), from a source through
* 10 ohm as the model's core bench has it (eistrim/model/decks.py): the core loop stays out
vtop_drive vtop_source 0 dc {vtop_v}
rtop vtop_source vtop 10

* the trim switches' selects as the decoder drives them, one-hot at code 15, each through 1 kohm
vsel_high sel_high 0 dc {vdd}
vsel_low sel_low 0 dc 0
rsel0 sel_low sel0 1k
rsel1 sel_low sel1 1k
rsel2 sel_low sel2 1k
rsel3 sel_low sel3 1k
rsel4 sel_low sel4 1k
rsel5 sel_low sel5 1k
rsel6 sel_low sel6 1k
rsel7 sel_low sel7 1k
rsel8 sel_low sel8 1k
rsel9 sel_low sel9 1k
rsel10 sel_low sel10 1k
rsel11 sel_low sel11 1k
rsel12 sel_low sel12 1k
rsel13 sel_low sel13 1k
rsel14 sel_low sel14 1k
rsel15 sel_high sel15 1k
rsel16 sel_low sel16 1k
rsel17 sel_low sel17 1k
rsel18 sel_low sel18 1k
rsel19 sel_low sel19 1k
rsel20 sel_low sel20 1k
rsel21 sel_low sel21 1k
rsel22 sel_low sel22 1k
rsel23 sel_low sel23 1k
rsel24 sel_low sel24 1k
rsel25 sel_low sel25 1k
rsel26 sel_low sel26 1k
rsel27 sel_low sel27 1k
rsel28 sel_low sel28 1k
rsel29 sel_low sel29 1k
rsel30 sel_low sel30 1k
rsel31 sel_low sel31 1k

* RNG through 1 kohm: it moves the divider's output tap only, not VH
vrng rng_drive 0 dc 0
rrng rng_drive rng 1k

xmux vdd 0 sel0 sel1 sel2 sel3 sel4 sel5 sel6 sel7 sel8 sel9 sel10 sel11 sel12 sel13 sel14 sel15
+ sel16 sel17 sel18 sel19 sel20 sel21 sel22 sel23 sel24 sel25 sel26 sel27 sel28 sel29 sel30
+ sel31 ta0 ta1 ta2 ta3 ta4 ta5 ta6 ta7 ta8 ta9 ta10 ta11 ta12 ta13 ta14 ta15 ta16 ta17 ta18
+ ta19 ta20 ta21 ta22 ta23 ta24 ta25 ta26 ta27 ta28 ta29 ta30 ta31 ina trim_mux
xptat vtop 0 ta0 ta1 ta2 ta3 ta4 ta5 ta6 ta7 ta8 ta9 ta10 ta11 ta12 ta13 ta14 ta15 ta16 ta17
+ ta18 ta19 ta20 ta21 ta22 ta23 ta24 ta25 ta26 ta27 ta28 ta29 ta30 ta31 tb a b e3 x3 ptat_core
xbias vdd 0 vtop nb_ea nb_fol bias
xdiv vtop 0 vdd rng vsel vh rng_div

xvi vdd 0 vtop nb_ea x3 s3 e3 a vh vi

* the top's wire estimates (spice/eistrim.spice, its Cw lines; tests/test_benches.py holds them
* equal); the error amplifier's inputs and tail, the start-up's copy and the follower's gates on
* INA, TB, NB_EA and NB_FOL are gates on nodes held at DC and outside vi's loop
cwvtop vtop 0 100f
cwina ina 0 30f
cwtb tb 0 40f
cwnb_ea nb_ea 0 45f
cwe3 e3 0 25f
cwx3 x3 0 25f
cws3 s3 0 25f
cwa a 0 25f
cwvh vh 0 45f
cwnb_fol nb_fol 0 75f

* start Newton near the working point: vi released (EN high), G where MP1 carries VTOP / R3
.nodeset v(x3)={vtop_v} v(s3)={vtop_v} v(xvi.en)={vdd} v(xvi.g)={vdd-0.9}
vinj s3 x3 dc 0 ac 1
iinj 0 x3 dc 0 ac 0

.control
set num_threads=1
op
* vi must be released and X3 on VTOP, or the loop measured is not the working one
let x3_err_mv = (v(x3) - v(vtop)) * 1000
let en_op = v(xvi.en)
set op_ok = 0
if (abs(x3_err_mv) < 25) & (en_op > 0.9 * vdd_c)
  set op_ok = 1
end
echo "operating point: X3 - VTOP $&x3_err_mv mV, EN $&en_op V"
ac dec 20 1 1g
alter vinj ac = 0
alter iinj ac = 1
ac dec 20 1 1g
let tv = -ac1.v(x3) / ac1.v(s3)
let ti = (1 + ac2.i(vinj)) / (-ac2.i(vinj))
let t = (tv * ti - 1) / (tv + ti + 2)
let t_db = db(t)
let t_deg = 180 / pi * cph(t)
* the loop gain for the datasheet's plot (scripts/plots.py vi_stab)
wrdata vi_loop.txt t_db t_deg
* a failed meas keeps an old value: each is preset to one the check below refuses
let m_ugf = -1
let m_phase = 1e3
let m_dc = -1e3
meas ac m_ugf when t_db = 0 fall = 1
meas ac m_phase find t_deg when t_db = 0 fall = 1
meas ac m_dc find t_db at = 1
let pm_deg = 180 + m_phase
let ugf_khz = m_ugf / 1000
set found = 0
if (m_ugf > 0) & (m_dc > 0)
  set found = $op_ok
end
if $found = 1
  print pm_deg
  print ugf_khz
  echo "loop gain at 1 Hz $&m_dc dB, crossover $&ugf_khz kHz"
else
  echo "error: vi is off its working point or the loop gain has no crossover; no figure"
end
.endc
.end
