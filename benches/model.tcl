#!/usr/bin/env tclsh
# model bench: the real-number model's retention leakage against the transistor array

set root [file normalize [file join [file dirname [info script]] ..]]
source [file join $root model leakage_fit.tcl]

# Bitcell points for the fit. Three temperatures span the specification's range, so the
# subthreshold law is fitted hot and the tunnelling part shows cold.
set fit_temperatures {-20 27 85}
set fit_rails {0.45 0.55 0.65}
set ripple 0.020
set yield_bits 32768

proc need {name} {
    if {![info exists ::env($name)] || $::env($name) eq {}} {
        error "$name is not set; the model bench runs under signoff"
    }
    return $::env($name)
}

proc write_file {path lines} {
    set stream [open $path w]
    puts $stream [join $lines \n]
    close $stream
}

proc run_ngspice {deck} {
    set log [file rootname $deck].log
    if {[catch {exec ngspice -b $deck >& $log} message]} {
        # the log's own error line says more than the exit status
        leakage::measures $log {}
        error "ngspice failed on $deck ($message), see $log"
    }
    return $log
}

# one cell on each rail, state set by .ic
# The .temp line after the header's own one wins, and the reader checks the temperature that the log
# reports, so a change in that rule stops the bench instead of fitting at the corner's temperature.
proc cell_deck {path header netlist celsius rails} {
    set lines [list "bitcell leakage from its rail at $celsius C" ".include $header" ".include $netlist" ".temp $celsius" ""]
    set saves {}
    set index 0
    foreach rail $rails {
        lappend lines "VRAIL$index rail$index 0 $rail"
        lappend lines "XCELL$index rail$index rail$index 0 rail$index 0 bitcell"
        lappend lines ".ic v(xcell$index.q)=$rail v(xcell$index.qb)=0"
        lappend lines ".meas tran i_early$index avg i(vrail$index) from=0.25u to=0.5u"
        lappend lines ".meas tran i_rail$index avg i(vrail$index) from=0.5u to=1u"
        lappend saves i(vrail$index)
        incr index
    }
    lappend lines ".save [join $saves]" ".tran 1n 1u" ".end"
    write_file $path $lines
}

# The array (its cells named as in cells/array.spice) on the retention rail behind the pin's 50 ohm
# and 100 pF, wordlines low, bitlines at the rail, a checkerboard in the cells and zeros in the dummy
# ring.
proc array_deck {path header netlist array vret} {
    set stream [open $array]
    set cells {}
    foreach line [split [read $stream] \n] {
        if {[regexp -nocase {^X(\S+)\s.*\sbitcell\s*$} $line -> name]} {
            lappend cells [string tolower $name]
        }
    }
    close $stream
    if {[llength $cells] == 0} {
        error "$array: no bitcell instances"
    }

    # The array comes with the netlist, drawn and extracted (flat, so cell x0_1's Q is x0_1_q) or
    # as its schematic.
    set stream [open $netlist]
    set text [read $stream]
    close $stream
    if {![regexp -nocase -line {^\.subckt\s+array\s} $text]} {
        error "$netlist: no array subcircuit"
    }
    set separator [expr {[regexp -nocase {\sx0_0_q\s} $text] ? "_" : "."}]

    set lines [list "array retention leakage on a $vret V rail" ".include $header" ".include $netlist" ""]
    lappend lines "VRETSRC vret_src 0 $vret" "RRET vret_src VDDA 50" "CRET VDDA 0 100p"
    lappend lines "XARR [lrepeat 32 VDDA] [lrepeat 16 0] VDDA 0 array" ""
    foreach name $cells {
        set one [expr {[regexp {^(\d+)_(\d+)$} $name -> row col] && ($row + $col) % 2}]
        set q [expr {$one ? $vret : 0}]
        set qb [expr {$one ? 0 : $vret}]
        lappend lines ".ic v(xarr.x$name${separator}q)=$q v(xarr.x$name${separator}qb)=$qb"
    }
    # ngspice caps its step at the print step unless a maximum is given
    lappend lines "" ".save i(vretsrc)" ".tran 1n 2u 0 20n"
    lappend lines ".meas tran i_early avg i(vretsrc) from=1u to=1.5u"
    lappend lines ".meas tran i_late avg i(vretsrc) from=1.5u to=2u" ".end"
    write_file $path $lines
    return [llength $cells]
}

