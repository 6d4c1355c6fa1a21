# Times a fanout-of-4 chain (uxmal-drift path, path.py) from the port `in` to the stage nets
# in UXMAL_ENDS. Inputs, in the environment: UXMAL_LIBERTY, UXMAL_NETLIST, UXMAL_HELD (the
# port of the inputs held high, or empty), UXMAL_SLEW (ns), UXMAL_WIRES with UXMAL_WIRE_PF, and
# UXMAL_RECEIVERS with UXMAL_RECEIVER_PF.

read_liberty $env(UXMAL_LIBERTY)
read_verilog $env(UXMAL_NETLIST)
link_design path_chain

if {$env(UXMAL_HELD) ne ""} {
    set_case_analysis 1 [get_ports $env(UXMAL_HELD)]
}
foreach net $env(UXMAL_WIRES) {
    set_load $env(UXMAL_WIRE_PF) [get_nets $net]
}
foreach net $env(UXMAL_RECEIVERS) {
    set_load $env(UXMAL_RECEIVER_PF) [get_nets $net]
}

create_clock -name vclk -period 1000
set_input_delay 0 -clock vclk [get_ports in]
set_input_transition $env(UXMAL_SLEW) [get_ports in]

# OpenSTA 3.1 crashes on get_property arrival before the timing is updated, which a report does
report_checks -unconstrained -format end
foreach net $env(UXMAL_ENDS) {
    set driver [get_pins -of_objects [get_nets $net] -filter "direction == output"]
    puts "uxmal ${net}_rise [get_property $driver arrival_max_rise]"
    puts "uxmal ${net}_fall [get_property $driver arrival_max_fall]"
}
puts "uxmal done"
