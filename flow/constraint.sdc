set clk_period 31.25

# CLOCK
create_clock -name clk32 -period $clk_period [get_ports clk32]
set_clock_uncertainty -setup 0.2 [get_clocks clk32]
set_clock_uncertainty -hold 0.05 [get_clocks clk32]

# DERATES
set_timing_derate -early 0.95
set_timing_derate -late 1.05

# PORTS
# EN and RST_N come from flip-flops of the MCU on CLK32. The outputs go to
# the bias and output blocks and to the MCU.
set inputs [get_ports {en rst_n}]
set_driving_cell -lib_cell sg13g2_buf_4 -pin X [get_ports {clk32 en rst_n}]
set_input_delay -max 6.25 -clock clk32 $inputs
set_input_delay -min 0.3 -clock clk32 $inputs
set_load 0.01 [all_outputs]
set_output_delay -max 6.25 -clock clk32 [all_outputs]
set_output_delay -min 0.0 -clock clk32 [all_outputs]

# CLOCK GATE
# CLK32 reaches every flip-flop through one gating cell whose other inputs
# are EN and the hold register, a flip-flop on the falling edge of CLK32.
# The pins are found in the synthesised netlist, and the flow writes them
# out by name for the later steps.
set gate_clock_pin [get_pins -of_objects [get_nets clk32] -filter "direction == input"]
if {[llength $gate_clock_pin] != 1} {
    error "CLK32 must drive exactly one gate, found [llength $gate_clock_pin] loads"
}
set gate [get_cells -of_objects $gate_clock_pin]
set gate_name [get_full_name $gate]
set hold_register [get_cells idle_hold*]
if {[llength $hold_register] != 1} {
    error "expected one hold register, found [llength $hold_register]"
}
set hold_clock [get_pins [get_full_name $hold_register]/CLK]
set hold_pin {}
set enable_pin {}
set hold_output [get_full_name [get_pins [get_full_name $hold_register]/Q]]
foreach pin [get_pins -of_objects $gate -filter "direction == input"] {
    set net [get_nets -of_objects $pin]
    set drivers {}
    foreach driver [get_pins -of_objects $net -filter "direction == output"] {
        lappend drivers [get_full_name $driver]
    }
    if {$drivers == [list $hold_output]} {
        lappend hold_pin $pin
    } elseif {[get_full_name $net] == "en"} {
        lappend enable_pin $pin
    }
}
if {[llength $hold_pin] != 1 || [llength $enable_pin] != 1} {
    error "$gate_name does not gate CLK32 with EN and the hold register"
}
set gate_output [get_pins -of_objects $gate -filter "direction == output"]

# The hold register is clocked through the gate and drives it, which closes
# a loop. Cut it at the enable's arc to the gated clock, as the timer would.
set_disable_timing -from [get_property $hold_pin lib_pin_name] -to [get_property $gate_output lib_pin_name] $gate

# With that arc cut, the timer infers no gating check on the hold term.
# The hold term is launched on the falling edge, so it must settle before
# the next rising edge and must not change before CLK32 has fallen at the
# gate. Both are path delays from the falling edge at CLK32's port.
set_max_delay [expr {0.5 * $clk_period - 0.5}] -from $hold_clock -to $hold_pin
set_min_delay 0.2 -from $hold_clock -to $hold_pin

# EN rising while CLK32 is high passes a short pulse that only the first
# synchroniser stage sees, and EN never falls while the gate depends on it,
# because the hold term keeps the gate open. The gating check on EN is
# therefore no timing requirement. A false path is used rather than
# set_disable_inferred_clock_gating, which write_sdc drops between steps.
set_false_path -from [get_ports en] -to $enable_pin
