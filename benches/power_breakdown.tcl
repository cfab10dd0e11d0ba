#!/usr/bin/env tclsh
# Supply current of a macro top by instance and rail, and its table by block

namespace eval power {
    # rails that get a meter at every instance pin; none may hold the separator
    variable rails {VDD VDDL VRET VDDA VDDP VDDC VSS}
    variable separator __

    # KLU finds no diagonal entry on a node that only voltage sources touch, which breaks both gmin
    # stepping and an .ic there. The headers' pins on the rails they feed therefore stay unmetered
    # (the decks set those rails with .ic), and what they hand on is the sum of the other meters of
    # the rail. Each supply pin of the top gets a 1 Pohm tie to VSS instead, 1 fA at 1.2 V.
    variable fed_rails {VDDA VDDP VDDC}
    variable feeder headers
    variable source_prefix Vmeter

    # block of each metered pin, first match wins: instance, subcircuit and rail patterns, then the
    # key that names its figures and the label of its table row
    variable blocks {
        {*     headers            {VDDL VDDC} controller  "controller (VDDL)"}
        {*     bailrail_wake      *           controller  "controller (VDDL)"}
        {*     bailrail_ctrl      *           controller  "controller (VDDL)"}
        {*     headers            *           headers     "headers' own drivers"}
        {*     array*             *           cells       "cells"}
        {*     precharge          *           precharge   "precharge, equaliser and keeper"}
        {*     precharge_driver   *           pre_n       "PRE_N driver"}
        {*     writedrv_enable    *           wden        "WDEN driver"}
        {*     writedrv           *           writedrv    "write drivers"}
        {*     rowdec             *           rowdec      "row decoder and wordline drivers"}
        {*     senseamp           VDD         q_stage     "Q stages on VDD"}
        {XSAR  senseamp           *           replica     "replica amplifier"}
        {*     senseamp           *           senseamp    "sense amplifiers"}
        {*     senseamp_strobe    *           strobes     "SAE and SAER drivers and loads"}
        {*     senseamp_load      *           strobes     "SAE and SAER drivers and loads"}
        {*     cparasitic         *           wires       "wire loads"}
    }
}

proc power::fail {message} {
    return -code error -errorcode {POWER INPUT} $message
}

proc power::read_text {path} {
    if {![file readable $path]} {
        fail "cannot read $path"
    }
    set stream [open $path]
    set text [read $stream]
    close $stream
    return $text
}

# logical lines of a SPICE file, continuations joined
proc power::logical_lines {path} {
    set lines {}
    foreach line [split [read_text $path] \n] {
        if {[string index $line 0] eq "+" && [llength $lines] > 0} {
            lset lines end "[lindex $lines end] [string trim [string range $line 1 end]]"
        } else {
            lappend lines [string trimright $line]
        }
    }
    return $lines
}

proc power::relative_path {target directory} {
    set target [file split [file normalize $target]]
    set directory [file split [file normalize $directory]]
    set common 0
    while {$common < [llength $target] && $common < [llength $directory]
           && [lindex $target $common] eq [lindex $directory $common]} {
        incr common
    }
    set parts [lrepeat [expr {[llength $directory] - $common}] ..]
    lappend parts {*}[lrange $target $common end]
    return [file join {*}$parts]
}

proc power::meter_name {instance rail} {
    variable source_prefix
    variable separator
    return "$source_prefix$separator$instance$separator$rail"
}

