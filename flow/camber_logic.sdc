# camber logic constraints

create_clock -name CLK -period 100 [get_ports CLK]

# set drivers and loads
set_driving_cell -lib_cell sky130_fd_sc_hd__buf_4 -pin X [get_ports {CLK PD}]
set_driving_cell -lib_cell sky130_fd_sc_hd__inv_1 -pin Y [get_ports BIT]
set_load 0.005 [get_ports {*_SW W1 W2 W3 STROBE}]
set_load 0.01 [get_ports {CODE[*] VALID READY}]

# PD is asynchronous. Every register but the synchroniser holds its reset value until two edges after the release,
# so the release only has to reach them all within one period, and removal is not checked.
set_max_delay 100 -ignore_clock_latency -from [get_ports PD]
set_false_path -hold -from [get_ports PD]

# STROBE fires the comparator's latch, and must rise within 5 ns of the falling edge.
set_output_delay -clock CLK -clock_fall 0 [get_ports STROBE]
set_max_delay 5 -to [get_ports STROBE]

# BIT is taken on the rising edge after the strobe. The comparator bench reads it 10 ns after STROBE rises,
# so it arrives 15 ns after the falling edge at most, and holds until the next strobe.
set_input_delay -clock CLK -clock_fall -max 15 [get_ports BIT]
set_input_delay -clock CLK -clock_fall -min 0 [get_ports BIT]

# The switch drivers take the enables as they come, so each switch only has to settle within its step.
# td and the order of the switch events are judged on the kit's transistors.
set_output_delay -clock CLK -max 0 [get_ports *_SW]
set_output_delay -clock CLK -min 0 [get_ports *_SW]

# The capacitor selects move on a falling edge while their copier samples, and settle before the next rising edge.
set_output_delay -clock CLK -max 0 [get_ports {W1 W2 W3}]
set_output_delay -clock CLK -min 0 [get_ports {W1 W2 W3}]

# The chip takes CODE, VALID and READY on the next rising edge, and half the period is left for its wiring.
set_output_delay -clock CLK -max 50 [get_ports {CODE[*] VALID READY}]
set_output_delay -clock CLK -min 0 [get_ports {CODE[*] VALID READY}]
