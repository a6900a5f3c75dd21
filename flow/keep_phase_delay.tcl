# keep phase delay

set cells [get_cells phase_delay.*]
set nets [get_nets phase_delay.*]
if {[llength $cells] == 0 || [llength $nets] == 0} {
    error "no phase delay cells or nets to keep"
}
set_dont_touch $cells
set_dont_touch $nets
puts "kept [llength $cells] phase delay cells and [llength $nets] nets"