# Writes a copy of TOP with every rail pin of every instance of SUBCKT behind a 0 V source, and the
# list of meters, one "instance subckt rail" each. Returns that list.
proc power::meter {top output subckt} {
    variable rails
    variable separator
    variable fed_rails
    variable feeder
    foreach rail $rails {
        if {[string first $separator $rail] >= 0} {
            fail "rail $rail holds the separator $separator"
        }
    }
    set source_directory [file dirname [file normalize $top]]
    set output_directory [file dirname [file normalize $output]]
    set lines [list "* [file tail $output]: $top with a meter on every rail pin, written by benches/power_breakdown.tcl"]
    set meters {}
    set inside 0
    set found 0
    foreach line [logical_lines $top] {
        set words [regexp -all -inline {\S+} $line]
        set first [string tolower [lindex $words 0]]
        if {$first eq ".include" || $first eq ".inc" || $first eq ".lib"} {
            set target [lindex $words 1]
            if {[file pathtype $target] eq "relative"} {
                set target [relative_path [file join $source_directory $target] $output_directory]
            }
            lappend lines [join [lreplace $words 1 1 $target]]
            continue
        }
        if {$first eq ".subckt" && [string equal -nocase [lindex $words 1] $subckt]} {
            set ties {}
            foreach port [lrange $words 2 end] {
                set rail [string toupper $port]
                if {$rail in $fed_rails} {
                    fail "$port is a port of $subckt, not a rail fed inside it"
                }
                if {$rail in $rails && $rail ne "VSS"} {
                    lappend ties "Rtie$separator$rail $rail VSS 1e15"
                }
            }
            set inside 1
            set found 1
            lappend lines $line {*}$ties
            continue
        }
        if {$first eq ".ends"} {
            set inside 0
        }
        if {!$inside || $first eq "" || [string index $first 0] in {* . $}} {
            lappend lines $line
            continue
        }
        if {[string index $first 0] ne "x"} {
            foreach word [lrange $words 1 end] {
                if {[string toupper $word] in $rails} {
                    fail "element [lindex $words 0] sits on rail $word and only instances are metered"
                }
            }
            lappend lines $line
            continue
        }

        # an instance: nets, then its subcircuit, then parameters
        set instance [lindex $words 0]
        if {[string first $separator $instance] >= 0} {
            fail "instance $instance holds the separator $separator"
        }
        set last [expr {[llength $words] - 1}]
        while {$last > 0 && [string first = [lindex $words $last]] >= 0} {
            incr last -1
        }
        if {$last < 2} {
            fail "instance $instance has no nets"
        }
        set model [lindex $words $last]
        set metered {}
        set sources {}
        for {set i 1} {$i < $last} {incr i} {
            set net [lindex $words $i]
            set rail [string toupper $net]
            if {$rail ni $rails || ($rail in $fed_rails && [string equal -nocase $model $feeder])} {
                continue
            }
            lset words $i "$rail$separator$instance"
            if {$rail ni $metered} {
                lappend metered $rail
                lappend sources "[meter_name $instance $rail] $rail $rail$separator$instance 0"
                lappend meters [list $instance $model $rail]
            }
        }
        lappend lines {*}$sources [join $words]
    }
    if {!$found} {
        fail "no .subckt $subckt in $top"
    }
    if {[llength $meters] == 0} {
        fail "no instance of $subckt sits on a rail"
    }
    foreach rail $rails {
        if {[lsearch -index 2 $meters $rail] < 0} {
            fail "no instance sits on rail $rail"
        }
    }
    if {[llength [lsearch -all -index 1 -exact $meters $feeder]] == 0} {
        fail "no instance of $feeder feeds the rails"
    }
    file mkdir $output_directory
    set stream [open $output w]
    puts $stream [join $lines \n]
    close $stream
    return $meters
}

# .save and one average per meter and window, the window's bounds taken from the deck's csparams
# t_WINDOW and t_WINDOW_end
proc power::write_measures {meters path prefix windows} {
    variable separator
    set lines [list "* meters of the metered top and their averages, written by benches/power_breakdown.tcl"]
    set saves {}
    foreach meter $meters {
        lassign $meter instance model rail
        lappend saves "i(v.$prefix.[string tolower [meter_name $instance $rail]])"
    }
    for {set i 0} {$i < [llength $saves]} {incr i 6} {
        lappend lines ".save [join [lrange $saves $i [expr {$i + 5}]]]"
    }
    lappend lines .control
    foreach window $windows {
        if {[string first $separator $window] >= 0 || [string first _ $window] >= 0} {
            fail "window name $window may hold no underscore"
        }
        foreach meter $meters save $saves {
            lassign $meter instance model rail
            set name [string tolower [join [list $window $instance $model $rail] $separator]]
            lappend lines "meas tran $name avg $save from=\$&t_$window to=\$&t_${window}_end"
        }
    }
    lappend lines .endc
    set stream [open $path w]
    puts $stream [join $lines \n]
    close $stream
}

