* Resistor with a seeded mismatch draw, fed 1 mA: out is 1 V off the draw
.option seed=7
.param drawn={1k*(1+agauss(0,0.1,1))}
i1 0 out dc 1m
r1 out 0 {drawn}
v2 spare 0 dc 0
r2 spare 0 1k
.end