proc main {} {
    global root fit_temperatures fit_rails ripple yield_bits
    set header [need SIGNOFF_HEADER]
    set netlist [need SIGNOFF_NETLIST]
    set folder [need SIGNOFF_DIR]
    set corner [need SIGNOFF_CORNER]
    set celsius [need SIGNOFF_TEMP]
    set vret [need SIGNOFF_VRET]
    set vdd [need SIGNOFF_VDD]
    cd $folder

    # bitcell fit
    set points {}
    foreach temperature $fit_temperatures {
        set deck [file join $folder cell_[string map {- m} $temperature].sp]
        cell_deck $deck $header $netlist $temperature $fit_rails
        set names {}
        for {set index 0} {$index < [llength $fit_rails]} {incr index} {
            lappend names i_early$index i_rail$index
        }
        set found [leakage::measures [run_ngspice $deck] $names $temperature]
        set index 0
        foreach rail $fit_rails {
            set amps [leakage::settled [dict get $found i_early$index] [dict get $found i_rail$index] \
                "bitcell at $rail V, $temperature C"]
            lappend points [list $rail $temperature $amps]
            incr index
        }
    }
    set params [leakage::fit $points]
    set residual [leakage::worst_residual_pct $params $points]

    # transistor reference
    set deck [file join $folder array.sp]
    set cells [array_deck $deck $header $netlist [file join $root cells array.spice] $vret]
    set found [leakage::measures [run_ngspice $deck] {i_early i_late} $celsius]
    set schematic [leakage::settled [dict get $found i_early] [dict get $found i_late] "array at $vret V"]

    # model in Icarus
    lassign [leakage::drv_statistics [file join $root model drv_mismatch.txt] $corner] drv_mean drv_sigma
    set overrides [dict create VDD_VOLTS $vdd VRET_VOLTS $vret YIELD_VOLTS [expr {$vret - $ripple}] \
        YIELD_BITS $yield_bits TEMP $celsius DRV_MEAN $drv_mean DRV_SIGMA $drv_sigma \
        LEAK_IS [dict get $params is] LEAK_LAMBDA [dict get $params lambda] LEAK_VB [dict get $params vb] \
        LEAK_IG [dict get $params ig] LEAK_VG [dict get $params vg]]
    set command [list iverilog -g2012 -o model_tb.vvp]
    dict for {name value} $overrides {
        lappend command -P model_tb.$name=$value
    }
    lappend command [file join $root model bailrail_model.sv] [file join $root benches model_tb.sv]
    if {[catch {exec {*}$command 2>@1} message]} {
        error "iverilog failed: $message"
    }
    if {[catch {exec vvp -n model_tb.vvp 2>@1} output]} {
        error "vvp failed: $output"
    }
    write_file model_tb.log [list $output]
    set figures [leakage::figures $output {leak_model_na bits_checked bits_lost yield_rail_mv drv_margin_sigma
        yield_4kb_pct fail_bits_per_million_log10 fail_bits_per_million}]
    set model [expr {[dict get $figures leak_model_na] * 1e-9}]
    set deviation [leakage::error_pct $model $schematic]

    # figures
    puts "leak_error_pct = [format %.3f [expr {abs($deviation)}]]"
    puts "leak_deviation_pct = [format %.3f $deviation]"
    puts "leak_model_na = [format %.5g [expr {$model * 1e9}]]"
    puts "leak_schematic_na = [format %.5g [expr {$schematic * 1e9}]]"
    puts "array_cells = $cells"
    puts "fit_is_ua = [format %.5g [expr {[dict get $params is] * 1e6}]]"
    puts "fit_lambda = [format %.5g [dict get $params lambda]]"
    puts "fit_vb_mv = [format %.2f [expr {[dict get $params vb] * 1e3}]]"
    puts "fit_ig_fa = [format %.5g [expr {[dict get $params ig] * 1e15}]]"
    puts "fit_vg_mv = [format %.2f [expr {[dict get $params vg] * 1e3}]]"
    puts "fit_worst_residual_pct = [format %.3f $residual]"
    foreach point $points {
        lassign $point rail temperature amps
        puts "cell_[string map {. p} [format %.2f $rail]]v_[string map {- m} $temperature]c_pa = [format %.5g [expr {$amps * 1e12}]]"
    }
    puts "drv_mean_mv = [format %.2f [expr {$drv_mean * 1e3}]]"
    puts "drv_sigma_mv = [format %.2f [expr {$drv_sigma * 1e3}]]"
    foreach name {bits_checked bits_lost yield_rail_mv drv_margin_sigma yield_4kb_pct fail_bits_per_million_log10
            fail_bits_per_million} {
        puts "$name = [dict get $figures $name]"
    }
}

if {[catch main message]} {
    puts stderr "model bench: $message"
    exit 1
}
