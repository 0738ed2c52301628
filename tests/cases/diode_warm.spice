* Diode at 10 uA, deck at 27 C
.temp 27
i1 0 anode dc 10u
d1 anode 0 junction
.model junction d is=1e-15 xti=3 eg=1.11
.end
