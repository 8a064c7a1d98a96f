# sicring_ctrl routed timing, power and area

set results $::env(FLOW_RESULTS)
set reports $::env(FLOW_CHECKS)
set lib_dir $::env(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib

# Load the corners and the routed block
define_corners slow fast typical
read_liberty -corner slow $lib_dir/sky130_fd_sc_hd__ss_100C_1v60.lib
read_liberty -corner fast $lib_dir/sky130_fd_sc_hd__ff_n40C_1v95.lib
read_liberty -corner typical $lib_dir/sky130_fd_sc_hd__tt_025C_1v80.lib
read_db $results/6_final.odb
read_sdc $results/6_final.sdc
read_spef $results/6_final.spef
set_propagated_clock [all_clocks]

# Report setup at slow and hold at fast
puts "reporting setup at the slow corner"
report_checks -path_delay max -scenes slow -group_path_count 5 -fields {slew capacitance} > $reports/setup_slow.rpt
puts "reporting hold at the fast corner"
report_checks -path_delay min -scenes fast -group_path_count 5 -fields {slew capacitance} > $reports/hold_fast.rpt

# Report power at the typical corner and the cell area
report_power -scene typical > $reports/power.rpt
report_design_area

# Write the powered netlist for LVS. Decap, tap and fill cells stay in, as Netgen's setup for
# the kit ignores tap and fill cells but matches decaps.
write_verilog -include_pwr_gnd $reports/lvs_source.v
