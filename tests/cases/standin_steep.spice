* Stand-in 1.3 % low, 300 ppm/C: a search at the deck's .temp instead of 27 C picks another code
.param standin_error=-0.013 standin_tc1=300e-6 standin_tc2=0
.param standin_w4=16 standin_w3=8 standin_w2=4 standin_w1=2 standin_w0=1
.include standin_body.spice
