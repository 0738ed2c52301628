Eistrim start-up from a slow supply ramp, with an offset source at the error amplifier's input
* {ramp} is the supply's rise time and {vos} a series source between the selected tap and the
* error amplifier's non-inverting input, both given by the run (--at ramp=1m,vos=0). Untrimmed mid
* code 15. The run prints how late VREF settles to 0.1 % of its final value after the ramp's end
* (zero when it settled on the ramp), its final error against 0.8 or 1.0 V, and the injector's
* last current.
.include ../spice/eistrim.spice
.csparam rng_v = {rng}
.csparam ramp_s = {ramp}

vsupply supply 0 pwl(0 0 {ramp} {vdd})
rsupply supply vdd 1

* pins rise with the supply, through 1 kohm
vrng rng_drive 0 pwl(0 0 {ramp} {rng*vdd})
rrng rng_drive rng 1k
vtrim4 t4 0 dc 0
vtrim3 t3 0 pwl(0 0 {ramp} {vdd})
rtrim4 t4 trim4 1k
rtrim3 t3 trim3 1k
rtrim2 t3 trim2 1k
rtrim1 t3 trim1 1k
rtrim0 t3 trim0 1k

* the ADC reference input as a resistive load: 100 uA at VREF's level and none at 0 V (an ideal
* 100 uA sink pulled the 20 pF to -0.56 V before the follower woke, which no real load can do)
cload vref 0 20p
rload vref 0 {(0.8 + 0.2*rng)/100u}

* the core loop closed through the offset source; the follower's loop closed at the cell
xdut vdd 0 rng trim4 trim3 trim2 trim1 trim0 vref vref vtop vtop ina eainp eistrim_open
voffset eainp ina dc {vos}

.control
set num_threads=1
let level = 0.8 + 0.2 * rng_v
let tstop = ramp_s + 1m
save vref @r.xdut.xstart.xrinj.rhead[i]
* steps of at most a thousandth of the ramp, and at most 1 us on a fast one as in the start-up bench
let tmax = ramp_s / 1000
if tmax < 1u
  let tmax = 1u
end
tran 50n $&tstop 0 $&tmax
let vfinal = v(vref)[length(v(vref)) - 1]
let err = abs(v(vref) / vfinal - 1)
let final_err_pct = (vfinal / level - 1) * 100
let inj_ua = abs(@r.xdut.xstart.xrinj.rhead[i])[length(v(vref)) - 1] * 1e6
print final_err_pct inj_ua
* preset against a failed meas keeping an old value
let m_settle = -1
meas tran m_settle when err = 1e-3 cross = last
if abs(final_err_pct) >= 5
  echo "error: VREF ends at $&vfinal V, not near $&level V; no settling time"
else
  if m_settle <= 0 | m_settle > tstop - 100u
    echo "error: VREF did not settle within the run (last crossing of 0.1 % at $&m_settle s)"
  else
    let late_us = (m_settle - ramp_s) * 1e6
    if late_us < 0
      let late_us = 0
    end
    print late_us
  end
end
.endc
.end
