# Yosys: trim_dec onto sky130_fd_sc_hd, typical Liberty
yosys -import

set liberty $::env(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib/sky130_fd_sc_hd__tt_025C_1v80.lib
set out build/trim_dec

read_slang rtl/trim_dec.sv --top trim_dec
read_liberty -lib $liberty
synth -flatten -top trim_dec
opt_clean -purge

# cells the kit's flow keeps out of synthesis
abc -liberty $liberty -dont_use sky130_fd_sc_hd__probe_* -dont_use sky130_fd_sc_hd__lpflow_*
opt_clean -purge
setundef -zero
hilomap -singleton -hicell sky130_fd_sc_hd__conb_1 HI -locell sky130_fd_sc_hd__conb_1 LO
opt_clean -purge

check -assert
stat -liberty $liberty
file mkdir $out
write_verilog -noattr -noexpr -nohex -nodec $out/trim_dec.v
