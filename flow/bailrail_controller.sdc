# Timing of the controller at 100 MHz, for the OpenROAD flow and the simulated netlists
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
# The timer infers a check wherever a gated clock goes on to a latch or a flop, which it does at the
# gates that make WLEN_RAW and WDEN_RAW, at both latch enables (WLR against CLK) and at the
# isolation gate that makes WDEN (AWAKE against WDEN_RAW). The first of these is replaced by a
# check of our own below, the isolation gate's is excepted and the rest are kept. Note that the
# graph has loops through the latch enables, and where the timer breaks one on WDEN_RAW's path its
# gates lose their inferred checks. Cells are found from their nets, behind any buffer the flow
# adds.
proc source_of {net} {
    while 1 {
        set pin [get_pins -quiet -of_objects $net -filter "direction == output"]
        if {$pin eq {} || ![[[$pin instance] liberty_cell] is_buffer]} {
            return [list $pin $net]
        }
        set net [get_nets -of_objects [get_pins -of_objects [$pin instance] -filter "direction == input"]]
    }
}

proc source_cell {net} {
    set pin [lindex [source_of [get_nets $net]] 0]
    if {$pin eq {}} {
        error "bailrail_controller.sdc: no cell drives $net"
    }
    return [$pin instance]
}

# Inversions between CLK and an input pin through buffers and inverters, or -1 if other logic
# lies between them
proc clock_inversions {pin} {
    set inversions 0
    set net [get_nets -of_objects $pin]
    while 1 {
        lassign [source_of $net] driver net
        if {$driver eq {}} {
            foreach port [get_ports -quiet -of_objects $net] {
                if {[get_full_name $port] eq "CLK"} {
                    return $inversions
                }
            }
            return -1
        }
        if {![[[$driver instance] liberty_cell] is_inverter]} {
            return -1
        }
        incr inversions
        set net [get_nets -of_objects [get_pins -of_objects [$driver instance] -filter "direction == input"]]
    }
}

# isolation gate of WDEN
# AWAKE moves only at edges where no cycle is taken, so WDEN_RAW is low then. A reset that drops
# AWAKE during a write may cut the write short, as any reset may.
set raw_gate [get_full_name [source_cell WDEN_RAW]]
foreach pin [get_pins -of_objects [source_cell WDEN] -filter "direction == input"] {
    set driver [lindex [source_of [get_nets -of_objects $pin]] 0]
    if {$driver eq {} || [get_full_name [$driver instance]] ne $raw_gate} {
        set_disable_inferred_clock_gating $pin
    }
}

# gates of WLEN_RAW, SAE and SAER
# Each of these gates takes CLK, through inverters, and one enable, and we check that enable
# against CLK at the gate, whether or not the timer infers a check there. WLEN_RAW's gate is open
# while CLK is high, the sense strobes' while it is low. The enable must settle before its gate
# opens and hold until it shuts. A data check is timed within one edge of its reference, so the
# setup moves on to the opening edge after the launch and the hold back to the shutting edge that
# launched it. The inferred check at WLEN_RAW's gate would move with it, so that one is dropped.
# The timer warns that the enables are not endpoints (STA-1551) when it reads the multicycle paths,
# before the data checks are in its graph, and moves the checks all the same.
foreach {strobe open_edge} {WLEN_RAW rise SAE fall SAER fall} {
    set clock_pin {}
    set enable_pins {}
    foreach pin [get_pins -of_objects [source_cell $strobe] -filter "direction == input"] {
        set inversions [clock_inversions $pin]
        if {$inversions < 0} {
            lappend enable_pins $pin
        } elseif {$clock_pin eq {}} {
            set clock_pin $pin
            set opens [expr {($inversions % 2) == ($open_edge eq "rise") ? "fall" : "rise"}]
            set shuts [expr {$opens eq "rise" ? "fall" : "rise"}]
        } else {
            error "bailrail_controller.sdc: the gate of $strobe takes CLK twice"
        }
    }
    if {$clock_pin eq {} || [llength $enable_pins] != 1} {
        error "bailrail_controller.sdc: the gate of $strobe is not CLK and one enable"
    }
    set_data_check -${opens}_from $clock_pin -to $enable_pins -setup 0
    set_data_check -${shuts}_from $clock_pin -to $enable_pins -hold 0
    set_disable_inferred_clock_gating $enable_pins
    set_multicycle_path -setup 1 -to $enable_pins
    set_multicycle_path -hold -1 -to $enable_pins
    dict set strobe_enables $strobe $enable_pins
}

# READY into WLEN_RAW's gate
# READY rises with AWAKE at the second wake edge, in a high phase, but the falling-edge copy of
# AWAKE holds that gate shut through it. At the sleep edge READY has already fallen.
set ready_pin [get_pins -of_objects [source_cell READY] -filter "direction == output"]
set_false_path -from [source_cell AWAKE] -through $ready_pin -to [dict get $strobe_enables WLEN_RAW]

# DONE and WLR into the sense strobes
# They end both strobes inside the low phase by design.
set_false_path -from [get_ports {DONE WLR}] -to [dict get $strobe_enables SAE]
set_false_path -from [get_ports {DONE WLR}] -to [dict get $strobe_enables SAER]
