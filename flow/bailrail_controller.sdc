# Timing of the controller at 100 MHz, for the OpenROAD flow
current_design bailrail_controller

# clock
create_clock -name clk -period 10 [get_ports CLK]
if {[info exists ::clock_tree_built] && $::clock_tree_built} {
    set_propagated_clock [all_clocks]
}

# derate
set_timing_derate -early 0.95
set_timing_derate -late 1.05

# drive and load
set_driving_cell -lib_cell sg13g2_buf_4 -pin X [all_inputs]
set column_lines [get_ports {WLEN WDEN SAE PRE_N}]
set_load 0.06 $column_lines
set_load 0.01 [get_ports {AL[*] DL[*] DLN[*] SAER RTOG RTOGN READY CLAMP ISO RET PON}]

# macro inputs
# They are taken by latches open while CLK is low, so they may change right after the rising edge.
set macro_inputs [get_ports {CE WE SLEEP RST_N A[*] D[*]}]
set_input_delay -clock clk -max 2.0 $macro_inputs
set_input_delay -clock clk -min 0.3 $macro_inputs

# answers from the periphery
# WLR follows WLEN up after the rising edge and down after the falling one, and DONE follows RTOG
# once SAER has fired at the falling edge.
set_input_delay -clock clk -max 1.0 [get_ports WLR]
set_input_delay -clock clk -min 0.1 [get_ports WLR]
set_input_delay -clock clk -clock_fall -add_delay -max 1.0 [get_ports WLR]
set_input_delay -clock clk -clock_fall -add_delay -min 0.1 [get_ports WLR]
set_input_delay -clock clk -clock_fall -max 2.0 [get_ports DONE]
set_input_delay -clock clk -clock_fall -min 0.3 [get_ports DONE]

# outputs to the periphery and the master
# Address and data leave a nanosecond for the row decoder, the sequence outputs two for the
# headers and the master, and RTOG must be steady before SAER fires at the falling edge.
set_output_delay -clock clk -max 1.0 [get_ports {AL[*] DL[*] DLN[*] PRE_N}]
set_output_delay -clock clk -max 2.0 [get_ports {READY CLAMP ISO RET PON}]
set_output_delay -clock clk -min 0.0 [get_ports {AL[*] DL[*] DLN[*] PRE_N READY CLAMP ISO RET PON}]
set_output_delay -clock clk -clock_fall -max 1.0 [get_ports {RTOG RTOGN}]
set_output_delay -clock clk -clock_fall -min 0.0 [get_ports {RTOG RTOGN}]

# gated clocks to the periphery
# WLEN and WDEN open at the rising edge and SAE and SAER fire at the falling one, so each enable
# must settle a nanosecond ahead of its own edge.
set_output_delay -clock clk -max 1.0 [get_ports {WLEN WDEN}]
set_output_delay -clock clk -clock_fall -max 1.0 [get_ports {SAE SAER}]
set_output_delay -clock clk -min 0.0 [get_ports {WLEN WDEN SAE SAER}]

# clock gating checks
# Only the gates that make WLEN, WDEN, SAE and SAER keep their inferred checks. The timer infers
# others that the sequence rules out: AWAKE moves only at edges where no cycle is taken, so the
# isolation gates' clocks are low then, and WLR and DONE are meant to move the latch enables and
# PRE_N inside the low phase. A gate is found from its net, behind any buffer the flow adds.
proc clock_gate_of {net} {
    set pin [get_pins -of_objects [get_nets $net] -filter "direction == output"]
    set instance [$pin instance]
    while {[[$instance liberty_cell] is_buffer]} {
        set input [get_pins -of_objects $instance -filter "direction == input"]
        set pin [get_pins -of_objects [get_nets -of_objects $input] -filter "direction == output"]
        set instance [$pin instance]
    }
    return [get_full_name $instance]
}
set clock_gates {}
foreach net {WLEN_RAW WDEN_RAW SAE SAER} {
    lappend clock_gates [clock_gate_of $net]
}
set other_cells {}
foreach cell [get_cells -hierarchical *] {
    if {[lsearch -exact $clock_gates [get_full_name $cell]] < 0} {
        lappend other_cells $cell
    }
}
set_disable_inferred_clock_gating $other_cells
