# DESIGN, CONSTRAINTS AND PARASITICS
read_liberty $::env(DESIGN_LIBERTY)
read_verilog $::env(DESIGN_NETLIST)
link_design ldo_trim
read_sdc $::env(DESIGN_SDC)
set_propagated_clock [all_clocks]
read_spef $::env(DESIGN_SPEF)
