# Synthesis of rakto_ctrl

yosys -import

if {[info exists ::env(PDK_ROOT)]} {
    set pdk_root $::env(PDK_ROOT)
} else {
    set pdk_root /opt/pdk
}
set liberty $pdk_root/sky130A/libs.ref/sky130_fd_sc_hd/lib/sky130_fd_sc_hd__tt_025C_1v80.lib

# Read and elaborate
puts "synth_ctrl: reading rtl/rakto_ctrl.sv"
read_slang rtl/rakto_ctrl.sv --top rakto_ctrl
hierarchy -check -top rakto_ctrl

# Map to generic cells
synth -top rakto_ctrl -flatten

# Map flops and gates to the kit
# Keep to cells whose SPICE is in the kit, so the low-power and probe cells are left out.
puts "synth_ctrl: mapping to sky130_fd_sc_hd"
dfflibmap -liberty $liberty -dont_use *lpflow* -dont_use *probe*
abc -liberty $liberty -dont_use *lpflow* -dont_use *probe*
hilomap -singleton -hicell sky130_fd_sc_hd__conb_1 HI -locell sky130_fd_sc_hd__conb_1 LO
splitnets
opt_clean -purge

# Write netlists
file mkdir build/logic
tee -o build/logic/rakto_ctrl.stat stat -liberty $liberty
write_json build/logic/rakto_ctrl.json
write_verilog -noattr build/logic/rakto_ctrl.v
puts "synth_ctrl: wrote build/logic/rakto_ctrl.json and build/logic/rakto_ctrl.v"
