source [file join [file dirname [info script]] design.tcl]

# ACTIVITY AFTER THE SEARCH
# Once READY is high nothing but the clock moves, so every other input is held and the
# clock's activity comes from its definition in the SDC.
set_power_activity -input -activity 0
report_power -digits 6 > $::env(POWER_REPORT)
