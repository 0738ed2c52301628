Eistrim supply current from a settled transient, load excluded, trim code 15
* The supply ramps in 10 us and the start-up settles by about 300 us (startup, slow), so the current
* is the mean over 600 to 700 us, less the 100 uA load, once VREF and the current are shown settled.
.include ../spice/eistrim.spice
.csparam rng_v = {rng}
.csparam vdd_v = {vdd}

vsupply supply 0 pwl(0 0 10u {vdd})
rsupply supply vdd 1

* pins rise with the supply, through 1 kohm
vrng rng_drive 0 pwl(0 0 10u {rng*vdd})
rrng rng_drive rng 1k
vtrim4 t4 0 dc 0
vtrim3 t3 0 pwl(0 0 10u {vdd})
rtrim4 t4 trim4 1k
rtrim3 t3 trim3 1k
rtrim2 t3 trim2 1k
rtrim1 t3 trim1 1k
rtrim0 t3 trim0 1k

cload vref 0 20p
iload vref 0 dc 100u

xdut vdd 0 rng trim4 trim3 trim2 trim1 trim0 vref eistrim

.control
set num_threads=1
save vref vsupply#branch
* steps of at most 1 us after the ramp, as in the start-up bench
tran 50n 700u 0 1u
* a failed meas keeps an old value: each is preset to a value that the checks below refuse
let m_isupply = 1
let m_ifirst = 1
let m_isecond = -1
let m_vearly = -1
let m_vref = 1e3
meas tran m_isupply avg i(vsupply) from=600u to=700u
meas tran m_ifirst avg i(vsupply) from=600u to=650u
meas tran m_isecond avg i(vsupply) from=650u to=700u
meas tran m_vearly find v(vref) at=600u
meas tran m_vref find v(vref) at=700u
let level = 0.8 + 0.2 * rng_v
let idd_ua = (-m_isupply - 100u) * 1e6
let drift_pct = abs(m_isecond / m_ifirst - 1) * 100
let vref_drift_pct = abs(m_vearly / m_vref - 1) * 100
if abs(m_vref / level - 1) >= 0.05
  echo "error: VREF is $&m_vref V at 700 us, not near $&level V; no figure"
else
  if vref_drift_pct >= 0.1 | drift_pct >= 1 | m_isupply >= 0
    echo "error: not settled, VREF moved $&vref_drift_pct % and the current $&drift_pct % over 600 to 700 us; no figure"
  else
    print idd_ua
  end
end
.endc
.end
