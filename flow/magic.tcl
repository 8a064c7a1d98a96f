# sicring_ctrl GDS check and extraction

set gds $::env(FLOW_GDS)
set out $::env(FLOW_CHECKS)

# Read the final GDS
gds read $gds
load sicring_ctrl
select top cell

# Run the kit's full DRC
drc euclidean on
drc style drc(full)
drc check
drc catchup
puts "magic_drc_total = [drc list count total]"
drc count total

# Extract for LVS
cd $out
extract do local
extract no capacitance
extract no coupling
extract all
ext2spice lvs
ext2spice -o $out/lvs_layout.spice
puts "magic_extract_done"
quit -noprompt
