# sicring_ctrl LVS

set out $::env(FLOW_CHECKS)
set cells $::env(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice
set setup $::env(PDK_ROOT)/sky130A/libs.tech/netgen/sky130A_setup.tcl

# Read the layout and the flow's netlist over the kit's cells
set layout [readnet spice $out/lvs_layout.spice]
set source [readnet spice $cells]
readnet verilog $out/lvs_source_renamed.v $source

lvs "$layout sicring_ctrl" "$source sicring_ctrl" $setup $out/lvs.rpt
