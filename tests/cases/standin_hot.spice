* Stand-in whose VREF leaves the 5 % window from 100 C up
.param standin_error=-0.013 standin_tc1=0 standin_tc2=1e-5
.param standin_w4=16 standin_w3=8 standin_w2=4 standin_w1=2 standin_w0=1
.include standin_body.spice
