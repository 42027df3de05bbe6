# DESIGN AT THE TYPICAL CORNER
read_liberty $::env(POWER_LIBERTY)
read_verilog $::env(POWER_NETLIST)
link_design ldo_trim

# CONSTRAINTS AND PARASITICS
read_sdc $::env(POWER_SDC)
set_propagated_clock [all_clocks]
read_spef $::env(POWER_SPEF)

# ACTIVITY AFTER THE SEARCH
# Once READY is high nothing but the clock moves, so every other input is held and the
# clock's activity comes from its definition in the SDC.
set_power_activity -input -activity 0
report_power -digits 6 > $::env(POWER_REPORT)
