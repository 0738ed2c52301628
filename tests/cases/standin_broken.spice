* Stand-in beside an instance of a subcircuit that nobody defines, so ngspice stops with an error
.param standin_error=-0.013 standin_tc1=0 standin_tc2=0
.param standin_w4=16 standin_w3=8 standin_w2=4 standin_w1=2 standin_w0=1
.include standin_body.spice
xmissing stray 0 nokit_cell
