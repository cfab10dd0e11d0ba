#!/usr/bin/env tclsh
# model bench: the real-number model's retention current against the macro's

set root [file normalize [file join [file dirname [info script]] ..]]
source [file join $root model leakage_fit.tcl]

# Bitcell and periphery points. The compared rail, 0.55 V, is none of them, so the comparison tests
# the law and the terms between their points and not at them.
set fit_temperatures {-20 27 85}
set fit_rails {0.45 0.50 0.60 0.65}
set term_rails {0.50 0.60}
set columns 16

# retention yield and access
set yield_volts 0.50
set yield_bits 32768
set drv_draws 200
set drv_celsius 85
set half_period 5e-9

# wake and controller outputs that stay high in retention; the others are low
set held_high {RET ISO CLAMP}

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

proc read_text {path} {
    if {![file isfile $path]} {
        error "$path: no such file"
    }
    set stream [open $path]
    set text [read $stream]
    close $stream
    return $text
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

proc label {volts} {
    return [string map {. p} [format %.2f $volts]]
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
    lappend lines ".save [join $saves]" ".tran 1n 1u 0 20n" ".end"
    write_file $path $lines
}

# The retention terms outside the array, each on its own rail source at every rail of the list:
# the column periphery on VDDA with its two line drivers (load), and HA and HR as lone devices of
# the headers' sizes, biased as the design holds them in retention (injection into the rail).
proc term_deck {path header netlist rails vdd columns} {
    set ha [leakage::device $netlist headers XHA]
    set hr [leakage::device $netlist headers XHR]
    set lines [list "retention terms outside the array" ".include $header" ".include $netlist" ""]
    lappend lines "VDD vdd 0 $vdd" "VLOW low 0 0" ""
    set saves {}
    set index 0
    foreach rail $rails {
        lappend lines "* $rail V"
        lappend lines "VCOL$index col$index 0 $rail"
        lappend lines "XPRD$index low pre$index col$index 0 precharge_driver"
        lappend lines "XWDD$index low wden$index col$index 0 writedrv_enable"
        for {set column 0} {$column < $columns} {incr column} {
            set bl bl${index}_$column
            set blb blb${index}_$column
            lappend lines "XPRE${index}_$column $bl $blb pre$index col$index precharge"
            lappend lines "XWD${index}_$column $bl $blb low low wden$index 0 writedrv"
            lappend lines "XSA${index}_$column $bl $blb low vdd q${index}_$column low vdd 0 senseamp"
            lappend lines "CQ${index}_$column q${index}_$column 0 10f"
        }
        lappend lines "VHA$index ha$index 0 $rail" "XHA$index ha$index vdd vdd vdd $ha"
        lappend lines "VHR$index hr$index 0 $rail" "XHR$index hr$index low hr$index vdd $hr" ""
        foreach term {col ha hr} {
            lappend lines ".meas tran ${term}_early$index avg i(v$term$index) from=0.25u to=0.5u"
            lappend lines ".meas tran ${term}_late$index avg i(v$term$index) from=0.5u to=1u"
            lappend saves i(v$term$index)
        }
        incr index
    }
    lappend lines ".save [join $saves]" ".tran 1n 1u 0 20n" ".end"
    write_file $path $lines
}

# The macro in retention on VRET behind the pin's 50 ohm and 100 pF, with VDD and VDDL at the
# corner's supply. Its two controller instances are left out and their nets to the rest of the macro
# are held at their retention levels, because the full macro's transient from a set array state did
# not finish in 15 minutes. The array holds a checkerboard and the dummy ring zeros, set by .ic.
proc macro_deck {path header netlist stdcells macro array vret vdd} {
    global held_high
    set text [string map [list "\n+" " "] [read_text $macro]]
    set body {}
    set controller_nets {}
    set inside 0
    foreach line [split $text \n] {
        set words [regexp -all -inline {\S+} $line]
        if {[string equal -nocase [lindex $words 0] .subckt] && [lindex $words 1] eq "bailrail"} {
            set inside 1
            set pins [lrange $words 2 end]
        } elseif {$inside && [string equal -nocase [lindex $words 0] .ends]} {
            set inside 0
        } elseif {$inside && [regexp -nocase {^X(WAKE|CTRL)$} [lindex $words 0]]} {
            foreach net [lrange $words 1 end-1] {
                dict set controller_nets $net 1
            }
        } elseif {$inside && [llength $words] > 0 && [string index [lindex $words 0] 0] ne "*"} {
            lappend body $line
        }
    }
    if {$body eq {} || [dict size $controller_nets] == 0} {
        error "$macro: no bailrail subcircuit with its controller instances XWAKE and XCTRL"
    }

    set cells {}
    foreach line [split [read_text $array] \n] {
        if {[regexp -nocase {^X(\S+)\s.*\sbitcell\s*$} $line -> name]} {
            lappend cells [string tolower $name]
        }
    }
    if {[llength $cells] == 0} {
        error "$array: no bitcell instances"
    }

    # The array comes with the netlist, drawn and extracted (flat, so cell x0_0's Q is x0_0_q) or
    # as its schematic.
    set text [read_text $netlist]
    if {![regexp -nocase -line {^\.subckt\s+array\s} $text]} {
        error "$netlist: no array subcircuit"
    }
    set separator [expr {[regexp -nocase {\sx0_0_q\s} $text] ? "_" : "."}]

    set lines [list "macro retention current from VRET at $vret V" ".include $header" ".include $netlist" \
        ".include $stdcells" ""]
    lappend lines "VGND VSS 0 0" "VSUP VDD 0 $vdd" "VSUPL VDDL 0 $vdd"
    lappend lines "VRETSRC vret_src 0 $vret" "VIRET vret_src vret_amp 0" "RRET vret_amp VRET 50" "CRET VRET 0 100p" ""
    set used [dict create]
    set array_ports {}
    foreach line $body {
        set words [regexp -all -inline {\S+} $line]
        foreach word [lrange $words 1 end] {
            dict set used $word 1
        }
        if {[string equal -nocase [lindex $words 0] XARR]} {
            set array_ports [lrange $words 1 end-1]
        }
    }
    # WLR also reaches the replica cells' gates in the array. Held there by a 0 V source, KLU stopped
    # at the first time point, and with the row decoder's clamp alone the run crawled, so it is held
    # through 1 kohm.
    foreach net [lsort [dict keys $controller_nets]] {
        if {$net in $pins || ![dict exists $used $net]} {
            continue
        }
        set level [expr {$net in $held_high ? "VDD" : "VSS"}]
        if {$net in $array_ports} {
            lappend lines "RHOLD_$net $net $level 1k"
        } else {
            lappend lines "VHOLD_$net $net $level 0"
        }
    }
    lappend lines "" {*}$body ""
    foreach name $cells {
        set one [expr {[regexp {^(\d+)_(\d+)$} $name -> row col] && ($row + $col) % 2}]
        set q [expr {$one ? $vret : 0}]
        set qb [expr {$one ? 0 : $vret}]
        lappend lines ".ic v(xarr.x$name${separator}q)=$q v(xarr.x$name${separator}qb)=$qb"
    }
    # ngspice caps its step at the print step unless a maximum is given
    lappend lines "" ".save i(viret)" ".tran 1n 2u 0 20n"
    lappend lines ".meas tran i_early avg i(viret) from=1u to=1.5u"
    lappend lines ".meas tran i_late avg i(viret) from=1.5u to=2u" ".end"
    write_file $path $lines
    return [llength $cells]
}

# Strobe driver with the 15 other amplifiers' pin load and the line, and one amplifier with its Q
# load, on a bitline split as a read leaves it: one line at VSS and the other at the rail. The first
# strobe reads a 1, whatever state Q powered up in, the second a 0 and the third a 1 again.
proc access_deck {path header netlist vdd columns} {
    set lines [list "strobe and sense amplifier, SAE to Q" ".include $header" ".include $netlist" ""]
    lappend lines "VDD vdd 0 $vdd" "VLOW low 0 0"
    lappend lines "VIN in 0 PWL(0 0 2n 0 2.1n $vdd 4n $vdd 4.1n 0 12n 0 12.1n $vdd 14n $vdd 14.1n 0 22n 0 22.1n $vdd)"
    lappend lines "VBL bl 0 PWL(0 $vdd 8n $vdd 8.1n 0 18n 0 18.1n $vdd)"
    lappend lines "VBLB blb 0 PWL(0 0 8n 0 8.1n $vdd 18n $vdd 18.1n 0)"
    lappend lines "XSTS in sae vdd 0 senseamp_strobe" "XWSAE sae 0 cparasitic c=13.70f"
    for {set column 1} {$column < $columns} {incr column} {
        lappend lines "XSLD$column sae vdd 0 senseamp_load"
    }
    lappend lines "XSA bl blb sae low q vdd vdd 0 senseamp" "CQ q 0 10f" ""
    lappend lines ".save v(in) v(q)" ".tran 5p 26n 0 20p"
    set half [expr {$vdd / 2.0}]
    set low [expr {0.1 * $vdd}]
    set high [expr {0.9 * $vdd}]
    lappend lines ".meas tran t_in_fall when v(in)=$half rise=1 td=10n"
    lappend lines ".meas tran t_q_fall when v(q)=$low fall=1 td=10n"
    lappend lines ".meas tran t_in_rise when v(in)=$half rise=1 td=20n"
    lappend lines ".meas tran t_q_rise when v(q)=$high rise=1 td=20n" ".end"
    write_file $path $lines
}

proc main {} {
    global root fit_temperatures fit_rails term_rails columns yield_volts yield_bits drv_draws drv_celsius half_period
    set header [need SIGNOFF_HEADER]
    set netlist [need SIGNOFF_NETLIST]
    set folder [need SIGNOFF_DIR]
    set corner [need SIGNOFF_CORNER]
    set celsius [need SIGNOFF_TEMP]
    set vret [need SIGNOFF_VRET]
    set vdd [need SIGNOFF_VDD]
    set kit [need PDK_ROOT]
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

    # terms outside the array
    # A load is drawn from its rail source, an injection pushed into it, so their signs differ.
    set deck [file join $folder terms.sp]
    term_deck $deck $header $netlist $term_rails $vdd $columns
    set names {}
    for {set index 0} {$index < [llength $term_rails]} {incr index} {
        foreach term {col ha hr} {
            lappend names ${term}_early$index ${term}_late$index
        }
    }
    set found [leakage::measures [run_ngspice $deck] $names $celsius]
    set terms [dict create]
    set index 0
    foreach rail $term_rails {
        dict lappend terms col [leakage::settled [dict get $found col_early$index] [dict get $found col_late$index] \
            "column periphery at $rail V"]
        foreach term {ha hr} {
            set early [dict get $found ${term}_early$index]
            set late [dict get $found ${term}_late$index]
            if {abs($early - $late) > 0.01 * abs($late) + 1e-15} {
                error "[string toupper $term] at $rail V: current not settled, $early A and then $late A"
            }
            dict lappend terms $term $late
        }
        incr index
    }

    # transistor reference
    set deck [file join $folder macro.sp]
    set stdcells [file join $kit ihp-sg13g2 libs.ref sg13g2_stdcell spice sg13g2_stdcell.spice]
    set cells [macro_deck $deck $header $netlist $stdcells [file join $root macro bailrail.spice] \
        [file join $root cells array.spice] $vret $vdd]
    set found [leakage::measures [run_ngspice $deck] {i_early i_late} $celsius]
    set transistors [leakage::settled [expr {-[dict get $found i_early]}] [expr {-[dict get $found i_late]}] \
        "VRET at $vret V"]

    # DRV statistics from the fit
    # The fit runs at 85 C at every corner, where the DRV is highest. Its subthreshold window also
    # stops being exponential enough at -20 C for the fit to accept it.
    set drv_folder [file join $folder drv]
    file mkdir $drv_folder
    set drv_header [file join $drv_folder header.spice]
    write_file $drv_header [list [string trimright [read_text $header]] ".temp $drv_celsius"]
    if {[catch {exec python3 [file join $root model drv.py] --dir $drv_folder --header $drv_header \
            --temp $drv_celsius 2>@1} output]} {
        error "model/drv.py failed: $output"
    }
    set drv [leakage::figures $output {drv_mean_mv drv_sigma_mv}]
    set drv_mean [expr {[dict get $drv drv_mean_mv] / 1000.0}]
    set drv_sigma [expr {[dict get $drv drv_sigma_mv] / 1000.0}]
    if {$drv_sigma <= 0.0} {
        error "model/drv.py gives a DRV sigma of $drv_sigma V"
    }
    set drv_bound [leakage::sigma_bound $drv_sigma $drv_draws]

    # access
    set deck [file join $folder access.sp]
    access_deck $deck $header $netlist $vdd $columns
    set found [leakage::measures [run_ngspice $deck] {t_in_fall t_q_fall t_in_rise t_q_rise} $celsius]
    set fall [expr {[dict get $found t_q_fall] - [dict get $found t_in_fall]}]
    set rise [expr {[dict get $found t_q_rise] - [dict get $found t_in_rise]}]
    if {$fall <= 0.0 || $rise <= 0.0} {
        error "access: Q moved before its strobe (fall [format %.4g $fall] s, rise [format %.4g $rise] s)"
    }
    set sae_to_q [expr {max($fall, $rise)}]
    set clock_to_q [expr {$half_period + $sae_to_q}]

    # model in Icarus
    lassign $term_rails low_rail high_rail
    set overrides [dict create VDD_VOLTS $vdd VRET_VOLTS $vret YIELD_VOLTS $yield_volts YIELD_BITS $yield_bits \
        TEMP $celsius DRV_MEAN $drv_mean DRV_SIGMA $drv_sigma DRV_SIGMA_BOUND $drv_bound \
        T_CLK_Q [expr {$clock_to_q * 1e9}] \
        LEAK_IS [dict get $params is] LEAK_LAMBDA [dict get $params lambda] LEAK_VB [dict get $params vb] \
        LEAK_IG [dict get $params ig] LEAK_VG [dict get $params vg] TERM_V_LOW $low_rail TERM_V_HIGH $high_rail]
    foreach term {col ha hr} name {COL HA HR} {
        dict set overrides ${name}_I_LOW [lindex [dict get $terms $term] 0]
        dict set overrides ${name}_I_HIGH [lindex [dict get $terms $term] 1]
    }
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
    set figures [leakage::figures $output {leak_model_na array_model_na columns_model_na headers_model_na
        bits_checked bits_lost yield_rail_mv drv_4kb_mv drv_4kb_margin_mv}]
    set model [expr {[dict get $figures leak_model_na] * 1e-9}]
    set deviation [leakage::error_pct $model $transistors]

    # figures
    puts "leak_error_pct = [format %.3f [expr {abs($deviation)}]]"
    puts "leak_deviation_pct = [format %.3f $deviation]"
    puts "leak_model_na = [format %.5g [expr {$model * 1e9}]]"
    puts "leak_macro_na = [format %.5g [expr {$transistors * 1e9}]]"
    foreach name {array_model_na columns_model_na headers_model_na} {
        puts "$name = [dict get $figures $name]"
    }
    puts "array_cells = $cells"
    puts "fit_is_ua = [format %.5g [expr {[dict get $params is] * 1e6}]]"
    puts "fit_lambda = [format %.5g [dict get $params lambda]]"
    puts "fit_vb_mv = [format %.2f [expr {[dict get $params vb] * 1e3}]]"
    puts "fit_ig_fa = [format %.5g [expr {[dict get $params ig] * 1e15}]]"
    puts "fit_vg_mv = [format %.2f [expr {[dict get $params vg] * 1e3}]]"
    puts "fit_worst_residual_pct = [format %.3f $residual]"
    foreach point $points {
        lassign $point rail temperature amps
        puts "cell_[label $rail]v_[string map {- m} $temperature]c_pa = [format %.5g [expr {$amps * 1e12}]]"
    }
    foreach term {col ha hr} {
        foreach rail $term_rails amps [dict get $terms $term] {
            puts "${term}_[label $rail]v_pa = [format %.5g [expr {$amps * 1e12}]]"
        }
    }
    puts "drv_mean_mv = [format %.2f [expr {$drv_mean * 1e3}]]"
    puts "drv_sigma_mv = [format %.2f [expr {$drv_sigma * 1e3}]]"
    puts "drv_sigma_bound_mv = [format %.2f [expr {$drv_bound * 1e3}]]"
    puts "sae_to_q_ns = [format %.4f [expr {$sae_to_q * 1e9}]]"
    puts "t_clk_q_ns = [format %.4f [expr {$clock_to_q * 1e9}]]"
    foreach name {bits_checked bits_lost yield_rail_mv drv_4kb_mv drv_4kb_margin_mv} {
        puts "$name = [dict get $figures $name]"
    }
}

if {[catch main message]} {
    puts stderr "model bench: $message"
    exit 1
}
