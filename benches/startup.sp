Eistrim start-up: a 10 us supply ramp, then a start from all-zero state on a 10 ns supply edge
* Untrimmed mid code 15. Each run prints the time from the start of the supply edge until VREF
* stays within 0.1 % of its final value, VREF's final error against 0.8 or 1.0 V, and the current
* the start-up injector still carries at the end (DR-5: under 1 nA once started).
.include ../spice/eistrim.spice
.csparam rng_v = {rng}
.param tedge=10u

vsupply supply 0 pwl(0 0 {tedge} {vdd})
rsupply supply vdd 1

* pins rise with the supply, through 1 kohm
vrng rng_drive 0 pwl(0 0 {tedge} {rng*vdd})
rrng rng_drive rng 1k
vtrim4 t4 0 dc 0
vtrim3 t3 0 pwl(0 0 {tedge} {vdd})
rtrim4 t4 trim4 1k
rtrim3 t3 trim3 1k
rtrim2 t3 trim2 1k
rtrim1 t3 trim1 1k
rtrim0 t3 trim0 1k

* the ADC reference input as a resistive load: 100 uA at VREF's level and none at 0 V (an ideal
* 100 uA sink pulled the 20 pF to -0.56 V before the follower woke, which no real load can do)
cload vref 0 20p
rload vref 0 {(0.8 + 0.2*rng)/100u}

xdut vdd 0 rng trim4 trim3 trim2 trim1 trim0 vref eistrim

.control
set num_threads=1
let level = 0.8 + 0.2 * rng_v
let runs = 0
while runs < 2
  if runs = 0
    echo "run: 10 us supply ramp"
  else
    echo "run: all-zero state, 10 ns supply edge"
    alterparam tedge = 10n
    reset
  end
  * steps of at most 1 us after the edges: the same settling time to 0.3 us as 50 ns steps, 8 x faster
  save vdd vref @r.xdut.xcore.xstart.xrinj.rhead[i]
  if runs = 0
    tran 50n 1m 0 1u
    wrdata startup_ramp.txt v(vdd) v(vref)
  else
    tran 50n 1m 0 1u uic
  end
  let vfinal = v(vref)[length(v(vref)) - 1]
  let err = abs(v(vref) / vfinal - 1)
  let final_err_pct = (vfinal / level - 1) * 100
  let inj_ua = abs(@r.xdut.xcore.xstart.xrinj.rhead[i])[length(v(vref)) - 1] * 1e6
  print final_err_pct inj_ua
  * A failed meas keeps the value of an earlier run, so the settling time is preset in this run's
  * own plot to a value that the check refuses, and must leave 100 us of the run settled.
  let m_settle = -1
  meas tran m_settle when err = 1e-3 cross = last
  * Off its level, the run keeps its final error for startup_level to judge and gives no settling
  * time, so that startup_settle has no figure from this run and fails.
  if abs(final_err_pct) >= 5
    echo "VREF ends at $&vfinal V, not near $&level V: no settling time"
  else
    if m_settle <= 0 | m_settle > 900u
      echo "error: VREF did not settle within the run (last crossing of 0.1 % at $&m_settle s)"
    else
      let settle_us = m_settle * 1e6
      print settle_us
    end
  end
  let runs = runs + 1
end
.endc
.end
