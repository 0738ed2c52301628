* Current into a capacitor: no DC solution, ngspice falls back to a transient op
i1 0 top dc 1m
c1 top 0 1p
.end
