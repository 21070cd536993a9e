# Logic power from simulated activity

read_liberty $::env(TYPICAL_LIB_FILES)
read_db $::env(POWER_DB)
read_sdc $::env(POWER_SDC)

# Run DIV16 at the power bench's 150 MHz
# OpenSTA takes a clock's activity from its period and not from the VCD, and
# the SDC times DIV16 at 3.0 GHz / 16.
create_clock -name DIV16 -period [expr {25.0 / 3.75}] [get_ports DIV16]
set_propagated_clock [all_clocks]
if {$::env(POWER_SPEF) ne ""} {
    read_spef $::env(POWER_SPEF)
}

# Annotate the nets from the gate-level run and report at typical
read_vcd -scope $::env(POWER_SCOPE) $::env(POWER_VCD)
report_activity_annotation > $::env(POWER_REPORT)
report_power -digits 6 >> $::env(POWER_REPORT)
