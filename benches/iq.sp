Eistrim supply current from a settled transient, load excluded, trim code 15
* The supply ramps in 10 us; the current is the mean over 250 to 300 us, less the 100 uA load.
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
tran 50n 300u
meas tran m_isupply avg i(vsupply) from=250u to=300u
meas tran m_vref find v(vref) at=300u
let level = 0.8 + 0.2 * rng_v
let idd_ua = (-m_isupply - 100u) * 1e6
if abs(m_vref / level - 1) < 0.05
  print idd_ua
else
  echo "error: VREF is $&m_vref V at 300 us, not near $&level V; no figure"
end
.endc
.end
