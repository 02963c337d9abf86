# THURA control synthesis

yosys -import

set source  $::env(CONTROL_SOURCE)
set liberty $::env(CONTROL_LIBERTY)
set netlist $::env(CONTROL_NETLIST)

# Keep out the cells that the kit's flow never places
set dont_use {sg13g2_lgcp_1 sg13g2_sighold sg13g2_slgcp_1 sg13g2_dfrbp_2}
set dont_use_args {}
foreach cell $dont_use {
    lappend dont_use_args -dont_use $cell
}

# Read the cells as black boxes with their pin directions, then the design
puts "synth_control: reading $source"
read_liberty -lib $liberty
read_verilog -sv $source
hierarchy -check -top thura_control
synth -top thura_control -flatten

# Map latches, flops and logic to the standard cells
puts "synth_control: mapping on $liberty"
dfflibmap -liberty $liberty {*}$dont_use_args
abc -liberty $liberty {*}$dont_use_args
hilomap -hicell sg13g2_tiehi L_HI -locell sg13g2_tielo L_LO
opt_clean -purge

# Refuse anything left unmapped
check -assert -mapped
stat -liberty $liberty

puts "synth_control: writing $netlist"
write_verilog -noattr -noexpr -nohex -nodec $netlist
