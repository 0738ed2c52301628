* three resistor terms in the form of the kit's continuous parameter files, and one other
.param sw_sky130_fd_pr__res_high_po_rs = {325.0+corner_factor*45.0} + process_mc_factor*MC_PR_SWITCH*GAUSS(0,0.035,1)
.param sw_poly_head_res = {1.0+corner_factor*0.125} + process_mc_factor*MC_PR_SWITCH*GAUSS(0,0.025,1)
.param sw_rnw = {1700.0+corner_factor*460.0} + process_mc_factor*MC_PR_SWITCH*GAUSS(0,0.0375,1)
.param sw_rp1 = {48.2+corner_factor*7.4} + process_mc_factor*MC_PR_SWITCH*GAUSS(0,0.025,1)
