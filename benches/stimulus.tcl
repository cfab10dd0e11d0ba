#!/usr/bin/env tclsh
# Writes the macro benches' input waveforms and check lists into benches/stim/
#
#   tclsh benches/stimulus.tcl ?NAME ...?     (default: every program below)
#
# Each program is a list of clock cycles. For each one we write NAME.inc (input sources through
# their source impedance, the cells' initial state, the sample points of Q and the bench's time
# marks) and NAME.checks (the expected bit at each sample, read by benches/bitcheck.py).

set here [file dirname [file normalize [info script]]]
source [file join $here .. cells loads.tcl]
source [file join $here .. cells crit_section.tcl]

# timing, ns
set period 10.0
set clock_edge 0.1
set input_edge 0.2
set input_delay 0.3
set sleep_delay 1.0
set sample_at 9.5

# Checkerboard word of row r: bit c is (r + c) mod 2, inverted by {pat} in the bench. Form L is the
# inverse pattern with column 15 set to leak most on a read of row 15: row 15 holds 1 there and every
# other row 0, so the high bitline faces 15 cells that pull it down.
proc base_bit {form row bit} {
    if {$form eq "L" && $bit == 15} {
        return [expr {$row == 15}]
    }
    set value [expr {($row + $bit) % 2}]
    return [expr {$form eq "P" ? $value : 1 - $value}]
}

# supply expression of a bit whose value is base XOR pat
proc bit_expression {base supply} {
    return [expr {$base ? "{$supply*(1-pat)}" : "{$supply*pat}"}]
}

proc real_cell {netlist row bit} {
    return [expr {$netlist eq "full" || [crit::keeps_cell $row $bit]}]
}

# Both tops run on the extracted array, which is flat: cell x0_1's Q is x0_1_q there.
proc cell_node {row bit node} {
    return "xdut.xarr.x${row}_${bit}_$node"
}

proc fail {message} {
    puts stderr "stimulus.tcl: $message"
    exit 1
}

# A program's cycles, one per rising edge:
#   reset           RST_N low through this edge, SLEEP low
#   idle            nothing requested
#   write ROW FORM  FORM is P (the pattern) or N (its inverse)
#   read ROW        sampled at the end of its cycle, and again at the end of the next one, which
#                   must not change Q unless it is a read, a sleep or a reset
#   sleep           SLEEP high, CE low
#   wake ?ROW?      SLEEP falls 1 ns after the preceding edge, with a read of ROW already requested
#   stop NS         the clock holds its level after this edge (high, or low with "stop NS low");
#                   "stop NS end" holds it high to the end of the run. A read just before a stop
#                   high is sampled that much later.
#   mark NAME       a time mark t_NAME at the next cycle's edge, for the bench's windows
#   ce ROW          CE high with a read of ROW, held through the wake (the master waits for READY)
proc program {name} {
    set cycles {}
    switch -- $name {
        pattern_full - pattern_crit {
            lappend cycles reset idle idle
            for {set row 0} {$row < 16} {incr row} { lappend cycles [list write $row P] }
            # The access sequences run on the critical netlist only, at every corner, so the full
            # array spends its cycles on the pattern itself.
            if {$name eq "pattern_crit"} {
                # reads interleaved with writes of the opposite data into the next row, on two rows
                for {set row 0} {$row < 2} {incr row} {
                    lappend cycles [list read $row pre] [list write [expr {$row + 1}] P]
                }
                # a write followed by a read of the next row, which holds the opposite word
                lappend cycles {write 8 P} {read 9 pre}
            }
            # The critical program reads row 15 into the sleep edge, so Q holds eight ones there
            # at either pattern and the bench measures how long Q holds after that edge.
            lappend cycles [expr {$name eq "pattern_crit" ? "read 15 pre" : "idle"}] {mark sleep} sleep
            lappend cycles {stop 3000} wake idle {mark wake}
            for {set row 0} {$row < 16} {incr row} {
                if {$row == 15} { lappend cycles {mark last} }
                lappend cycles [list read $row wake]
            }
            lappend cycles idle
            # A critical program two cycles shorter stopped ngspice on the wake at ff_hot, so this
            # one keeps the length that runs through at every corner.
            if {$name eq "pattern_crit"} { lappend cycles idle }
        }
        wake {
            lappend cycles reset sleep sleep {mark request} {wake 15} {ce 15} {read 15 wake}
            for {set row 0} {$row < 15} {incr row} { lappend cycles [list read $row wake] }
            lappend cycles idle
        }
        clock_high {
            # a read with the ordinary high phase, then one with the clock held high for 1 us
            lappend cycles reset idle idle {mark first} {read 15 pre} idle {mark second} {read 15 pre} \
                {stop 1000} idle idle
        }
        access {
            lappend cycles reset idle idle {read 15 pre} {write 15 P} {mark first} {read 15 pre} \
                {write 15 N} {mark second} {read 15 pre} idle
        }
        active {
            # two pairs to settle, then the measured window of four pairs
            lappend cycles reset idle idle
            for {set row 0} {$row < 6} {incr row} {
                if {$row == 2} { lappend cycles {mark start} }
                lappend cycles [list write $row P] [list read $row pre]
            }
            lappend cycles {mark end} idle
        }
        retention {
            lappend cycles reset idle idle idle {mark idle} {stop 300 low} {mark sleep} sleep \
                {stop 20000000 end}
        }
        default {
            fail "no program named '$name'"
        }
    }
    return $cycles
}

