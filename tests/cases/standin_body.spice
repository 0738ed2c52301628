* Stand-in for the eistrim top cell, ideal sources and one resistor, VREF known by calculation:
* VREF = level(RNG) (1 + standin_error) (1 + (u - 15.5) 0.25 %) R(T) / R(27 C),
* u the weighted sum of the trim bits, R(T) = 10 k (1 + standin_tc1 dT + standin_tc2 dT^2).
.subckt eistrim VDD VSS RNG TRIM4 TRIM3 TRIM2 TRIM1 TRIM0 VREF
bunits units VSS v = standin_w4*u(v(trim4,vss)-v(vdd,vss)/2) + standin_w3*u(v(trim3,vss)-v(vdd,vss)/2)
+ + standin_w2*u(v(trim2,vss)-v(vdd,vss)/2) + standin_w1*u(v(trim1,vss)-v(vdd,vss)/2)
+ + standin_w0*u(v(trim0,vss)-v(vdd,vss)/2)
bdrive VSS sense i = (0.8 + 0.2*u(v(rng,vss)-v(vdd,vss)/2)) * (1 + standin_error)
+ * (1 + (v(units,vss) - 15.5)*0.0025) / 10k
rtemp sense VSS 10k tc1=standin_tc1 tc2=standin_tc2
ebuffer VREF VSS sense VSS 1
.ends eistrim