# "WINDOW__INSTANCE__SUBCKT__RAIL = VALUE" lines of an ngspice log, as a dict window -> list of
# {instance subckt rail amperes}
proc power::read_log {path} {
    variable separator
    variable rails
    set meters {}
    set seen {}
    foreach line [split [read_text $path] \n] {
        if {![regexp {^\s*(\S+__\S+)\s*=\s*(\S+)} $line -> name value]} {
            continue
        }
        set parts [split [string map [list $separator \x01] $name] \x01]
        if {[llength $parts] != 4} {
            fail "meter name $name is not window, instance, subcircuit and rail"
        }
        lassign $parts window instance model rail
        set rail [string toupper $rail]
        if {$rail ni $rails} {
            fail "meter $name is on an unknown rail"
        }
        if {![string is double -strict $value]} {
            fail "meter $name reads '$value', not a number"
        }
        if {[dict exists $seen $name]} {
            fail "meter $name is printed twice"
        }
        dict set seen $name 1
        dict lappend meters $window [list [string toupper $instance] [string tolower $model] $rail $value]
    }
    if {[dict size $meters] == 0} {
        fail "no meter in $path"
    }
    # every window holds the same meters
    set reference {}
    dict for {window list} $meters {
        set names [lsort [lmap meter $list {join [lrange $meter 0 2]}]]
        if {$reference eq ""} {
            set reference $names
            set first $window
        } elseif {$names ne $reference} {
            fail "windows $first and $window hold different meters"
        }
    }
    return $meters
}

proc power::block_of {instance model rail} {
    variable blocks
    foreach rule $blocks {
        lassign $rule instance_pattern model_pattern rail_patterns key label
        if {[string match -nocase $instance_pattern $instance] && [string match -nocase $model_pattern $model]} {
            foreach pattern $rail_patterns {
                if {[string match -nocase $pattern $rail]} {
                    return [list $key $label]
                }
            }
        }
    }
    return [list $model $model]
}

# Sums one window's meters into blocks. Returns a dict with
#   blocks: key -> {label supply vss rails}, in amperes, in the order met
#   rails:  rail -> amperes, net at the macro's pins (VDD VDDL VRET) or drawn from a fed rail
# A block's supply current is what its pins draw from every rail but VSS. The feeder hands on the sum
# of the other meters of each fed rail, so the headers' own current is what they take in less that.
proc power::sum_window {meters} {
    variable rails
    variable fed_rails
    variable feeder
    set feeders {}
    foreach meter $meters {
        if {[lindex $meter 1] eq $feeder && [lindex $meter 0] ni $feeders} {
            lappend feeders [lindex $meter 0]
        }
    }
    if {[llength $feeders] != 1} {
        fail "[llength $feeders] instances of $feeder among the meters, not one"
    }
    set drawn {}
    foreach rail $rails {
        dict set drawn $rail 0.0
    }
    foreach meter $meters {
        lassign $meter instance model rail amperes
        if {$model eq $feeder && $rail in $fed_rails} {
            fail "$instance is metered on $rail, which it feeds"
        }
        dict set drawn $rail [expr {[dict get $drawn $rail] + $amperes}]
    }
    foreach rail $fed_rails {
        lappend meters [list [lindex $feeders 0] $feeder $rail [expr {-[dict get $drawn $rail]}]]
    }

    set blocks {}
    foreach meter $meters {
        lassign $meter instance model rail amperes
        lassign [block_of $instance $model $rail] key label
        if {![dict exists $blocks $key]} {
            dict set blocks $key [dict create label $label supply 0.0 vss 0.0 rails {}]
        }
        if {$rail eq "VSS"} {
            dict set blocks $key vss [expr {[dict get $blocks $key vss] - $amperes}]
            continue
        }
        dict set blocks $key supply [expr {[dict get $blocks $key supply] + $amperes}]
        set block_rails [dict get $blocks $key rails]
        if {$rail ni $block_rails && !($model eq $feeder && $rail in $fed_rails)} {
            dict set blocks $key rails [lappend block_rails $rail]
        }
    }
    return [dict create blocks $blocks rails [dict remove $drawn VSS]]
}

