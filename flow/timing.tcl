# camber logic timing at one corner

foreach name {TIMING_LIB TIMING_NETLIST TIMING_SPEF TIMING_SDC} {
    if {![info exists env($name)] || ![file readable $env($name)]} {
        error "$name must name a readable file"
    }
}

read_liberty $env(TIMING_LIB)
read_verilog $env(TIMING_NETLIST)
link_design camber_logic
read_sdc $env(TIMING_SDC)
read_spef $env(TIMING_SPEF)
set_propagated_clock [all_clocks]

puts "== checks"
check_setup -verbose -unconstrained_endpoints -multiple_clock -no_clock -loops -generated_clocks

# Take the taps at the Liberty figures, before the derate.
set taps [get_cells phase_delay.*_delay1]
if {[llength $taps] == 0} {
    error "no phase delay taps in the netlist"
}
foreach first $taps {
    set tap [regsub {^phase_delay\.(.*)_delay1$} [get_full_name $first] {\1}]
    set last [get_cells phase_delay.${tap}_delay4]
    foreach edge {rise fall} {
        puts "== tap $tap $edge"
        report_checks -path_delay max -${edge}_through [get_pins [get_full_name $first]/A] \
            -through [get_pins [get_full_name $last]/X] -fields {input_pins} -format full -digits 4
    }
}

set_timing_derate -early 0.95
set_timing_derate -late 1.05

puts "== setup"
report_checks -path_delay max -format full_clock_expanded -digits 4

puts "== hold"
report_checks -path_delay min -format full_clock_expanded -digits 4

# The kit's Liberty and the SDC set no fanout limit.
puts "== drv"
puts "max_slew_violations = [sta::max_slew_violation_count]"
puts "max_capacitance_violations = [sta::max_capacitance_violation_count]"

puts "== end"
