* Stand-in with unequal bit weights: steps of 0.9 to 1.4 units of 0.25 %
.param standin_error=-0.013 standin_tc1=0 standin_tc2=0
.param standin_w4=16.4 standin_w3=8 standin_w2=4.1 standin_w1=2 standin_w0=0.9
.include standin_body.spice