proc power::summaries {log} {
    set meters [read_log $log]
    set summaries {}
    dict for {window list} $meters {
        dict set summaries $window [sum_window $list]
    }
    return $summaries
}

# total current of the macro at VDD and VRET, the controller (VDDL) apart
proc power::macro_amperes {summary} {
    set total 0.0
    dict for {key block} [dict get $summary blocks] {
        if {$key ne "controller"} {
            set total [expr {$total + [dict get $block supply]}]
        }
    }
    return $total
}

proc power::figures {log vsup} {
    set lines {}
    dict for {window summary} [summaries $log] {
        dict for {key block} [dict get $summary blocks] {
            lappend lines [format "%s_%s_uw = %.4g" $window $key [expr {[dict get $block supply] * $vsup * 1e6}]]
        }
        foreach rail {VDD VRET VDDL VDDA VDDP} {
            lappend lines [format "%s_%s_ua = %.4g" $window [string tolower $rail] [expr {[dict get $summary rails $rail] * 1e6}]]
        }
        lappend lines [format "%s_macro_uw = %.4g" $window [expr {[macro_amperes $summary] * $vsup * 1e6}]]
    }
    return [join $lines \n]
}

proc power::table {log vsup} {
    set summaries [summaries $log]
    set windows [dict keys $summaries]
    set heading "| block | rail |"
    set rule "|---|---|"
    foreach window $windows {
        append heading " $window uW | $window VSS uA |"
        append rule "---:|---:|"
    }
    set lines [list $heading $rule]
    set order [dict keys [dict get [lindex [dict values $summaries] 0] blocks]]
    set order [concat [lsearch -all -inline -not $order controller] [lsearch -all -inline $order controller]]
    foreach key $order {
        set first [dict get [lindex [dict values $summaries] 0] blocks $key]
        set rails [dict get $first rails]
        set row "| [dict get $first label] | [expr {[llength $rails] ? [join $rails {, }] : {VSS only}}] |"
        foreach window $windows {
            set block [dict get $summaries $window blocks $key]
            append row [format " %.1f | %.1f |" [expr {[dict get $block supply] * $vsup * 1e6}] \
                [expr {[dict get $block vss] * 1e6}]]
        }
        lappend lines $row
    }
    set row "| macro, controller left out | VDD, VRET |"
    foreach window $windows {
        append row [format " %.1f | |" [expr {[macro_amperes [dict get $summaries $window]] * $vsup * 1e6}]]
    }
    lappend lines $row ""

    # by rail
    set heading "| rail |"
    set rule "|---|"
    foreach window $windows {
        append heading " $window uA |"
        append rule "---:|"
    }
    lappend lines $heading $rule
    foreach rail {VDD VRET VDDL VDDA VDDP VDDC} {
        set row "| $rail |"
        foreach window $windows {
            append row [format " %.2f |" [expr {[dict get $summaries $window rails $rail] * 1e6}]]
        }
        lappend lines $row
    }
    return [join $lines \n]
}

proc power::usage {} {
    puts stderr "usage: power_breakdown.tcl meter TOP SUBCKT OUTPUT MEASURES PREFIX WINDOW...
       power_breakdown.tcl table LOG VSUP
       power_breakdown.tcl figures LOG VSUP"
    exit 2
}

proc power::main {arguments} {
    set command [lindex $arguments 0]
    switch -- $command {
        meter {
            if {[llength $arguments] < 7} {
                usage
            }
            lassign $arguments - top subckt output measures prefix
            set meters [meter $top $output $subckt]
            write_measures $meters $measures $prefix [lrange $arguments 6 end]
            puts "[llength $meters] meters in $output"
        }
        table - figures {
            if {[llength $arguments] != 3} {
                usage
            }
            lassign $arguments - log vsup
            if {![string is double -strict $vsup] || $vsup <= 0} {
                fail "supply '$vsup' is not a voltage"
            }
            puts [$command $log $vsup]
        }
        default {
            usage
        }
    }
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    if {[catch {power::main $argv} message]} {
        puts stderr "power_breakdown.tcl: $message"
        exit 1
    }
}
