Eistrim trim switch: on resistance at the top tap, in place in the whole circuit
* Code 31 selects TA31, the tap of the graded res_high_po string nearest VTOP (the highest tap
* voltage, where the lvt nfet of the transmission gate has the least overdrive; DR-6). A 1 Hz
* current into INA can leave only through the selected switch (INA feeds the error amplifier's
* gate and 31 off switches), so Ron = (v(INA) - v(TA31)) / i with the core loop closed.
* The leakage summed at INA flows through the on switch too: its DC error at the error
* amplifier's input is leak x Ron.
.include ../spice/eistrim.spice
* RNG moves only the divider under VTOP, not the core: held at 0 (0.8 V)
.param rng=0
.csparam rng_v = {rng}

* supply through 1 ohm
vsupply supply 0 dc {vdd}
rsupply supply vdd 1

* static pins through 1 kohm: RNG and code 31 (11111)
vrng rng_drive 0 dc {rng*vdd}
rrng rng_drive rng 1k
vtrim t1x 0 dc {vdd}
rtrim4 t1x trim4 1k
rtrim3 t1x trim3 1k
rtrim2 t1x trim2 1k
rtrim1 t1x trim1 1k
rtrim0 t1x trim0 1k

* ADC reference load
cload vref 0 20p
iload vref 0 dc 100u

* the part as in use (FB on VREF, EAOUT on VTOP, INA on the amplifier's input), INA brought out
xdut vdd 0 rng trim4 trim3 trim2 trim1 trim0 vref vref vtop vtop ina ina eistrim_open
.nodeset v(vtop)=1.12 v(xdut.x3)=1.12 v(xdut.xvi.en)={vdd} v(xdut.xvi.g)={vdd-0.9} v(xdut.vsel)={0.8+0.2*rng} v(xdut.vfilt)={0.8+0.2*rng} v(vref)={0.8+0.2*rng}
* both amplifiers' N1 (and D1, D2) reach ground only through channels off at an all-zero start, where Newton fails
.nodeset v(xdut.xea.n1)={vdd-0.75} v(xdut.xea.d1)=0.6 v(xdut.xea.d2)=0.6 v(xdut.xfol.n1)={vdd-0.7}

* test current into INA, 1 A of ac only: no DC change
itest 0 ina dc 0 ac 1

.control
set num_threads=1
op
* untrimmed level at code 31: +0.244 % a code above the mid value (codes 15 and 16)
let level = (0.8 + 0.2 * rng_v) * (1 + 0.00244 * (31 - 15.5))
let vref_op = v(vref)
let lvl_err = abs(vref_op / level - 1)
set level_ok = 0
if lvl_err < 0.05
  set level_ok = 1
end
let vtap_top = v(xdut.ta31)
let sel_on = v(xdut.sel31)
echo "operating point: VREF $&vref_op V, TA31 $&vtap_top V, SEL31 $&sel_on V"

* leakage at INA (the junctions of all 64 switch devices there, the off channels): it leaves
* through the on switch alone, so that switch's channel current is its sum
let ion = @m.xdut.xmux.xmn31.msky130_fd_pr__nfet_01v8_lvt[id] + @m.xdut.xmux.xmp31.msky130_fd_pr__pfet_01v8_lvt[id]
let leak_pa = abs(ion) * 1e12
* each analysis makes a new plot: keep this one's name
set opplot = $curplot

ac lin 1 1 1
* 1 A injected: the drop is Ron in ohms
let ron = real(v(ina) - v(xdut.ta31))
let ron_kohm = ron / 1k
let leak_pa = {$opplot}.leak_pa
let leak_uv = leak_pa * 1e-12 * ron * 1e6
if $level_ok = 1
  print ron_kohm
  print leak_pa leak_uv
else
  echo "error: VREF is off its level at the operating point; no figure"
end
.endc
.end
