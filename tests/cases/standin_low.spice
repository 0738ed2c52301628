* Stand-in 1.3 % low, 20 ppm/C: code 21 at RNG 0
.param standin_error=-0.013 standin_tc1=20e-6 standin_tc2=0
.param standin_w4=16 standin_w3=8 standin_w2=4 standin_w1=2 standin_w0=1
.include standin_body.spice