proc netlist_of {name} {
    return [expr {$name in {pattern_crit wake access clock_high} ? "crit" : "full"}]
}

proc start_form {name} {
    return [expr {$name eq "clock_high" ? "L" : "N"}]
}

proc measures_in_control {name} {
    return [expr {$name in {pattern_full active}}]
}

# programs that measure the read split and the wordline width on their reads of row 15
proc measures_split {name} {
    return [expr {$name in {pattern_crit access}}]
}

# Split at SAE on column 15 as the cell drives it (positive when the cell's low side is the lower
# bitline) and the width of WL15 at half rail, for each read of row 15 as {edge base}, with the
# smallest split and the widest wordline over them.
proc split_measures {reads} {
    set lines [list "" "* read split at SAE on column 15 and width of WL15 on each read of row 15"]
    lappend lines ".save v(xdut.sae) v(xdut.bl15) v(xdut.blb15) v(xdut.wl15)"
    set splits {}
    set widths {}
    set index 0
    foreach read $reads {
        lassign $read edge base
        incr index
        set name r15_$index
        set strobe [format %.6gn [expr {$edge + 4.0}]]
        set before [format %.6gn [expr {$edge - 1.0}]]
        # a stored 1 holds BL high and pulls BLB low
        set sign [expr {$base ? "(1-2*pat)" : "(2*pat-1)"}]
        lappend lines ".meas tran ${name}_bl find v(xdut.bl15) when v(xdut.sae)='vsup/2' rise=1 td=$strobe"
        lappend lines ".meas tran ${name}_blb find v(xdut.blb15) when v(xdut.sae)='vsup/2' rise=1 td=$strobe"
        lappend lines ".meas tran ${name}_split_mv param='(${name}_bl-${name}_blb)*$sign*1000'"
        lappend lines ".meas tran ${name}_wl_rise when v(xdut.wl15)='vsup/2' rise=1 td=$before"
        lappend lines ".meas tran ${name}_wl_fall when v(xdut.wl15)='vsup/2' fall=1 td=$before"
        lappend lines ".meas tran ${name}_wl_ns param='(${name}_wl_fall-${name}_wl_rise)*1e9'"
        lappend splits ${name}_split_mv
        lappend widths ${name}_wl_ns
    }
    set smallest [lindex $splits 0]
    set widest [lindex $widths 0]
    foreach split [lrange $splits 1 end] width [lrange $widths 1 end] {
        set smallest "min($smallest,$split)"
        set widest "max($widest,$width)"
    }
    lappend lines ".meas tran split_sae_mv param='$smallest'" ".meas tran wl_read_ns param='$widest'"
    return $lines
}

# Each input is a list of {time value} breakpoints, one new value per change.
proc drive {signal time value} {
    global waves input_edge
    upvar #0 waves($signal) wave
    if {[lindex $wave end 1] ne $value} {
        lappend wave [list $time [lindex $wave end 1]] [list [expr {$time + $input_edge}] $value]
    }
}

