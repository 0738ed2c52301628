Eistrim start-up margin: the core held by the injector alone, with the error amplifier's output open
* EAOUT is tied to VDD, so the output device carries nothing and only the start-up injector lifts
* VTOP until the bias copy releases it. There the taps must differ in the start-up direction
* (INP above INN) by much more than the ea's offset (3 sigma ~1 mV), or an offset of the wrong sign
* could hold the reference off.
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

xdut vdd 0 rng trim4 trim3 trim2 trim1 trim0 vref vref vdd vtop ina ina eistrim_open

.control
set num_threads=1
save vtop ina xdut.tb @r.xdut.xstart.xrinj.rhead[i]
op
let dv_mv = (v(ina) - v(xdut.tb)) * 1000
let inj_ua = abs(@r.xdut.xstart.xrinj.rhead[i]) * 1e6
let vtop_v = v(vtop)
print dv_mv
echo "held state: VTOP $&vtop_v V, injector $&inj_ua uA"
.endc
.end
