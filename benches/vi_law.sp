Eistrim vi: the temperature law of I3 with VTOP held flat, x3 = d ln I3 / d ln T over -40 to 125 C
* I3 is read in a 0 V source in series between vi's E3 and the core's E3 (Q3's emitter), and vi's
* own supply current in a 0 V source at its VDD pin. The fit is a straight line of ln I3 against
* ln T (kelvin) by least squares over 34 points, every 5 C from -40 to 125 C: its slope is x3.
* x3 sets the lever's T ln T weight; 0.02 of it is ~6 ppm/C of slope that the 27 C trim can't
* see (design review P5-8), so it must hold over corners and mismatch.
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

* vi with ammeters at E3 and VDD
vsense e3v e3 dc 0
vvi vdd vddvi dc 0
xvi vddvi 0 vtop nb_ea x3 x3 e3v a vh vi

* the top's wire estimates (spice/eistrim.spice, its Cw lines; tests/test_benches.py holds them
* equal); the error amplifier's inputs and tail, the start-up's copy and the follower's gates on
* INA, TB, NB_EA and NB_FOL draw no current
cwvtop vtop 0 100f
cwina ina 0 30f
cwtb tb 0 40f
cwnb_ea nb_ea 0 45f
cwe3 e3 0 25f
cwx3 x3 0 25f
cws3 x3 0 25f
cwa a 0 25f
cwvh vh 0 45f
cwnb_fol nb_fol 0 75f

.nodeset v(x3)={vtop_v} v(xvi.en)={vdd} v(xvi.g)={vdd-0.9}

.control
set num_threads=1
save vtop x3 xvi.en vsense#branch vvi#branch
dc temp -40 125 5
* every point with vi released and X3 on VTOP (read before the figure x3 takes the node's name)
let x3_err_mv = vecmax(abs(v(x3) - v(vtop))) * 1000
let en_low = vecmin(v(xvi.en))
let i3 = i(vsense)
let i_vi_max_ua = vecmax(i(vvi)) * 1e6
* vi's own supply current at 27 C, the figure (at a dc sweep's point, read by interpolation)
let i_vi_ua = -1
meas dc i_vi_27 find i(vvi) at = 27
let i_vi_ua = i_vi_27 * 1e6
let i3_ua = vecmax(i3) * 1e6
let i3_min_ua = vecmin(i3) * 1e6
let tk = "temp-sweep" + 273.15
let lx = ln(tk)
let ly = ln(i3)
let mx = mean(lx)
let my = mean(ly)
let slope = mean((lx - mx) * (ly - my)) / mean((lx - mx) * (lx - mx))
* the fit's worst residual, in % of I3: small if the law is a power of T
let fit_err_pct = vecmax(abs(ly - my - slope * (lx - mx))) * 100
let x3 = slope
echo "I3 $&i3_min_ua to $&i3_ua uA, vi draws $&i_vi_ua uA at 27 C and up to $&i_vi_max_ua uA, X3 off VTOP by $&x3_err_mv mV at most, fit residual $&fit_err_pct %"
if (x3_err_mv < 25) & (en_low > 0.9 * vdd_c) & (i3_min_ua > 1) & (i_vi_ua > 0)
  print x3
  print i_vi_ua
else
  echo "error: vi is not released or X3 is off VTOP at some temperature; no figure"
end
.endc
.end
