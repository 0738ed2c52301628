* Divider whose upper resistor has tc1 = 2e-3: out = 1 / (2 + 2e-3 (T - 27)), deck at 125 C
.temp 125
v1 in 0 dc 1
r1 in out 1k tc1=2e-3
r2 out 0 1k
.end
