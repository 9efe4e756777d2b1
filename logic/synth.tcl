# Ducaro control synthesis
yosys -import

set liberty $::env(LOGIC_LIBERTY)
set latch_map $::env(FLOW_HOME)/platforms/ihp-sg13g2/cells_latch.v

# Read the kit's cells and the RTL
read_liberty -lib $liberty
read_slang $::env(LOGIC_RTL) --top ducaro_ctrl
hierarchy -check -top ducaro_ctrl

# Map to the kit's cells
# The clock gates are instantiated, so abc may not use them elsewhere, and
# the platform's own list of cells not to use is kept.
synth -top ducaro_ctrl -flatten
techmap -map $latch_map
dfflibmap -liberty $liberty -dont_use sg13g2_dfrbp_2 -dont_use sg13g2_sdf*
abc -liberty $liberty -dont_use sg13g2_lgcp_1 -dont_use sg13g2_slgcp_1 -dont_use sg13g2_sighold
opt_clean
hilomap -hicell sg13g2_tiehi L_HI -locell sg13g2_tielo L_LO
check -assert -noinit
stat -liberty $liberty
write_verilog -noattr $::env(LOGIC_NETLIST)