proc write_program {name} {
    global here period clock_edge input_delay sleep_delay sample_at waves
    set netlist [netlist_of $name]
    set low 0
    set high "{vsup}"
    array unset waves
    foreach signal {RST_N CE WE SLEEP} { set waves($signal) [list [list 0 $low]] }
    for {set i 0} {$i < 4} {incr i} { set waves(A$i) [list [list 0 $low]] }
    for {set i 0} {$i < 16} {incr i} { set waves(D$i) [list [list 0 $low]] }
    set clock [list [list 0 0]]
    set marks {}
    set samples {}
    set checks {}
    set row15_reads {}

    # every row starts as the inverse pattern, or the program's own start state
    set start [start_form $name]
    for {set row 0} {$row < 16} {incr row} { set stored($row) $start }

    set edge $period
    set pending_read {}
    set index 0
    foreach cycle [program $name] {
        set op [lindex $cycle 0]
        set previous [expr {$edge - $period}]
        if {$op eq "mark"} {
            lappend marks [lindex $cycle 1] $edge
            continue
        }
        if {$op eq "stop"} {
            # the clock holds its level after the last edge, so later edges move out
            set hold [lindex $cycle 1]
            if {![string is double -strict $hold] || $hold <= 0} { fail "$name: bad stop '$cycle'" }
            set level [expr {[lindex $cycle 2] eq "low" ? "low" : "high"}]
            set last [expr {$edge - $period}]
            if {[lindex $cycle 2] eq "end"} {
                # the run ends inside this stop, with the clock high and no edge to come
                set clock [lrange $clock 0 end-2]
                set edge [expr {$last + $hold}]
                break
            }
            if {$level eq "high"} {
                if {$pending_read ne ""} {
                    set sample [lindex $samples end]
                    lset samples end end [expr {[lindex $sample end] + $hold}]
                }
                set clock [lrange $clock 0 end-2]
                lappend clock [list [expr {$last + 5.0 + $hold}] $high] [list [expr {$last + 5.0 + $hold + $clock_edge}] 0]
            }
            set edge [expr {$edge + $hold}]
            continue
        }

        # inputs for this edge change just after the previous one
        set at [expr {max($previous + $input_delay, 0.0)}]
        switch -- $op {
            reset {
                drive RST_N $at $low
                drive SLEEP $at $low
                drive CE $at $low
            }
            idle {
                drive RST_N $at $high
                drive CE $at $low
                drive SLEEP $at $low
            }
            sleep {
                drive RST_N $at $high
                drive CE $at $low
                drive SLEEP $at $high
            }
            wake {
                drive SLEEP [expr {$previous + $sleep_delay}] $low
                if {[llength $cycle] > 1} {
                    set row [lindex $cycle 1]
                    drive CE $at $high
                    drive WE $at $low
                    for {set i 0} {$i < 4} {incr i} {
                        drive A$i $at [expr {($row >> $i) & 1 ? $high : $low}]
                    }
                }
            }
            ce - read - write {
                set row [lindex $cycle 1]
                if {![string is integer -strict $row] || $row < 0 || $row > 15} { fail "$name: bad row in '$cycle'" }
                drive RST_N $at $high
                drive CE $at $high
                drive WE $at [expr {$op eq "write" ? $high : $low}]
                for {set i 0} {$i < 4} {incr i} {
                    drive A$i $at [expr {($row >> $i) & 1 ? $high : $low}]
                }
                if {$op eq "write"} {
                    set form [lindex $cycle 2]
                    if {$form ni {P N}} { fail "$name: write needs P or N in '$cycle'" }
                    for {set i 0} {$i < 16} {incr i} {
                        drive D$i $at [bit_expression [base_bit $form $row $i] vsup]
                    }
                }
            }
            default {
                fail "$name: unknown cycle '$cycle'"
            }
        }

        # clock edge, 100 ps centred on the edge time
        lappend clock [list [expr {$edge - $clock_edge / 2}] 0] [list [expr {$edge + $clock_edge / 2}] $high]
        lappend clock [list [expr {$edge + 5.0 - $clock_edge / 2}] $high] [list [expr {$edge + 5.0 + $clock_edge / 2}] 0]

        # Q of the last read must still hold at the end of a cycle that is not a read. A sleep or
        # reset edge pulls Q low instead, which the bench measures as Q's hold time.
        if {$pending_read ne "" && $op ni {read sleep reset}} {
            lassign $pending_read row form
            lappend samples [list $index hold $row $form [expr {$edge + $sample_at}]]
            incr index
        }
        set pending_read {}
        if {$op eq "write"} {
            set stored([lindex $cycle 1]) [lindex $cycle 2]
        }
        if {$op eq "read"} {
            set row [lindex $cycle 1]
            if {$row == 15} {
                lappend row15_reads [list $edge [base_bit $stored($row) $row 15]]
            }
            set kind [expr {[llength $cycle] > 2 ? [lindex $cycle 2] : "pre"}]
            lappend samples [list $index $kind $row $stored($row) [expr {$edge + $sample_at}]]
            incr index
            set pending_read [list $row $stored($row)]
        }
        set edge [expr {$edge + $period}]
    }
    set stop $edge

    # sources
    set lines [list "* $name: generated by benches/stimulus.tcl, do not edit" ""]
    lappend lines "* clock behind 200 ohm, 100 ps edges"
    lappend lines "VCLK clk_src 0 PWL([join [lmap point $clock {string cat [format %.4fn [lindex $point 0]] " " [lindex $point 1]}] { }])"
    lappend lines "RCLK clk_src CLK 200"
    lappend lines "" "* inputs behind 1 kohm, 200 ps edges"
    foreach signal [lsort -dictionary [array names waves]] {
        set points [join [lmap point $waves($signal) {string cat [format %.4fn [lindex $point 0]] " " [lindex $point 1]}] { }]
        lappend lines "V$signal [string tolower $signal]_src 0 PWL($points)"
        lappend lines "R$signal [string tolower $signal]_src $signal 1k"
    }
    lappend lines "" [expr {$start eq "N" ? "* initial state: the inverse pattern, held on the retention rail" : "* initial state: the inverse pattern with column 15 leaking most on row 15, on the retention rail"}]
    for {set row 0} {$row < 16} {incr row} {
        for {set bit 0} {$bit < 16} {incr bit} {
            if {![real_cell $netlist $row $bit]} { continue }
            set base [base_bit $start $row $bit]
            lappend lines ".ic v([cell_node $row $bit q])=[bit_expression $base vret] v([cell_node $row $bit qb])=[bit_expression [expr {1 - $base}] vret]"
        }
    }
    # the switched rails start discharged, as the macro is held in reset
    lappend lines ".ic v(xdut.vddp)=0 v(xdut.vddc)=0"
    # The dummy ring holds a 0, so no cell starts balanced. Its nodes carry these names as labels in
    # the drawn array. A replica cell's QB is VDDA.
    foreach cell [loads::ring_cells] {
        set dummy [string tolower [lindex $cell 0]]
        if {$netlist ne "full" && ![crit::keeps_dummy $dummy]} { continue }
        if {[lindex $cell end] eq "bitcell_replica"} {
            lappend lines ".ic v(xdut.xarr.x${dummy}_q)=0"
        } else {
            lappend lines ".ic v(xdut.xarr.x${dummy}_q)=0 v(xdut.xarr.x${dummy}_qb)={vret}"
        }
    }
    # The retention run allows 200 us steps for its hold, and steps that long out of the reset once
    # stalled the first wake (sf_cold, 27 C), so time points every 5 ns hold the step down until
    # 50 ns after the sleep edge.
    if {$name eq "retention"} {
        set points {}
        for {set time 0} {$time <= [dict get $marks sleep] + 50} {incr time 5} {
            lappend points "${time}n 0"
        }
        lappend lines "" "* time points through the active part"
        lappend lines "VSTEPMARK step_mark 0 PWL([join $points { }])" "RSTEPMARK step_mark 0 1k"
    }
    lappend lines "" "* time marks, s"
    lappend lines ".param t_stop=[format %.10gn $stop]"
    foreach {mark time} $marks {
        lappend lines ".param t_$mark=[format %.10gn $time]"
    }

    # The full array's and the active bench's decks take their measures in .control, so the run and
    # the Q samples are there too.
    set in_control [measures_in_control $name]
    set measure_prefix .
    if {$in_control} {
        lappend lines "" "* the run, then the Q samples" ".control" run
        set measure_prefix ""
    } else {
        lappend lines "" "* Q samples"
    }
    set table [list "# $name: generated by benches/stimulus.tcl, do not edit" "# measure kind expected_base (the bit is base XOR pat)"]
    foreach sample $samples {
        lassign $sample index kind row form time
        for {set bit 0} {$bit < 16} {incr bit} {
            if {![real_cell $netlist $row $bit]} { continue }
            set measure "s${index}_$bit"
            lappend lines "${measure_prefix}meas tran $measure find v(Q$bit) at=[format %.6gn $time]"
            lappend table "$measure $kind [base_bit $form $row $bit]"
        }
    }
    if {$in_control} { lappend lines ".endc" }
    if {[measures_split $name]} {
        if {![llength $row15_reads]} { fail "$name: no read of row 15 to measure the split on" }
        if {$in_control} { fail "$name: the split is measured only in a program that measures outside .control" }
        lappend lines {*}[split_measures $row15_reads]
    }

    file mkdir [file join $here stim]
    foreach {suffix content} [list inc $lines checks $table] {
        set path [file join $here stim $name.$suffix]
        set stream [open $path.tmp w]
        puts $stream [join $content \n]
        close $stream
        file rename -force $path.tmp $path
    }
}

set names [expr {$argc ? $argv : {pattern_full pattern_crit wake access clock_high active retention}}]
foreach name $names {
    write_program $name
}
