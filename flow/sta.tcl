# Timing of the routed sequencer at one corner, for scripts/flow.tcl

foreach name {SEQUENCER_ODB SEQUENCER_SPEF SEQUENCER_LIBERTY SEQUENCER_SDC} {
  if {![info exists ::env($name)] || ![file readable $::env($name)]} {
    puts stderr "sta.tcl: $name is not set or not readable"
    exit 1
  }
}

# The parasitics are the flow's own extraction (OpenRCX at nominal RC), because the platform has
# one set of extraction rules.
read_db $::env(SEQUENCER_ODB)
read_liberty $::env(SEQUENCER_LIBERTY)
set ::clock_tree_built 1
read_sdc $::env(SEQUENCER_SDC)
read_spef $::env(SEQUENCER_SPEF)

report_worst_slack -max -digits 4
report_worst_slack -min -digits 4
report_checks -path_delay max -format full_clock_expanded -fields {slew cap fanout} -digits 3
report_checks -path_delay min -format full_clock_expanded -fields {slew cap fanout} -digits 3
report_check_types -max_slew -max_capacitance -max_fanout -violators
