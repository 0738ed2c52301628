* Kit devices whose operating point moves with temperature: pnp, res_high_po and nfet_01v8_lvt
v1 supply 0 dc 1.8
xr1 supply emitter 0 sky130_fd_pr__res_high_po_0p35 l=20
xq1 0 0 emitter sky130_fd_pr__pnp_05v5_W3p40L3p40
v2 gate 0 dc 0.5
rd supply drain 100k
xm1 drain gate 0 0 sky130_fd_pr__nfet_01v8_lvt w=2 l=1
